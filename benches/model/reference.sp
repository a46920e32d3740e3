Mustep model: reference noise at vrefs
* reference source as the benches feed it
Vin vin 0 @supply@
Venable enh 0 @supply@
Vdisable enb 0 0
Vref refsrc 0 dc 0.6 ac 1
Rref refsrc vref 10k
Vout vout 0 @vout@
Xss vin 0 enh enb vref vrefs vout mustep_softstart

.control
set wr_singlescale
set wr_vecnames
noise v(vrefs) vref dec 20 1k 100meg
setplot noise1
let density = onoise_spectrum
wrdata reference_noise.txt density
.endc
.end
