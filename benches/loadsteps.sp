Mustep loadsteps: stepped load through the switchover and back
.include ip/mustep_core.spice
.include ip/mustep.spice
.param isw=1m

* supplies and references
Vsup sup 0 {vdd}
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 {vdd}
Ren ensrc en 1k
* trim register held in reset, so the divider takes code 16; every pin through 1 kOhm
Rrst rst_n 0 1k
Rsclk sclk 0 1k
Rsdi sdi 0 1k
Rld ld 0 1k
Csdo sdo 0 10f
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator
XDUT vin 0 en vref ibias vout vout rst_n sclk sdi ld sdo mustep

* warm start of the DC sweeps (note on bench traps)
Awarm [sup] [warm] warm_bridge
.model warm_bridge adc_bridge

* levels 0, 0.1, 0.5, 1 mA, switchover, 2, 5, 10, 20 mA and back, 15 us each, 1 us edges
Vload vout load 0
Iload load 0 pwl(
+ 0 0 15u 0 16u 0.1m 30u 0.1m
+ 31u 0.5m 45u 0.5m 46u 1m 60u 1m
+ 61u {isw} 75u {isw} 76u 2m 90u 2m
+ 91u 5m 105u 5m 106u 10m 120u 10m
+ 121u 20m 135u 20m 136u 10m 150u 10m
+ 151u 5m 165u 5m 166u 2m 180u 2m
+ 181u {isw} 195u {isw} 196u 1m 210u 1m
+ 211u 0.5m 225u 0.5m 226u 0.1m 240u 0.1m
+ 241u 0)
* 50 uA kick 3 us into every dwell
Ikick vout 0 pulse(0 50u 3u 5n 5n 200n 15u)

.control
* The bridge would lower trtol from 7 to 1 for every transient.
set xtrtol=7
* switchover current: the load where Mp2 carries a tenth of it
save i(vload) @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]
* a warm-started point stops within reltol of the last one, which moves a crossing
option reltol=1e-5
dc iload 0.2m 4m 20u
option reltol=1e-3
* the kit model reports a PMOS drain current as positive
let share = @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]/i(vload)
meas dc switch_a when share=0.1 cross=1
let switch_ma = switch_a*1e3
echo "switch_ma = $&switch_ma"
alterparam isw = $&switch_a
reset

save v(vout)
tran 5n 255u 0 20n
set k = 0
repeat 17
  let start = $k*15e-6 + 10e-6
  let stop = ($k + 1)*15e-6
  meas tran level avg v(vout) from=$&start to=$&stop
  meas tran top max v(vout) from=$&start to=$&stop
  meas tran bottom min v(vout) from=$&start to=$&stop
  let ripple = (top - bottom)*1e3
  echo "ripple_mv = $&ripple"
* the settled error row starts at 0.1 mA, so the two no-load dwells are left out
  if ($k > 0) & ($k < 16)
    let error = 100*abs(level - 1.5)/1.5
    echo "settled_error_pct = $&error"
  end
  let next = $k + 1
  set k = $&next
end
.endc
.end
