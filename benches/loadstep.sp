Mustep loadstep: 0.1 to 20 mA and back with 1 us edges, the same from no load, and steps that end at the switchover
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

* regulator
XDUT vin 0 en vref ibias vout vout rst_n sclk sdi ld sdo mustep
Vload vout load 0
Iload load 0 pwl(0 0.1m 40u 0.1m 41u 20m 70u 20m 71u 0.1m)

* warm start of the DC sweeps (note on bench traps)
Awarm [sup] [warm] warm_bridge
.model warm_bridge adc_bridge

.control
* The bridge would lower trtol from 7 to 1 for every transient.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vout) @iload[current] i(vload) @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]
tran 2n 100u 0 20n
meas tran before_rise avg v(vout) from=38u to=40u
meas tran low min v(vout) from=40u to=55u
meas tran before_fall avg v(vout) from=68u to=70u
meas tran high max v(vout) from=70u to=85u
let undershoot = (before_rise - low)*1e3
let overshoot = (high - before_fall)*1e3
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
let vout = v(vout)
let iload = @iload[current]
wrdata loadstep.txt vout iload

* the same step from no load, which has no row
alter @iload[pwl] = [ 0 0 40u 0 41u 20m 70u 20m 71u 0 ]
tran 2n 100u 0 20n
meas tran before_rise avg v(vout) from=38u to=40u
meas tran low min v(vout) from=40u to=55u
meas tran before_fall avg v(vout) from=68u to=70u
meas tran high max v(vout) from=70u to=85u
let undershoot = (before_rise - low)*1e3
let overshoot = (high - before_fall)*1e3
echo "undershoot_0ma_mv = $&undershoot"
echo "overshoot_0ma_mv = $&overshoot"

* switchover current, as the stability bench finds it: the load where Mp2 carries a tenth
* The enable is held high for the sweep, since at time zero its source is low.
let supply = @vsup[dc]
set supply = $&supply
alter @ven[pwl] = [ 0 $supply 1u $supply 1.01u $supply ]
* a warm-started point stops within reltol of the last one, which moves a crossing
option reltol=1e-5
dc iload 0.2m 1m 10u
option reltol=1e-3
alter @ven[pwl] = [ 0 0 1u 0 1.01u $supply ]
let share = @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]/i(vload)
meas dc switch_a when share=0.1 cross=1
let switch_ma = switch_a*1e3
echo "switch_ma = $&switch_ma"
set switch = $&switch_a

* From 20 mA and from no load down or up to the switchover current, 1 us edges. The output
* settles when it stays within 1 mV of its level over the last 10 us of the run.
foreach start 20m 0
  alter @iload[pwl] = [ 0 $start 40u $start 41u $switch 100u $switch ]
  tran 2n 100u 0 20n
  meas tran final avg v(vout) from=90u to=100u
  meas tran low min v(vout) from=40u to=100u
  meas tran high max v(vout) from=40u to=100u
  meas tran ripple pp v(vout) from=90u to=100u
  let band = abs(v(vout) - final) - 1m
  let last_out = 100u
  meas tran last_out when band=0 cross=last from=40u to=100u
  let settle_us = (last_out - 41u)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  let peak_mv = 1e3*(high - final)
  if final - low > high - final
    let peak_mv = 1e3*(final - low)
  end
  let ripple_mv = ripple*1e3
  if $start = 0
    set tag = "0ma"
  else
    set tag = "20ma"
  end
  echo "settle_{$tag}_to_switch_us = $&settle_us"
  echo "peak_{$tag}_to_switch_mv = $&peak_mv"
  echo "ripple_{$tag}_to_switch_mv = $&ripple_mv"
end
.endc
.end
