* Mp1 with its sense device and the sense cascode
.subckt mustep_mp1 vin g1 vout vcas isense

* pass device, 50 fingers of 4 um
* L 0.35: at 0.15 um ff_hot needs only 0.23 V of gate drive for the 8 uA divider current,
* which the EA output cannot reach below vin
XMp1 vout g1 vin vin sky130_fd_pr__pfet_01v8 W=200 L=0.35 nf=50 ad=58 as=58 pd=429 ps=429

* sense device, one finger of Mp1 at the same L
* 4 um: 1/50 of Mp1, so the 9 uA threshold is reached near 0.45 mA in Mp1
XMs sense g1 vin vin sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense cascode
* 20 um: same current density as the vcas diode near the threshold, so sense sits near vout
XMsc isense vcas sense vin sky130_fd_pr__pfet_01v8 W=20 L=0.25 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
.ends mustep_mp1
