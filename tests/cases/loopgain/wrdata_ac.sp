Loop-gain reader case: an RC low-pass written by wrdata in the layout of the stability deck
Vin in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n
* eight points from 10 Hz at 20 a decade, the stability deck's step
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 22.4
let tv = v(out)/v(in)
let tv_re = real(tv)
let tv_im = imag(tv)
* a current-injection ratio of exactly one
let ti = v(in)/v(in)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata wrdata_ac.txt tv_re tv_im ti_re ti_im
.endc
.end
