Mustep model: EA input noise at balance
* supply, bias and ports
Vin vin 0 @supply@
Venable en 0 @supply@
Ibias 0 ibias 1u
Rbias ibias 0 100meg
Vsense vsense 0 @vout@
Vreference vrefs 0 0.6
Vfeedback vfb 0 dc @vfb@ ac 0
Xea vin 0 en vrefs vfb vsense g1 ibias ithr vcas enh enb pbias mustep_ea
* dynamic bias, the replica on the EA's g1 and vcas
Xdyn vin 0 g1 vcas ibias pbias mustep_dynbias

* 1/1: the sense stage's threshold diode
XMthreshold ithr ithr vin vin sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames

* g1 is left free, so a bad balance shows as a g1 far from the level asked for
op
let gate = v(g1)
echo "free gate = $&gate"
noise v(g1) vfeedback dec 20 1k 100meg
setplot noise1
let density = inoise_spectrum
wrdata ea_noise.txt density
.endc
.end
