* Folded-cascode error amplifier with cascode (Ahuja) compensation
.subckt mustep_ea vin vss en vrefs vfb vsense g1 ibias ithr vcas enh enb

* enable buffer, from vin
* Every enable switch of the regulator takes enh or enb, never the pin. A PMOS switch whose source
* sits at vin and whose gate sees a 1.62 V logic high stays partly on and pulls g1 or g2 off their level.
* 0.42/1 against 1/0.15: the first stage switches near 0.65 V, so a high of 1.2 V holds enb at vss
XMenp1 enb en vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMenn1 enb en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the three PMOS switch gates and the soft-start's reference switch
XMenp2 enh enb vin vin sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenn2 enh enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias reference, 1 uA from the ibias pin
XMb ibias ibias sb vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 100 kOhm: 0.1 V of degeneration at 1 uA, as in every NMOS mirror off ibias
XRb sb vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5
XMboff ibias enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS bias diode, 1 uA
XMbn1 pbias ibias sbn1 vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRbn1 sbn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5
XMbp pbias pbias vin vin sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* tail, 2 uA
* 2 uA: the outer loop's zero at beta*gm1/Cb stays below the crossover at no load
XMtail tail pbias vin vin sky130_fd_pr__pfet_01v8 W=5 L=1 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2

* input pair, well tied to the common source
* 220 um x 0.25 um: 1.1 mV sigma of pair offset, 0.25 V left for the tail at the ss_cold dropout point
* L 0.25 rather than 0.18: the drain resistance at the folding nodes sets the 10 kHz supply rejection
* at ff_hot, which was 29.8 dB at 0.18 um
XM1 fa vfb tail tail sky130_fd_pr__pfet_01v8 W=220 L=0.25 nf=20 ad=63.8 as=63.8 pd=451.6 ps=451.6
XM2 fb vrefs tail tail sky130_fd_pr__pfet_01v8 W=220 L=0.25 nf=20 ad=63.8 as=63.8 pd=451.6 ps=451.6

* folding sinks, 7.5 uA each, 6.5 uA left for each cascode branch
* 13.3 kOhm under each sink, because the sinks' current noise reaches g1 directly and sets most of the
* output noise. With 0.1 V across it, a sink and its resistor make a third of the old noise power.
* Every other mirror off ibias gets the same 0.1 V, so the ratios hold.
* 6.5 uA: the buffer pole gm/Cb stays near 2x the local loop's crossover just below the switchover
* 23/8: 0.8 mV of input offset sigma from the pair of them; against the 2/4 reference
* the longer L mirrors at 7.8x per 6x of W/L, so W is trimmed to 23 for 7.5 uA
XM3 fa ibias s3 vss sky130_fd_pr__nfet_01v8 W=23 L=8 nf=4 ad=6.7 as=6.7 pd=48 ps=48
XR3 s3 vss vss sky130_fd_pr__res_high_po w=1.41 l=56.6
XM4 fb ibias s4 vss sky130_fd_pr__nfet_01v8 W=23 L=8 nf=4 ad=6.7 as=6.7 pd=48 ps=48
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

* NMOS cascode bias, 0.5 uA
XMcp ncas pbias vin vin sky130_fd_pr__pfet_01v8 W=1.25 L=1 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
* 0.42/8: about 0.25 V above the cascode's own gate drive, for the sinks' headroom
XMcn ncas ncas scn vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 68 kOhm: 34 mV at the diode's 0.5 uA, a third of the sinks' 0.1 V, which keeps them 40 mV or more out of triode.
* The full 0.1 V took that much headroom from g1 and cost 57 mV of undershoot at ss_cold.
XRcn scn vss vss sky130_fd_pr__res_high_po w=0.35 l=68
* ncas filter, 1 pF of MIM
* The bias chain's noise on ncas moves fb, and Cb turns it into current at g1. With the cap the
* diode's 4 uS puts a pole near 0.6 MHz, below most of the noise band.
XCnc ncas vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* PMOS cascode bias, 0.5 uA
XMpn pcas ibias spn vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* 1 pF: less moves the outer loop's zero above the no-load crossover, more brings the
* buffer pole down onto the crossover near the switchover
XCb fb vsense sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* disable: pass devices off
XMoff g1 enh vin vin sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake-up hold: g1 at vin until ncas is up
* The folding sinks come up before ncas. When ncas follows, XM6 charges fb and Cb from g1 and
* pulls g1 far below its operating level, which from a charged output lifts vout past 1.6 V.
* copy of XMcn: carries XMcn's current once its gate is up
XMrdn notready ncas srdn vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRrdn srdn vss vss sky130_fd_pr__res_high_po w=0.35 l=68
* 0.42/3: a fifth of XMcn's current, so notready falls near the top of ncas, for 0.16 uA of IQ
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
