Mustep model: output capacitor admittance
Vout vout 0 dc @vout@ ac 1
Xcout vout 0 mustep_cout

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 1g
let out_re = real(-i(vout))
let out_im = imag(-i(vout))
wrdata cout_y.txt out_re out_im
.endc
.end
