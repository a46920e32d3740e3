Dynamic bias block bench
.include ip/mustep_dynbias.spice
.include ip/mustep_mp1.spice

* Supply, fixed reference and the amplifier's PMOS reference diode as the load
Vin vin 0 {vdd}
Ibias 0 ibias 1u
Rbias ibias 0 100meg
* 2/4 with 100 kOhm: the EA's fixed reference diode
XMb ibias ibias sb 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRb sb 0 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
* 2.5/1: the EA's reference diode, on its own meter
Vmeter vin vin_ref 0
XMbp pbias pbias vin_ref vin_ref sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* Gate of Mp1 and the replica, with Mp1 into a held output
Vgate g1 0 dc 1
Vout vout 0 1.5
Vsense vsense 0 1.5
Xmp1 vin g1 vout vcas isense mustep_mp1
* 0.5/0.25 at 0.5 uA: the EA's vcas diode
XMcascode vcas vcas vsense vin sky130_fd_pr__pfet_01v8 W=0.5 L=0.25 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
Icascode vcas 0 0.5u
* 4/1 in 2 fingers: the sense stage's mirror diode
XMmirror isense isense 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

Xdyn vin 0 g1 vcas ibias pbias mustep_dynbias

.control
save v(vin) i(vout) i(vmeter)
op
let supply = v(vin)
set supply = $&supply

* Gate sweep: Mp1's current against the current that the block sinks from pbias
dc vgate 0 $supply 2m
let mp1 = i(vout)
let dyn = i(vmeter)
meas dc dyn_0p1ma find dyn when mp1=0.1m
meas dc dyn_0p5ma find dyn when mp1=0.5m
let dyn_max = vecmax(dyn)
let ratio_0p1ma = 0.1m / dyn_0p1ma
let ratio_0p5ma = 0.5m / dyn_0p5ma
let dyn_max_ua = dyn_max*1e6
echo "ratio_0p1ma = $&ratio_0p1ma"
echo "ratio_0p5ma = $&ratio_0p5ma"
echo "dyn_clamp_ua = $&dyn_max_ua"
meas dc clamp_mp1 find mp1 when dyn=0.9*dyn_max cross=1
let clamp_mp1_ma = clamp_mp1*1e3
echo "clamp_mp1_ma = $&clamp_mp1_ma"
.endc

.end
