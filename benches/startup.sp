Mustep startup: enable edge at full, light and no load, from 0 V and from a charged output
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and references
Vsup sup 0 {vdd}
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
* on at 1 us, off at 41 us, on again after 60 us low
Ven ensrc 0 pwl(0 0 1u 0 1.01u {vdd} 41u {vdd} 41.01u 0 101u 0 101.01u {vdd})
Ren ensrc en 1k
* trim register held in reset, so the divider takes code 16; every pin through 1 kOhm
Rrst rst_n 0 1k
Rsclk sclk 0 1k
Rsdi sdi 0 1k
Rld ld 0 1k
Csdo sdo 0 10f
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator, 75 Ohm (20 mA), 15 kOhm (0.1 mA), then 1 TOhm (no load)
XDUT vin 0 en vref ibias vout vout rst_n sclk sdi ld sdo mustep
Rload vout 0 75

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(en)

* en crosses half the supply 5 ns into each 10 ns edge, so every window starts 5 ns after
* its edge and lasts 39.9 us. A failed meas keeps the value set just before it, so a window
* that never enters the band, or ends outside it, prints its length as settle_us, and a
* window cut short by the run prints a peak of 9 V.

* full and light load from 0 V
foreach load 75 15k
  alter rload = $load
  tran 5n 40u 0 20n
  let vout = v(vout)
  let en = v(en)
  wrdata startup_{$load}.txt vout en
  let band = abs(v(vout) - 1.5) - 0.03
  let last_out = -1
  let peak = 9
  let start_out = -1
  let end_out = -1
  meas tran last_out when band=0 cross=last from=1.005e-6 to=39.905e-6
  meas tran peak max v(vout) from=1.005e-6 to=39.905e-6
  meas tran start_out find v(vout) at=1.005e-6
  meas tran end_out find v(vout) at=39.905e-6
  let settle = (last_out - 1.005e-6)*1e6
  if end_out < 0
    echo "startup: the run into $load Ohm ended before its window"
    let peak = 9
  end
  if last_out < 0 and abs(start_out - 1.5) <= 0.03
    let settle = 0
  end
  if abs(end_out - 1.5) > 0.03 or (last_out < 0 and abs(start_out - 1.5) > 0.03)
    echo "startup: not settled into $load Ohm by 40 us"
    let settle = 39.9
  end
  echo "settle_us = $&settle"
  echo "peak_v = $&peak"
end

* no load: from the DC off state at 1 us, then after 60 us low at 101 us
alter rload = 1e12
tran 5n 141u 0 20n
let band = abs(v(vout) - 1.5) - 0.03
foreach start 1.005e-6 101.005e-6
  let stop = $start + 39.9e-6
  let last_out = -1
  let peak = 9
  let start_out = -1
  let end_out = -1
  meas tran last_out when band=0 cross=last from=$start to=$&stop
  meas tran peak max v(vout) from=$start to=$&stop
  meas tran start_out find v(vout) at=$start
  meas tran end_out find v(vout) at=$&stop
  let settle = (last_out - $start)*1e6
  if end_out < 0
    echo "startup: the no-load run ended before the window after $start s"
    let peak = 9
  end
  if last_out < 0 and abs(start_out - 1.5) <= 0.03
    let settle = 0
  end
  if abs(end_out - 1.5) > 0.03 or (last_out < 0 and abs(start_out - 1.5) > 0.03)
    echo "startup: not settled at no load by 40 us after the edge at $start s"
    let settle = 39.9
  end
  echo "settle_us = $&settle"
  echo "peak_v = $&peak"
end

* output 20 us after en falls, no load
let off_out = 9
meas tran off_out find v(vout) at=61u
echo "off_v = $&off_out"
.endc
.end
