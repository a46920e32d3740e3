# Core layout: shorts and spacing errors met on the first cut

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
