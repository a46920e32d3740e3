Mustep model: divider ratio, impedance and noise
* vsense held, a current probe on vfb
Vsense vsense 0 dc @vout@ ac 0
Iprobe 0 vfb dc 0 ac 0
Xdiv vsense vfb 0 mustep_divider

.control
set wr_singlescale
set wr_vecnames
op
let ratio = v(vfb) / v(vsense)
let current = -i(vsense)
echo "divider ratio = $&ratio current = $&current"
destroy all

* ratio, and the current drawn from vsense, with vfb open
alter vsense acmag = 1
ac dec 20 10 1g
let ratio_re = real(v(vfb))
let ratio_im = imag(v(vfb))
let vs_re = real(-i(vsense))
let vs_im = imag(-i(vsense))
wrdata divider_open.txt ratio_re ratio_im vs_re vs_im
alter vsense acmag = 0
destroy all

* source impedance at vfb
alter iprobe acmag = 1
ac dec 20 10 1g
let z_re = real(v(vfb))
let z_im = imag(v(vfb))
wrdata divider_source.txt z_re z_im
alter iprobe acmag = 0
destroy all

* open-circuit noise at vfb
noise v(vfb) vsense dec 20 1k 100meg
setplot noise1
let density = onoise_spectrum
wrdata divider_noise.txt density
.endc
.end
