Output capacitor block bench
.include ip/mustep_cout.spice

Vout vout 0 dc 1.5 ac 1
Xcout vout 0 mustep_cout

* One 30 x 30 um unit alone
Vunit unit 0 dc 1.5 ac 1
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let impedance = abs(v(vout) / i(vout))
let cout_pf = 1 / (omega * impedance) * 1e12
let unit_pf = abs(i(vunit)) / omega * 1e12
let density_ff_um2 = unit_pf * 1000 / (30 * 30)
echo "cout_pf = $&cout_pf"
echo "unit_pf = $&unit_pf"
echo "density_ff_um2 = $&density_ff_um2"
.endc

.end
