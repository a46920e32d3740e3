Mp1 and sense device block bench
.include ip/mustep_mp1.spice

* Supply, gate and output
Vin vin 0 {vdd}
Vgate g1 0 dc 0
Vout vout 0 1.5
Vsense vsense 0 1.5

Xmp1 vin g1 vout vcas isense mustep_mp1

* Cascode bias as in the EA
* 0.5/0.25: the EA's vcas diode
XMcascode vcas vcas vsense vin sky130_fd_pr__pfet_01v8 W=0.5 L=0.25 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
Icascode vcas 0 0.5u

* Sense mirror diode on its own meter
Vmeter isense mirror 0
* 4/1 in 2 fingers: the sense stage's mirror diode
XMmirror mirror mirror 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

.control
save v(vin) v(g1) i(vout) i(vmeter)
op
let supply = v(vin)
set supply = $&supply

* Gate sweep
dc vgate 0 $supply 1m
meas dc sense_0p1ma find i(vmeter) when i(vout)=0.1m
meas dc sense_1ma find i(vmeter) when i(vout)=1m
meas dc gate_8ua when i(vout)=8u
let sense_ratio_0p1ma = 0.1m / sense_0p1ma
let sense_ratio_1ma = 1m / sense_1ma
let vsg_8ua_v = $supply - gate_8ua
echo "sense_ratio_0p1ma = $&sense_ratio_0p1ma"
echo "sense_ratio_1ma = $&sense_ratio_1ma"
echo "vsg_8ua_v = $&vsg_8ua_v"
.endc

.end
