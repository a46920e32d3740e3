* Load-sense mirror and Mp2 enable stage
.subckt mustep_sense vin vss en isense ithr vsense g2

* sense mirror, 1:1
* W 4, L 1: 20 uA at the threshold in moderate inversion, drain resistance for gain at g2
XMn1 isense isense vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn2 g2 isense vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* threshold source, 40 x the 0.5 uA ithr branch
XMtd ithr ithr vin vin sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 40 um: 20 uA, so Mp2 starts at 50 x 20 uA = 1 mA in Mp1
XMt g2 ithr vin vin sky130_fd_pr__pfet_01v8 W=40 L=1 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6

* nested Miller capacitor, two units of about 2.6 pF
* 5 pF: the phase margin just above the switchover falls with less
XCm1 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=36 L=36
XCm2 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=36 L=36

* disable: Mp2 off
XMoff g2 en vin vin sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mustep_sense
