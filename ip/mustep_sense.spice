* Load-sense mirror and Mp2 enable stage
.subckt mustep_sense vin vss enh isense ithr vsense g2

* sense mirror, 1:1
* W 4, L 1: 9 uA at the threshold in moderate inversion
XMn1 isense isense vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn2 g2 isense vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* threshold source, 18 x the 0.5 uA ithr branch
XMtd ithr ithr vin vin sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 18 fingers of 1 um, as wide as the diode's: 9 uA, so Mp2 starts near 50 x 9 uA = 0.45 mA in Mp1
* 20 uA (1 mA) was tried: Mp1 then carries 1.85 mA at full load and dropout at ss_cold rose from 177 to 202 mV;
* the two-stage loop also loses margin as Mp1's current rises toward 1 mA, because the buffer pole stays put
XMt g2 ithr vin vin sky130_fd_pr__pfet_01v8 W=18 L=1 nf=18 ad=5.2 as=5.2 pd=46.4 ps=46.4

* supply feed-forward onto g2, about 1.5 pF of MIM
* Above a few hundred kHz the cap holds XMt's gate to vss, so a rise of vin adds gm(XMt)*vin of current
* into g2 and turns Mp2 down against its own drain conductance. That cancels most of the open-loop
* supply gain near 1 MHz, where the loop has little gain left. The DC threshold is unchanged.
XCff ithr vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27

* nested Miller capacitor, four units of about 1.3 pF
* 5 pF: the phase margin just above the switchover falls with less
XCm1 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
XCm2 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
XCm3 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
XCm4 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5

* disable: Mp2 off
XMoff g2 enh vin vin sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mustep_sense
