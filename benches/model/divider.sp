Mustep model: divider ratio, impedance and noise
* The corner's temperature, or 27 C at the trim point. This line wins over the header's.
.temp @temperature@

* vsense held, a current probe on vfb
Vsense vsense 0 dc @vout@ ac 0
Iprobe 0 vfb dc 0 ac 0
Vin vin 0 @supply@

* trim pins through 1 kOhm, code 16 (trim4 high) unless a step run sets another
Vcode4 code4 0 @supply@
Rt4 code4 trim4 1k
Vcode3 code3 0 0
Rt3 code3 trim3 1k
Vcode2 code2 0 0
Rt2 code2 trim2 1k
Vcode1 code1 0 0
Rt1 code1 trim1 1k
Vcode0 code0 0 0
Rt0 code0 trim0 1k

Xdiv vsense vfb 0 vin trim4 trim3 trim2 trim1 trim0 mustep_divider

.control
set wr_singlescale
set wr_vecnames
op
let ratio = v(vfb) / v(vsense)
let current = -i(vsense)
echo "divider ratio = $&ratio current = $&current"
echo "code code = 16 ratio = $&ratio"
destroy all

* the codes on either side of code 16, for the trim step
alter vcode4 dc = 0
alter vcode3 dc = @supply@
alter vcode2 dc = @supply@
alter vcode1 dc = @supply@
alter vcode0 dc = @supply@
op
let ratio = v(vfb) / v(vsense)
echo "code code = 15 ratio = $&ratio"
destroy all

alter vcode4 dc = @supply@
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = @supply@
op
let ratio = v(vfb) / v(vsense)
echo "code code = 17 ratio = $&ratio"
destroy all
alter vcode0 dc = 0

* ratio, and the current drawn from vsense, with vfb open
alter vsense acmag = 1
ac dec 20 10 1g
let ratio_re = real(v(vfb))
let ratio_im = imag(v(vfb))
let vs_re = real(-i(vsense))
let vs_im = imag(-i(vsense))
wrdata divider_open_@tag@.txt ratio_re ratio_im vs_re vs_im
alter vsense acmag = 0
destroy all

* source impedance at vfb
alter iprobe acmag = 1
ac dec 20 10 1g
let z_re = real(v(vfb))
let z_im = imag(v(vfb))
wrdata divider_source_@tag@.txt z_re z_im
alter iprobe acmag = 0
destroy all

* open-circuit noise at vfb
noise v(vfb) vsense dec 20 1k 100meg
setplot noise1
let density = onoise_spectrum
wrdata divider_noise_@tag@.txt density
.endc
.end
