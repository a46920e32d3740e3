Divider block bench
.include ip/mustep_divider.spice

* Output at its regulated level
Vsense vsense 0 dc 1.5 ac 1
Xdivider vsense vfb 0 mustep_divider

* EA input device as load
Vtail tail 0 1.2
Vfold fold 0 0.3
XMload fold vfb tail tail sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=10 ad=15.95 as=19.14 pd=112.9 ps=135.48

* Corner temperature for the thermal-noise estimate
Btemp temp 0 v=temper

.control
op
let current_ua = -i(vsense) * 1e6
let ratio = v(vfb) / v(vsense)
let ratio_error_pct = (ratio / 0.4 - 1) * 100
let r_parallel = ratio * (1 - ratio) * v(vsense) / (-i(vsense))
let kelvin = v(temp) + 273.15
let noise_expected_uvrms = sqrt(4 * 1.380649e-23 * kelvin * r_parallel * (10e6 - 10e3)) * 1e6
echo "current_ua = $&current_ua"
print ratio
echo "ratio_error_pct = $&ratio_error_pct"

* Noise from 10 kHz to 10 MHz
noise v(vfb) vsense dec 50 10k 10meg
setplot noise2
let noise_uvrms = onoise_total * 1e6
let noise_expected_uvrms = op1.noise_expected_uvrms
let noise_ratio = noise_uvrms / noise_expected_uvrms
echo "noise_uvrms = $&noise_uvrms"
echo "noise_expected_uvrms = $&noise_expected_uvrms"
echo "noise_ratio = $&noise_ratio"
.endc

.end
