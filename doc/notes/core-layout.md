# Core layout

The core is drawn by `layout/mustep_core.tcl`. Each transistor group is one kit generator call, its source and drain columns are joined by met2 strips across the fingers, and every terminal reaches its net's met2 track in the channel between the PMOS and NMOS rows through one met3 vertical. The first cuts failed LVS twice and DRC in four places.

## XMt shorted to vin and g2

The threshold source is one strip of 19 fingers with XMtd's drain (ithr) alone on the last column, brought out sideways on met2. The vin and g2 strips were first drawn over the whole diffusion, so they ran over that column's via and joined ithr, g2 and vin. The strips now stop at the last column that carries their own net.

## notready shorted to vin

The bulk bar of a single-finger device was first joined to its source stub by a met2 block outside the guard ring. In row A, where the devices sit 2.2 um apart, that block reached the drain stub of the device to its left (XMrdp's notready beside XMbp's vin). The bar now runs out under the source stub on met1 and the stub's own vertical drops a via on both, so nothing is drawn between the devices.

## DRC

| Rule | Cause | Fix |
|---|---|---|
| m1.2 | the gate via on an NMOS pad sat 0.115 um from the diffusion contacts' met1 | the via moves 0.04 um out from the diffusion |
| capm.11, capm.2b | the via3 under the top-plate lead was 1.2 um from the MIM and 1.0 um from the bottom plate | the via lands 1.6 um below the plate |
| m2.2 | two stubs of neighbouring devices met corner to corner | stubs reach 0.8 um past the guard ring, so 0.2 um stays between them |
| m3.2 | two verticals of one net 0.5 um apart | verticals of one net share a line or keep the full spacing |

The placement of the verticals is greedy. A group that finds no free line is moved to the front and the whole placement runs again, which took two passes on the current cut.

## Stretch-row capacitors

The supply feed-forward cap XCff (ithr to vss, 27 x 27 um) and the ncas filter cap XCnc (ncas to vss, 22 x 22 um) are placed at the right end of the MIM row and drawn by the same procedure as Cb and the Cm units. Both have their bottom plate on vss, so the plate's capacitance to the substrate adds nothing to ithr or ncas. The MIM row is now the widest part of the core, which grew to 199.0 x 95.8 um (19,068 um², mustep_core.area_um2 of `signoff run signoff/mustep_core.toml -j 2` on commit 274815f, SIGNOFF PASS).

Extracted figures of the regulator with this core, from `signoff sim signoff/mustep.toml BENCH --corner C --samples 0 -j 1` on commit 274815f. The pm_switchover column gives the least of its sweep points.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| psr_1m_db | at least 20 dB | 34.70 | 26.55 | 21.22 |
| psr_10k_db | at least 30 dB | 52.53 | 47.77 | 31.95 |
| noise_uvrms | at most 500 uV | 521.1 | 448.5 | 644.3 |
| pm_0p1ma (deg) | at least 45 | 65.81 | 69.29 | 63.19 |
| pm_2ma (deg) | at least 45 | 56.56 | 59.95 | 51.34 |
| pm_20ma (deg) | at least 45 | 76.35 | 76.35 | 68.31 |
| pm_switchover (deg) | at least 45 | 50.75 | 52.93 | 47.63 |
| undershoot (mV) | at most 200 | 116.1 | 114.3 | 130.9 |
| overshoot (mV) | at most 200 | 93.6 | 74.3 | 117.9 |

Supply rejection at 1 MHz is met at every corner, about 1.5 dB below the schematic at tt and ff_hot. The noise row is still missed at tt and ff_hot, as on the schematic of this circuit, because the degeneration comes only with the next change.

## Source degeneration

Nine res_high_po resistors now sit under the sources of XMb, XMbn1, XM3, XM4, XMcn, XMpn, XMthr, XMvn and XMrdn. Each is one straight body from the kit's generator, turned so that it lies along the rows, and the resistors of one mirror pair share one generator call, so they sit side by side in one guard ring with the same orientation. The generator has no dummy option for res_high_po, so XR3 and XR4 are drawn as four bodies with the outer two tied to the ring at both ends. LVS drops those two, as it drops the shorted dummy fingers of the transistors.

| Cell | Bodies, top first | Size | Place |
|---|---|---|---|
| xr34 | dummy, XR3, XR4, dummy | w = 1.41 um, l = 56.6 um | row E, left |
| xrb | XRb, XRbn1 | w = 0.35 um, l = 99.5 um | row E, beside xr34 |
| xrpn | XRpn, XRvn | w = 0.35 um, l = 199 um | second resistor row |
| xrthr | XRthr | w = 0.35 um, l = 229 um | third resistor row |
| xrcn | XRcn, XRrdn | w = 0.35 um, l = 68 um | row D, right of the devices |

The far end of every body is joined to its guard ring on li, and one met2 strip on that end takes the vss vertical. The source end gets a met2 strip of its own along the body. The end pads alone are about 2 um long, and the first cut failed with no free line for XR3's vertical, because the sinks' verticals already fill that stretch of rows C and D. With 12 um of strip the allocator finds room in two passes.

The sinks can no longer share a source, so the single AABBBBAA strip became three abutted strips in the input pair's manner: XM3 with its outer dummy, the four fingers of XM4, and XM3's other two fingers with the second dummy. The dummy fingers now have gate, source and drain on s3 instead of vss. The nine source nets each get a channel track next to vss.

The core is 235.8 x 123.4 um (29,104 um², mustep_core.area_um2 of `signoff run signoff/mustep_core.toml -j 2` on commit 8b04d28, SIGNOFF PASS). The resistor rows and the nine new tracks add 28 um of height, and XRthr sets the width.

Extracted figures of the regulator with this core, from `signoff sim signoff/mustep.toml BENCH --corner C --samples 0 -j 1` on commit 8b04d28. The pm_switchover and start-up columns give the worst of their sweep points.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| psr_1m_db | at least 20 dB | 34.63 | 27.27 | 21.77 |
| psr_10k_db | at least 30 dB | 52.78 | 48.64 | 31.82 |
| noise_uvrms | at most 500 uV | 365.4 | 292.9 | 477.3 |
| pm_0p1ma (deg) | at least 45 | 64.70 | 66.94 | 63.01 |
| pm_2ma (deg) | at least 45 | 56.51 | 59.87 | 51.31 |
| pm_20ma (deg) | at least 45 | 76.35 | 76.35 | 68.51 |
| pm_switchover (deg) | at least 45 | 50.99 | 53.58 | 47.50 |
| undershoot (mV) | at most 200 | 117.3 | 144.0 | 132.3 |
| overshoot (mV) | at most 200 | 94.4 | 73.8 | 121.6 |
| startup settle (us) | at most 20 | 8.32 | 10.22 | 6.90 |
| startup peak (V) | at most 1.6 | 1.501 | 1.501 | 1.499 |
| dropout (mV) | at most 200 | | 182.0 | |

Both stretch rows are met on the extracted core at every corner, and so is every binding row that was run. The noise at ff_hot is 4.5% under its limit, a little more margin than on the schematic, and supply rejection at 1 MHz is 0.9 to 6 dB below the schematic figures, with 1.8 dB left at ff_hot. The undershoot at ss_cold is 12 mV above the schematic's. Note that the iq, loadsweep and loadsteps benches and the mismatch rows were not run on this core.

## Supply path sized to a current-density rule

The review of the drawn core (design review, section 'Review of the drawn core', finding 13) found Mp1's supply and output tracks too thin for its current. At ff, 105 C, 1.75 V and 20 mA of load Mp1 carries 1.75 mA. We draw for 2.5 mA through the whole device, which leaves room for mismatch and margin, so each half of 25 fingers carries 1.25 mA and each finger 50 uA. A diffusion column between two working fingers carries 100 uA, a column with one working finger beside it carries 50 uA, and the outer column beside the dummy carries nothing.

The limits come from the technology LEF of the kit's sky130_fd_sc_hd library (nominal corner), from the DC average current density entry in each layer's definition. They hold at a junction temperature of 90 C: 2.8 mA/um for met1 and met2, 6.8 mA/um for met3 and met4, 0.36 mA a cut for mcon, 0.29 mA for via1 and 0.48 mA for via2 and via3. Black's equation with an activation energy of 0.9 eV gives 3.1 times less lifetime at 105 C than at 90 C for the same current. We put that whole factor on the current density, which is the cautious reading, and round it up to 4. That gives 0.70 mA/um for met1 and met2 and 1.7 mA/um for met3 and met4, and we use the lower figures usually quoted for this kit, 0.65 and 1.5 mA/um. The cuts take the LEF's figures over 4: 0.09 mA for mcon, 0.07 mA for via1 (0.0725 rounded down) and 0.12 mA for via2.

The LEF has no entry for li1. We take met1's figure scaled by the two thicknesses in the same LEF (0.10 um against 0.35 um), which gives 0.19 mA/um. The li of a column hardly carries current anyway. The generator puts 11 licons and 11 mcons down each 4 um column at nearly the same places (0.34 and 0.36 um pitch), so each licon's current goes straight up to its own mcon and the li carries at most one cut's share.

Each half of Mp1 has a vout strip on the channel side (1.6 um of met2, from 0.35 to 1.95 um below the centre line) and a vin strip beyond it (2.55 um, from 0.35 to 2.9 um above), with via1 down the met1 of every column in its own strip. Ms's two stubs pass through the gap between the strips. Each strip reaches its track through two met3 verticals 1.2 um wide, and the vin and vout tracks are 4.5 um of met2 from end to end.

| Part | Layer | Width or cuts | Largest current | Density | Limit | Share |
|---|---|---|---|---|---|---|
| Column li | li1 | 0.17 um | 9.1 uA | 0.054 mA/um | 0.19 mA/um | 29% |
| Column mcon | mcon | 11 cuts | 100 uA, 9.9 uA a cut | 9.9 uA a cut | 90 uA | 11% |
| Column met1 | met1 | 0.23 um | 64 uA | 0.28 mA/um | 0.65 mA/um | 43% |
| vout column via1 | via1 | 4 cuts | 100 uA, 27 uA a cut | 27 uA a cut | 70 uA | 39% |
| vin column via1 | via1 | 5 cuts | 100 uA, 23 uA a cut | 23 uA a cut | 70 uA | 33% |
| vout strip | met2 | 1.6 um | 0.65 mA | 0.41 mA/um | 0.65 mA/um | 63% |
| vin strip | met2 | 2.55 um | 0.56 mA | 0.22 mA/um | 0.65 mA/um | 34% |
| vout strip to vertical | via2 | 12 cuts | 0.85 mA | 71 uA a cut | 120 uA | 59% |
| vin strip to vertical | via2 | 18 cuts | 0.81 mA | 45 uA a cut | 120 uA | 37% |
| Vertical | met3 | 1.2 um | 0.85 mA | 0.71 mA/um | 1.5 mA/um | 47% |
| Vertical to track | via2 | 33 cuts | 0.85 mA | 26 uA a cut | 120 uA | 22% |
| vin and vout tracks | met2 | 4.5 um | 2.5 mA | 0.56 mA/um | 0.65 mA/um | 86% |

The column figures come from a resistor network of one column (li, mcon, met1 and via1 with the LEF's sheet and cut resistances) with the 100 uA spread evenly over the licons. The strip, vertical and track figures come from a network of the drawn strips, verticals and tracks, solved with the port at the left end of the track, where it is drawn, and again at the right end, since the top level may join the tracks at either. The two verticals of a half then carry 0.40 to 0.85 mA against the 0.63 mA of an even split, because the vertical nearer the port takes more. A vertical alone would carry its whole half at 1.04 mA/um of met3 and 0.10 mA a cut, so no split can take it past the rule. At the drawn ports the drop from Mp1's strips to the pin is 1.4 mV on vout and 1.8 mV on vin at 2.5 mA.

The first cut failed met2 spacing in both tools (m2.2 in KLayout), because the vout strip ran to 2.0 um below the centre line and came 0.12 um from the met2 of the via stacks on Mp1's g1 strap. It now stops at 1.95 um. The allocator then found no room for the wide verticals under the wake-up devices of row A, whose own verticals pass down over Mp1 1.4 um apart. Those devices now sit 4.4 um apart instead of 3.6 um, and the allocator checks spacing for verticals of any width and lets one vertical that is in the way move aside within its range.

## Enable buffer

The EA's enable inverter became a two-stage buffer from vin. XMenp1 (0.42/1) and XMenn1 (1/0.15) make enb from en, and XMenp2 (0.84/0.15) and XMenn2 (0.42/0.15) make enh from enb. The PMOS switches XMoff on g1, XMrdr and XMoff on g2 take enh, and XMboff keeps enb. The two PMOS sit at the right end of row A, clear of Mp1's verticals, and the two NMOS take the inverter's place in row D. enh gets a channel track, and enh and enb are the core's last two ports, as in the schematic.

The core is 235.8 x 130.7 um (30,825 um², mustep_core.area_um2 of `signoff run signoff/mustep_core.toml -j 2`, SIGNOFF PASS, with the planted fault on Ms's drain caught by LVS). The wide tracks and the enh track add 7.3 um of channel height. The core_vout row read 1.5006 V at tt, 1.5008 V at ss_cold and 1.4977 V at ff_hot in that run. The regulator's benches were not run on this core.

## Dynamic bias

The dynamic-bias change brings the new dynbias block with its Mp1 replica, the NMOS copy of the amplifier's reference, the bias-loop offset stack, a wider sense mirror and a threshold source of 72 fingers. Every W, L and resistor length in the script now comes from one size table at its top, keyed by block and schematic name, so a change of value in the schematics is one edit there.

| Devices | Drawn as | Place |
|---|---|---|
| XMr | two fingers with a dummy on the inner side, its own diffusion at the centre of Mp1 next to Ms, which got the mirrored dummy | row B |
| XMrc | four fingers beside XMsc | row B |
| XMbd | beside XMbp | row A |
| XMbn | beside XMb, where the sinks' reference sat | row D, left |
| XMinj1 to XMinj4 | one strip of four fingers, the series nodes left on the diffusion | row D |
| XMrn, XMdn | a strip of 25 fingers with XMdn beside it | row C, right |
| XMrl, XMdl | a strip of 10 fingers with XMdl beside it | row D |
| XCf1 to XCf4 | single 20/15 fingers, source and drain joined by a met2 bar | row D, right |
| XMn1, XMn2 | BBAABB between two dummies, XMn1 in the middle | row C |
| XMt, XMtd | one strip of 73 fingers, XMtd's on the end | row B |

| Cell | Bodies, top first | Size | Place |
|---|---|---|---|
| xrb | XRb, XRbn | w = 0.35 um, l = 99.5 um | row E, beside xr34 |
| xrdl | XRdl | w = 0.35 um, l = 124 um | row E, right |
| xrpn | XRpn, XRvn, XRcn, XRrdn | w = 0.35 um, l = 199 um | second resistor row |
| xrthr | XRthr | w = 0.35 um, l = 229 um | third resistor row |
| xrrl | XRrl | w = 1.41 um, l = 20 um | third resistor row, right |
| xrbn1 | XRbn1 | w = 0.35 um, l = 284 um | fourth resistor row |
| xrf | dummy, XRf1 to XRf4, dummy | w = 0.35 um, l = 249 um | fifth resistor row |

XRcn and XRrdn grew from 68 to 199 um and no longer fit in row D, so they joined XRpn and XRvn in one generator call. The filter bodies are joined in series on li at alternate ends, and both ends of the chain lie on the left, where nrep and nslow take their pins. Its two dummies tie the ring to vss, since no body of the chain ends there. The new nets nbias, nrep, nslow and rs and the five new source nets each get a channel track.

Mp1's supply path is unchanged, with 25 working fingers a half and the strips, verticals and tracks of the section above. The new branches carry at most about 40 uA (XMr carries a fiftieth of Mp1's current), so their wires are of minimum width, and one via1 cut carries any of them within its 0.07 mA.

| Failure | Cause | Fix |
|---|---|---|
| LVS, sense and rs joined to vin | With single fingers abutted, each source stub of Ms and XMr ran 1 um past its ring and over the other's drain via. | A dummy on the inner side of each, with the sources on a strip over the two inner columns. |
| mcon.2 in Magic, ct.2 in KLayout | The guard ring contacts of two single-finger rings came 0.17 um apart where the rings meet. | The two-finger rings of the same fix put them 0.45 um apart. |
| No free line for XMrdr's vin vertical | The two sense devices widen Mp1's row and add verticals under the wake-up devices of row A. | Those devices sit 5.6 um apart instead of 4.4 um. |
| No free line for XM6's fb vertical | XMinj first sat in row D under the sinks, where the verticals are densest. | It moved past the enable and wake-up gates. |

The planted fault's patch now changes Ms's new column list, and it still lands Ms's drain on vout.

The first cut of this drawing, with two filter capacitors and three injection fingers, was 292.3 x 169.7 um. With the final values (four filter capacitors, four injection fingers, the clamp at 40/4) the core is 303.3 x 168.2 um (51,008 um², mustep_core.area_um2 of `signoff run signoff/mustep_core.toml -j 2` on the working tree of commit 0be6c78 with the dynamic-bias change, SIGNOFF PASS, with the planted fault caught by LVS). Row D sets the width now, with XRbn1 close behind, and most of the 37 um of added height comes from the filter capacitors in row D and the two added resistor rows. The regulator's rows on this core are in the README, from the sign-off run named there.
