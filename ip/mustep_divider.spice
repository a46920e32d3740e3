* Feedback divider with production trim, vfb = 0.4 * vsense at code 16
* trim4 to trim0 are the pins trim[4:0]. A code step moves the output by 0.21% (code 0) to 0.23%
* (code 31), over -3.4% to +3.4%. Code c takes fine tap 32 - c.

.subckt mustep_divider vsense vfb vss vin trim4 trim3 trim2 trim1 trim0

* Units, 36.2 kOhm, so that the divider with its window draws 8.0 uA at 1.5 V
XRu1 vsense u1 vss sky130_fd_pr__res_high_po w=1.41 l=155.9
* same unit, matched to XRu1
XRu2 u1 u2 vss sky130_fd_pr__res_high_po w=1.41 l=155.9
* same unit, matched to XRu1
XRu3 u2 f40 vss sky130_fd_pr__res_high_po w=1.41 l=155.9
* Window, 7.2 kOhm, 6.6 kOhm with the fine string across it
* Its bottom sits at 0.4 of the resistance outside it, as tap 16 sits at 0.4 of the fine string, so
* code 16 gives 0.4 whatever the window's value and only the units need matching. Taps straight on
* the units would need 165 Ohm segments (0.7 um of res_high_po); across the window they are 1.87 kOhm.
XRw f40 f0 vss sky130_fd_pr__res_high_po w=1.41 l=30.2
* same unit, matched to XRu1
XRu4 f0 u4 vss sky130_fd_pr__res_high_po w=1.41 l=155.9
* same unit, matched to XRu1
XRu5 u4 vss vss sky130_fd_pr__res_high_po w=1.41 l=155.9

* Fine string, 40 segments of 1.87 kOhm, 0.7 uA of the window's 8 uA
* Taps f1 to f32; XRf33 to XRf40 fill the top so that tap 16 is at 0.4.
XRf1 f0 f1 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf2 f1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf3 f2 f3 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf4 f3 f4 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf5 f4 f5 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf6 f5 f6 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf7 f6 f7 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf8 f7 f8 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf9 f8 f9 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf10 f9 f10 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf11 f10 f11 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf12 f11 f12 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf13 f12 f13 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf14 f13 f14 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf15 f14 f15 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf16 f15 f16 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf17 f16 f17 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf18 f17 f18 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf19 f18 f19 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf20 f19 f20 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf21 f20 f21 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf22 f21 f22 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf23 f22 f23 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf24 f23 f24 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf25 f24 f25 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf26 f25 f26 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf27 f26 f27 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf28 f27 f28 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf29 f28 f29 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf30 f29 f30 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf31 f30 f31 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf32 f31 f32 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf33 f32 f33 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf34 f33 f34 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf35 f34 f35 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf36 f35 f36 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf37 f36 f37 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf38 f37 f38 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf39 f38 f39 vss sky130_fd_pr__res_high_po w=1.41 l=6.93
XRf40 f39 f40 vss sky130_fd_pr__res_high_po w=1.41 l=6.93

* Bit complements
XMi0p t0b trim0 vin vin sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi0n t0b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1p t1b trim1 vin vin sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi1n t1b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p t2b trim2 vin vin sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi2n t2b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi3p t3b trim3 vin vin sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi3n t3b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi4p t4b trim4 vin vin sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi4n t4b trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Tap selector, a binary tree into the EA's gate, so no switch carries divider current
* Taps sit near 0.6 V, where an NMOS alone has 1.15 V of drive or more (about 1.3 kOhm at 1/0.15).
* Off switches see a few tap steps at most. Wider switches load the string with more junction and
* gate capacitance than they save in resistance.
* Level 0, trim0: a(j) takes code 2j (tap 32-2j) or code 2j+1 (tap 31-2j)
XMs0_0 a0 t0b f32 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_1 a0 trim0 f31 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_2 a1 t0b f30 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_3 a1 trim0 f29 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_4 a2 t0b f28 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_5 a2 trim0 f27 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_6 a3 t0b f26 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_7 a3 trim0 f25 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_8 a4 t0b f24 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_9 a4 trim0 f23 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_10 a5 t0b f22 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_11 a5 trim0 f21 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_12 a6 t0b f20 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_13 a6 trim0 f19 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_14 a7 t0b f18 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_15 a7 trim0 f17 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_16 a8 t0b f16 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_17 a8 trim0 f15 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_18 a9 t0b f14 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_19 a9 trim0 f13 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_20 a10 t0b f12 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_21 a10 trim0 f11 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_22 a11 t0b f10 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_23 a11 trim0 f9 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_24 a12 t0b f8 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_25 a12 trim0 f7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_26 a13 t0b f6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_27 a13 trim0 f5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_28 a14 t0b f4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_29 a14 trim0 f3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_30 a15 t0b f2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_31 a15 trim0 f1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Level 1, trim1: b(k) takes a(2k) or a(2k+1)
XMs1_0 b0 t1b a0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_1 b0 trim1 a1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_2 b1 t1b a2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_3 b1 trim1 a3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_4 b2 t1b a4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_5 b2 trim1 a5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_6 b3 t1b a6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_7 b3 trim1 a7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_8 b4 t1b a8 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_9 b4 trim1 a9 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_10 b5 t1b a10 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_11 b5 trim1 a11 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_12 b6 t1b a12 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_13 b6 trim1 a13 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_14 b7 t1b a14 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_15 b7 trim1 a15 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Level 2, trim2: c(k) takes b(2k) or b(2k+1)
XMs2_0 c0 t2b b0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_1 c0 trim2 b1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_2 c1 t2b b2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_3 c1 trim2 b3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_4 c2 t2b b4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_5 c2 trim2 b5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_6 c3 t2b b6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_7 c3 trim2 b7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Level 3, trim3: d(k) takes c(2k) or c(2k+1)
XMs3_0 d0 t3b c0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_1 d0 trim3 c1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_2 d1 t3b c2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_3 d1 trim3 c3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Level 4, trim4: vfb takes d0 (codes 0 to 15) or d1 (codes 16 to 31)
XMs4_0 vfb t4b d0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_1 vfb trim4 d1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feed-forward across the upper leg, about 170 fF
* The fine string and the tree raise the source at vfb from 47 to 72 kOhm, and with the EA's input
* that pole cost 2.3 deg of margin near the switchover at ff_hot. Close to the compensated value
* (0.67 of the 190 fF at vfb), it gives back that phase and the divider's gain above 10 MHz.
XCff vfb vsense sky130_fd_pr__cap_mim_m3_1 W=9 L=9

.ends mustep_divider
