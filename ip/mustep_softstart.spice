* Reference soft-start RC and the discharge switches of vrefs and vout
.subckt mustep_softstart vin vss enh enb vref vrefs vout

* Reference switch
* Opens the string from vref while disabled, so a lane that is off draws no current from a
* reference that other lanes share.
* 2 / 0.5 um: about 2 kOhm on with 1.15 V of gate drive at ss, -40 C, 1% of the string
XMref vref enh series0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Series resistor
* 215.9 um: 50 kOhm unit, four give 200 kOhm
XR1 series0 series1 vss sky130_fd_pr__res_high_po w=1.41 l=215.9
* same unit
XR2 series1 series2 vss sky130_fd_pr__res_high_po w=1.41 l=215.9
* same unit
XR3 series2 series3 vss sky130_fd_pr__res_high_po w=1.41 l=215.9
* same unit
XR4 series3 vrefs vss sky130_fd_pr__res_high_po w=1.41 l=215.9

* Reference capacitor
* 28.72 um square: 1.67 pF unit, six give 10 pF and tau = 2 us
XC1 vrefs vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
* same unit
XC2 vrefs vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
* same unit
XC3 vrefs vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
* same unit
XC4 vrefs vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
* same unit
XC5 vrefs vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
* same unit
XC6 vrefs vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72

* Reference discharge
* 3 / 0.5 um: empties the 10 pF in well under a microsecond; 30 pA off at ff, 105 C
XMdis vrefs enb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Output discharge
* 4 / 0.5 um: at ff, 105 C the pass devices leak about 75 uA into a discharged output, and
* this holds vout under 50 mV; off it leaks picoamps and takes no bias current
XMout vout enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mustep_softstart
