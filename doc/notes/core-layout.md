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
