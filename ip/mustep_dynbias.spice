* Dynamic bias: Mp1 replica whose clamped, filtered current joins the amplifier's reference
.subckt mustep_dynbias vin vss g1 vcas ibias pbias

* replica of Mp1, cascoded on vcas as Ms is
* one 4 um finger at Mp1's L, Mp1/50 as Ms: a narrower replica does not track Mp1's threshold
* (0.42 um carried Mp1/85 with no load and Mp1/135 at 0.1 mA)
XMr rs g1 vin vin sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrc nrep vcas rs vin sky130_fd_pr__pfet_01v8 W=20 L=0.25 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3

* replica diode over its clamp
* 25 fingers of 1/4 against XMdn's one: a 25th of the replica current reaches the reference
XMrn nrep nrep srn vss sky130_fd_pr__nfet_01v8 W=25 L=4 nf=25 ad=7.25 as=7.25 pd=75 ps=75
* 20 uA, a copy of the fixed reference in series: the replica current stops near 1 mA of Mp1, just
* above the switchover, so at full load the bias no longer follows g1 or vin. At 22 and 24 uA the
* clamp's knee reached 20 mA at ss_cold, where the 10 kHz supply rejection fell from 42 to 32 dB.
XMrl srn ibias srl vss sky130_fd_pr__nfet_01v8 W=40 L=4 nf=10 ad=11.6 as=11.6 pd=88 ps=88
XRrl srl vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* filter, 1 MOhm and about 10 pF
* The bias must hold still over the loop's band. Unfiltered, a kick near the switchover moved the
* sinks' slow reference against the tail's fast one, and the ring-down read 20 to 37 deg at tt.
* At 16 kHz the bias still follows a load change within about 30 us.
XRf1 nrep nf1 vss sky130_fd_pr__res_high_po w=0.35 l=249
XRf2 nf1 nf2 vss sky130_fd_pr__res_high_po w=0.35 l=249
XRf3 nf2 nf3 vss sky130_fd_pr__res_high_po w=0.35 l=249
XRf4 nf3 nslow vss sky130_fd_pr__res_high_po w=0.35 l=249
XCf1 vss nslow vss vss sky130_fd_pr__nfet_01v8 W=20 L=15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCf2 vss nslow vss vss sky130_fd_pr__nfet_01v8 W=20 L=15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCf3 vss nslow vss vss sky130_fd_pr__nfet_01v8 W=20 L=15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCf4 vss nslow vss vss sky130_fd_pr__nfet_01v8 W=20 L=15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* output into the amplifier's reference, over a clamp in the same ratio
* The second clamp matches the first's drop below it, so the 1/25 holds below the knee.
XMdn pbias nslow sdn vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdl sdn ibias sdl vss sky130_fd_pr__nfet_01v8 W=1.6 L=4 nf=1 ad=0.46 as=0.46 pd=3.92 ps=3.92
XRdl sdl vss vss sky130_fd_pr__res_high_po w=0.35 l=124
.ends mustep_dynbias
