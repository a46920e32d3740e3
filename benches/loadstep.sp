Mustep loadstep: 0.1 to 20 mA and back with 1 us edges, and the same from no load
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and references
Vsup sup 0 {vdd}
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 pwl(0 0 1u 0 1.01u {vdd})
Ren ensrc en 1k
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator
XDUT vin 0 en vref ibias vout vout mustep
Iload vout 0 pwl(0 0.1m 40u 0.1m 41u 20m 70u 20m 71u 0.1m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) @iload[current]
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
.endc
.end
