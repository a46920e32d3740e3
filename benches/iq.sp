Mustep iq: no-load supply current after start-up
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and references
Vsup sup 0 {vdd}
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 pwl(0 0 1u 0 1.01u {vdd})
Ren ensrc en 1k
* trim register held in reset, so the divider takes code 16; every pin through 1 kOhm
Rrst rst_n 0 1k
Rsclk sclk 0 1k
Rsdi sdi 0 1k
Rld ld 0 1k
Csdo sdo 0 10f
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator at no load
XDUT vin 0 en vref ibias vout vout rst_n sclk sdi ld sdo mustep

.control
save v(vout) i(vsup) v(ibias)
tran 10n 60u 0 50n
meas tran isup avg i(vsup) from=40u to=60u
meas tran vbias avg v(ibias) from=40u to=60u
meas tran vout_v avg v(vout) from=40u to=60u
* ibias counts: the pin takes 1 uA less what the 100 MOhm source resistance returns
let iq = (-isup + 1e-6 - vbias/100e6)*1e6
echo "iq_ua = $&iq"

* shutdown current with en low and at VIL, ibias included
foreach level 0 0.4
  alter @ven[pwl] = [ 0 $level 1u $level ]
  tran 10n 20u 0 50n
  meas tran isup avg i(vsup) from=10u to=20u
  meas tran vbias avg v(ibias) from=10u to=20u
  let off_ua = (-isup + 1e-6 - vbias/100e6)*1e6
  if $level = 0
    echo "shutdown_ua = $&off_ua"
  else
    echo "shutdown_vil_ua = $&off_ua"
  end
end
.endc
.end
