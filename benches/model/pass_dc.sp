Mustep model: output stage against the Mp1 gate
* The corner's temperature, or 27 C at the trim point. This line wins over the header's.
.temp @temperature@
* supply and ports
Vin vin 0 @supply@
Venable en 0 @supply@
Vgate g1 0 0
Vout vout 0 @vout@
Vsense vsense 0 @vout@
Vreplica replica 0 @vout@

* bias branches of the EA: the vcas diode and the threshold sink
* 0.5/0.25: the EA's vcas diode
XMcascode vcas vcas replica vin sky130_fd_pr__pfet_01v8 W=0.5 L=0.25 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
Icascode vcas 0 0.5u
Ithreshold ithr 0 0.5u

* output stage
Xmp1 vin g1 vout vcas isense mustep_mp1
Xsense vin 0 en isense ithr vsense g2 mustep_sense
Xmp2 vin g2 vout mustep_mp2

.control
set wr_singlescale
set wr_vecnames
save v(g1) v(g2) i(vout) @m.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]
@sweeps@
.endc
.end
