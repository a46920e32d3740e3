Divider block bench
.include ip/mustep_divider.spice

* Output at its regulated level, through 1 Ohm of output resistance
Vsense vsrc 0 dc 1.5 ac 1
Rsense vsrc vsense 1

* Supply, and trim code 16: trim4 high from the supply, every pin through 1 kOhm
Vsup sup 0 {vdd}
Rsup sup vin 0.2
Rt4 sup trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xdivider vsense vfb 0 vin trim4 trim3 trim2 trim1 trim0 mustep_divider

* EA input device as load
Vtail tail 0 1.2
Vfold fold 0 0.3
XMload fold vfb tail tail sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=10 ad=15.95 as=19.14 pd=112.9 ps=135.48

* Current probe for the impedance at vfb, off except in its own run
Iprobe 0 vfb dc 0 ac 0

* Corner temperature for the thermal-noise estimate
Btemp temp 0 v=temper

.control
op
let current_ua = -i(vsense) * 1e6
let ratio = v(vfb) / v(vsense)
let ratio_error_pct = (ratio / 0.4 - 1) * 100
let kelvin = v(temp) + 273.15
echo "current_ua = $&current_ua"
print ratio
echo "ratio_error_pct = $&ratio_error_pct"

* Expected noise: 4kT times the real part of the impedance at vfb, over 10 kHz to 10 MHz
* The string, the window and the tree's switches are no longer a plain pair of resistors, so
* the impedance comes from a 1 A probe on vfb with vsense held. For a passive network at one
* temperature this gives the thermal noise at vfb exactly, the load's capacitance included.
alter vsense ac = 0
alter iprobe ac = 1
ac dec 50 10k 10meg
let psd = 4 * 1.380649e-23 * op1.kelvin * real(v(vfb))
let power = integ(psd)
let noise_expected_uvrms = sqrt(power[length(power) - 1]) * 1e6
alter iprobe ac = 0
alter vsense ac = 1

* Noise from 10 kHz to 10 MHz
noise v(vfb) vsense dec 50 10k 10meg
setplot noise2
let noise_uvrms = onoise_total * 1e6
let noise_expected_uvrms = ac1.noise_expected_uvrms
let noise_ratio = noise_uvrms / noise_expected_uvrms
echo "noise_uvrms = $&noise_uvrms"
echo "noise_expected_uvrms = $&noise_expected_uvrms"
echo "noise_ratio = $&noise_ratio"
.endc

.end
