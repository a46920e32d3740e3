* Folded-cascode error amplifier with cascode (Ahuja) compensation
.subckt mustep_ea vin vss en vrefs vfb vsense g1 ibias ithr vcas enh enb pbias

* enable buffer, from vin
* Every enable switch of the regulator takes enh or enb, never the pin. A PMOS switch whose source
* sits at vin and whose gate sees a 1.62 V logic high stays partly on and pulls g1 or g2 off their level.
* 0.42/1 against 1/0.15: the first stage switches near 0.65 V, so a high of 1.2 V holds enb at vss
XMenp1 enb en vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMenn1 enb en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the three PMOS switch gates and the soft-start's reference switch
XMenp2 enh enb vin vin sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenn2 enh enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fixed reference, 1 uA from the ibias pin
* The threshold branch, the vcas diode and the amplifier's fixed part stay on this copy of the pin
* current. On the load-scaled reference the threshold followed the load and the switchover fell
* to 0.2 to 0.5 mA or never came.
XMb ibias ibias sb vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 100 kOhm: 0.1 V of degeneration at 1 uA, as in every NMOS mirror of the bias
XRb sb vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5
XMboff ibias enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* amplifier reference, fixed part
* The dynamic bias sinks its part from pbias too, so the diode carries 0.35 uA with no load and
* about 1.2 uA once Mp1 carries 1 mA. Every current of the amplifier below is a multiple of it.
* 0.35 uA: the no-load loop keeps 45 deg at ff_hot; 0.3 uA gains 2.5 deg and adds 10 mV to the
* step from no load, 0.4 uA loses 2 deg
XMbn1 pbias ibias sbn1 vss sky130_fd_pr__nfet_01v8 W=0.7 L=4 nf=1 ad=0.2 as=0.2 pd=2.28 ps=2.28
XRbn1 sbn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=284
XMbp pbias pbias vin vin sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* NMOS copy of the amplifier reference, for the sinks and pcas
* same 2/4 and 0.1 V of degeneration as the fixed reference, so the sinks mirror as before
XMbd nbias pbias vin vin sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMbn nbias nbias sbn vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRbn sbn vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5

* bias-loop offset
* The dynamic bias closes a loop from g1 through the replica and the amplifier's currents back to
* g1, and wherever the ratios are not exact its gain came out positive (1.8 at ff_hot with no
* injection). About 25 nA pulled from g1 makes the amplifier hold an offset whose current grows
* with its bias, which pulls that gain to 0.4 or less at every corner, for 0.5% more output
* with no load.
* Four 0.42/8 in series: one 0.42/20 made ss_cold fail to converge. The stack sits on XMb's
* source, so its gate drive is XMb's.
XMinj1 g1 ibias sinj1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinj2 sinj1 ibias sinj2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinj3 sinj2 ibias sinj3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinj4 sinj3 ibias sb vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail, twice the reference
* 0.7 uA with no load, 2.2 uA at full load: the outer loop's zero at beta*gm1/Cb stays below the
* crossover at every load
XMtail tail pbias vin vin sky130_fd_pr__pfet_01v8 W=5 L=1 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2

* input pair, well tied to the common source
* 220 um x 0.25 um: 1.1 mV sigma of pair offset, 0.25 V left for the tail at the ss_cold dropout point
* L 0.25 rather than 0.18: the drain resistance at the folding nodes sets the 10 kHz supply rejection
* at ff_hot, which was 29.8 dB at 0.18 um
XM1 fa vfb tail tail sky130_fd_pr__pfet_01v8 W=220 L=0.25 nf=20 ad=63.8 as=63.8 pd=451.6 ps=451.6
XM2 fb vrefs tail tail sky130_fd_pr__pfet_01v8 W=220 L=0.25 nf=20 ad=63.8 as=63.8 pd=451.6 ps=451.6

* folding sinks, 7.5 times the reference each, the tail's share less
* 13.3 kOhm under each sink, because the sinks' current noise reaches g1 directly and sets most of the
* output noise. With 0.1 V across it at a 1 uA reference, a sink and its resistor make a third of the
* old noise power. Every NMOS mirror of the bias gets the same 0.1 V, so the ratios hold.
* The cascode branches carry 2.3 uA with no load and 7.5 uA near the switchover: the buffer pole
* gm/Cb follows the local loop's crossover as Mp1's current grows
* 23/8: 0.8 mV of input offset sigma from the pair of them; against the 2/4 reference
* the longer L mirrors at 7.8x per 6x of W/L, so W is trimmed to 23 for 7.5x
XM3 fa nbias s3 vss sky130_fd_pr__nfet_01v8 W=23 L=8 nf=4 ad=6.7 as=6.7 pd=48 ps=48
XR3 s3 vss vss sky130_fd_pr__res_high_po w=1.41 l=56.6
XM4 fb nbias s4 vss sky130_fd_pr__nfet_01v8 W=23 L=8 nf=4 ad=6.7 as=6.7 pd=48 ps=48
XR4 s4 vss vss sky130_fd_pr__res_high_po w=1.41 l=56.6

* NMOS cascodes, the current buffer for Cb
* short and wide for gm: the buffer pole must stay well above the loop crossover
XM5 da ncas fa vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XM6 g1 ncas fb vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2

* PMOS mirror load, low-voltage cascode
* W/L 3.25 at 6.5 uA: moderate inversion for matching, little headroom taken from g1
* 19.5/6: 1.5 mV of input offset sigma; longer would put the mirror pole near the crossover
XM7 pa da vin vin sky130_fd_pr__pfet_01v8 W=19.5 L=6 nf=3 ad=5.7 as=5.7 pd=41 ps=41
XM8 pb da vin vin sky130_fd_pr__pfet_01v8 W=19.5 L=6 nf=3 ad=5.7 as=5.7 pd=41 ps=41
XM9 da pcas pa vin sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XM10 g1 pcas pb vin sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3

* NMOS cascode bias, half the reference
XMcp ncas pbias vin vin sky130_fd_pr__pfet_01v8 W=1.25 L=1 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
* 0.42/5: the sinks keep 43 mV or more above saturation with no load, where the bias is least.
* At 0.42/6 they kept 58 mV, but g1 could then not reach low enough at ss_cold and 20 mA, and the
* 10 kHz supply rejection there fell from 36 to 34 dB.
XMcn ncas ncas scn vss sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 200 kOhm: the sinks' own ratio of degeneration, so ncas rises with the sinks' sources as the bias
* grows. With 68 kOhm the sinks left saturation once the reference passed 1.5 uA.
XRcn scn vss vss sky130_fd_pr__res_high_po w=0.35 l=199
* ncas filter, 1 pF of MIM
* The bias chain's noise on ncas moves fb, and Cb turns it into current at g1. With the cap the
* diode's 4 uS puts a pole near 0.6 MHz, below most of the noise band.
XCnc ncas vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* PMOS cascode bias, half the reference
XMpn pcas nbias spn vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRpn spn vss vss sky130_fd_pr__res_high_po w=0.35 l=199
* 0.42/8: keeps the mirror devices out of triode at ss_cold, where 0.42/4 cost 10 dB of gain
XMpp pcas pcas vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* threshold branch for the sense stage, 0.5 uA
XMthr ithr ibias sthr vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 230 kOhm rather than 200: with 0.1 V across it the 1/4 mirror lost its narrow-width shortfall, and
* the threshold and the ss_cold dropout rose. This keeps its old current within about 5%.
XRthr sthr vss vss sky130_fd_pr__res_high_po w=0.35 l=229

* replica cascode bias, 0.5 uA diode hung off vsense
* vsense rather than vout, so a break at vsense opens this path too
XMvc vcas vcas vsense vin sky130_fd_pr__pfet_01v8 W=0.5 L=0.25 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMvn vcas ibias svn vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRvn svn vss vss sky130_fd_pr__res_high_po w=0.35 l=199

* compensation capacitor Cb, vsense to the output-side folding node
* 1.1 pF: no load gains 3 deg over 1 pF; at 1.2 pF the margin near the switchover falls to 46.6 deg
* at ff_hot, since the buffer current there is what the clamp of the dynamic bias allows
XCb fb vsense sky130_fd_pr__cap_mim_m3_1 W=23.1 L=23.1

* disable: pass devices off
XMoff g1 enh vin vin sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake-up hold: g1 at vin until ncas is up
* The folding sinks come up before ncas. When ncas follows, XM6 charges fb and Cb from g1 and
* pulls g1 far below its operating level, which from a charged output lifts vout past 1.6 V.
* copy of XMcn: carries XMcn's current once its gate is up
XMrdn notready ncas srdn vss sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRrdn srdn vss vss sky130_fd_pr__res_high_po w=0.35 l=199
* 0.42/3: a fifth of XMcn's current, so notready falls near the top of ncas
* Both sides follow the amplifier's reference, so the ratio holds at any bias. While g1 is held at
* vin the replica is off and the detector sees the fixed part alone.
XMrdp notready pbias vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size: resets the detector while en is low
XMrdr notready enh vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size: drives only the hold gate
XMrin ready notready vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, as the NMOS
XMrip ready notready vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as XMoff: sources the 7.5 uA sink current and Cb's charge with g1 near vin
XMhold g1 ready vin vin sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mustep_ea
