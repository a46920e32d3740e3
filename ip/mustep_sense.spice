* Load-sense mirror and Mp2 enable stage
.subckt mustep_sense vin vss enh isense ithr vsense g2

* sense mirror, 1:2
* W 4, L 1: 18 uA at the threshold in moderate inversion
XMn1 isense isense vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* twice XMn1: the threshold doubled to move the switchover near 0.85 mA, and the pull-down on g2
* doubled with it, so g2 still reaches low enough in dropout at ss_cold. With a 1:1 mirror and the
* same threshold the dropout there rose from 181 to 205 mV.
XMn2 g2 isense vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3

* threshold source, 72 x the 0.5 uA ithr branch
XMtd ithr ithr vin vin sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 72 fingers of 1 um, as wide as the diode's: 36 uA against twice the sense current, so Mp2 starts
* near 50 x 18 uA = 0.9 mA in Mp1. The amplifier's buffer current now follows Mp1, so the two-stage
* loop keeps its margin up to that current.
XMt g2 ithr vin vin sky130_fd_pr__pfet_01v8 W=72 L=1 nf=72 ad=20.8 as=20.8 pd=185.6 ps=185.6

* supply feed-forward onto g2, about 0.8 pF of MIM
* Above a few hundred kHz the cap holds XMt's gate to vss, so a rise of vin adds gm(XMt)*vin of current
* into g2 and turns Mp2 down against its own drain conductance. That cancels most of the open-loop
* supply gain near 1 MHz, where the loop has little gain left. The DC threshold is unchanged.
* 20 um: with XMt at 72 fingers the 27 um cap overcorrected, and no size brings 1 MHz back to 20 dB
XCff ithr vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* nested Miller capacitor, four units of about 1.3 pF
* 5 pF: the phase margin just above the switchover falls with less
XCm1 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
XCm2 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
XCm3 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
XCm4 g2 vsense sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5

* Mp2 replica, a diode at g2
* one 10 um Mp2 finger at 1/20, Mp2/2000 by width; the narrow finger's lower threshold and
* Mp2's triode at full load make the ratio 520 to 1290. Mp2 then carries that ratio times the
* pull-down less the threshold, so g2 is a mirror node and Mp1 keeps 1.2 to 1.4 mA at full load.
XMd g2 g2 vin vin sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* disable: Mp2 off
XMoff g2 enh vin vin sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mustep_sense
