# Divider layout

The trimmed feedback divider is drawn by `layout/mustep_divider.tcl`, which `make layout` runs after the core's script to write `build/gds/mustep_divider.gds`. Every resistor body and transistor comes from the kit's generators, and the script draws all the wires itself. The sizes come from one table at the top of the script, keyed by the schematic's devices, and the placement and wiring follow from them. `signoff/mustep_divider.toml` checks the cell with DRC, LVS and extraction, and holds one row on it.

## Floorplan

The units set the width. Their bodies of 1.41 x 155.9 um lie along the cell above the fine string, whose 40 segments of 1.41 x 6.93 um stand side by side in one row, 1.89 um apart between two dummies. The window lies beside the units, the tap selector below the fine string, and the feed-forward capacitor at the left.

| Part | Drawn as | Place |
|---|---|---|
| XRu1 to XRu5 | seven bodies of 1.41 x 155.9 um in one ring, turned along the row, dummies at top and bottom | above the fine string, left |
| XRw | three bodies of 1.41 x 30.2 um in a ring of its own, dummies at top and bottom | beside the units, level with XRu3 |
| XRf1 to XRf40 | 42 bodies of 1.41 x 6.93 um in one ring, dummies at both ends | middle row |
| XMs0 to XMs4 | 31 switch pairs, each two fingers of 1/0.15 with the node in the middle, one ring each | five rows under taps 1 to 32 |
| XCff | one MIM of 9 x 9 um, bottom plate (met3) to vsense, top plate (met4) under the cell to vfb | left of the spines |
| XMi0 to XMi4 | one NMOS and one PMOS for each trim bit, one ring each, the PMOS in one well | right of the selector, one pair at the end of each row |

The window sits beside the units, where XRu3's end meets it at f40 in a single met2 wire. It moved there while the segments were briefly 5.73 um wide, when the fine string's row would have grown to 312 um, and stayed there once they went back to 1.41 um. f0 then runs from the window's right end back over the fine string to the first segment, and f40 runs from the window to the last segment. One of the two always crosses the whole string, since the string's ends lie at opposite sides of the cell.

The segments meet on met1 at alternate ends, odd taps on the top pads and even taps on the bottom pads, so f0 and f40 are both bottom pads. Each tap drops from its join on met2, between two bodies, to the band above the selector. A switch pair of level n sits midway under its two inputs, the taps or the nodes of the level above, which reach its outer columns over met2 jogs. Its node leaves the middle column downwards. The generator puts the gate contacts of a short two-finger device on alternate sides, so the left finger's gate is on the bottom bus of its row (trim(n)) and the right finger's on the top bus (its complement). Both buses are met1 over the pads and run to the inverters at the end of the row.

| Port | Layer | Place |
|---|---|---|
| vsense | met2 | left of the spines, level with XRu1 |
| vfb | met2 | bottom edge, under the level-4 pair |
| vss | met3 | foot of the left spine |
| vin | met3 | foot of the vin spine |
| trim4 to trim0 | met2 | right of the inverters, one at each row, trim0 at the top |

## Matching

The ratio at code 16 depends only on the units, so they are the matched set. XRu1 to XRu3 (vsense to f40) sit on rows 1, 3 and 5 of their ring and XRu4 and XRu5 (f0 to vss) on rows 2 and 4, which puts both groups' centroids on row 3. All five have the same length along the same x span, so a gradient along the bodies moves them alike. The joins between units run on met2 over the row between, in two lanes on each end pad, so no body is split or bent.

The 40 segments are equal bodies of one generator call in one row, which keeps tap 16 at 0.4 of the string. The window's value drops out at code 16, so it is not matched to the units.

Every resistor is one straight poly bar with the schematic's width and length. Each dummy has both ends on its ring's li, and LVS drops it as shorted. The rings go to vss through a dummy's pad.

## Current density

We keep the core's rule for DC average current at 105 C, which allows 0.65 mA/um of met1 and met2, 1.5 mA/um of met3, 0.07 mA a via1 cut and 0.12 mA a via2 cut. The divider carries 7.3 to 8.9 uA at 1.5 V over the three corners, and at most 11.6 uA with vsense at the 1.95 V supply. The selector carries only the leakage of the EA's gate, and the inverters draw only the charge of their trim lines when a code is written. Signal wires are 0.32 um wide (0.21 mA of met2) and land on at least one via1 cut (0.07 mA), six times the largest current. The vss and vin spines are 0.4 um of met3.

## Results

From `signoff run signoff/mustep_divider.toml -j 2` on the working tree of commit 195cd62 with the divider's changes uncommitted, and again on commit fdc1b6c with the same area: SIGNOFF PASS. Magic's full rules and the kit's KLayout deck find no violation, and netgen matches the extracted layout to `ip/mustep_divider.spice` uniquely. The cell is 218.9 x 53.5 um (mustep_divider.area_um2 = 11,686 um²), with 277 fF of extracted wiring capacitance.

| Figure of blk_divider on the extracted cell | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio_error_pct (row divider_ratio, limit ±0.05%) | -0.00068 | -0.00075 | -0.0027 |
| current_ua | 8.00 | 7.29 | 8.90 |
| noise_uvrms | 79.6 | 71.4 | 87.5 |
| noise_expected_uvrms | 80.4 | 72.4 | 88.3 |
| noise_ratio | 0.990 | 0.987 | 0.992 |

The same run plants `tests/faults/divider_taps_swapped.patch`, which draws the level-0 pair of a8 mirrored. Its gate contacts then swap sides, so code 16 takes tap 15 and code 17 tap 16. LVS catches it. The row sees it too: `signoff sim` of the patched cell at tt read a ratio error of -0.22%, one code step.

The block bench now drives vin from a supply source through 0.2 Ohm, vsense through 1 Ohm, and the trim pins at code 16 through 1 kOhm. Its noise expectation integrates 4kT times the real part of the impedance at vfb, measured with a 1 A AC probe, from 10 kHz to 10 MHz. The old formula, ratio (1 - ratio) R, no longer gives the source resistance once the fine string and the switches sit between the units and vfb. A plain 30 k / 20 k divider in the same control block reads 44.58 uV against the 44.58 uV of 4kT x 12 kOhm over the band.

## Crossing corners

The block bench ran once on the extracted divider at the five crossing corners of crossings/mustep_crossings.toml (`signoff sim crossings/mustep_crossings.toml blk_divider --corner CORNER --samples 0 -j 1` on commit fdc1b6c). The ratio at code 16 read -0.0036% to -0.0006% against 0.4, the current 6.66 uA (ff_hot_high_rc) to 9.73 uA (ss_cold_low_rc), and noise_ratio 0.985 to 0.993.

## MIM spacing

The first return wire from the feed-forward capacitor's bottom plate ran 1.2 um left of its met3 edge, and Magic flagged it against capm.11 (1.34 um from the MIM to unrelated metal3). It now runs 3 um out.

## nwell spacing

The first cut gave each inverter PMOS the generator's own well, and with the rows 4.2 um apart the wells came 1.17 um apart, under the 1.27 um of nwell.2a in both tools. The PMOS now share one well drawn over their column, which is tied to vin through every PMOS ring.
