# Right-half-plane poles in the loop gain near the switchover

Near the switchover the loop gain read at the vsense break has two poles in the right half-plane. At tt and at the switchover current (0.406 mA) its phase rises from 0 at DC to +63 degrees at 1 kHz and +217 degrees at 1 MHz, and it crosses unity at 11 MHz with +242 degrees. A loop like that is stable only if its Nyquist plot encircles -1 counter-clockwise once for every such pole, so 180 degrees plus the crossover phase proves nothing by itself. The design review ('Review of the drawn core') raised it.

## Cause

Cm (four units, 5.2 pF in all) runs from g2 to vsense, across the enable path, and that path is non-inverting from vsense to g2. A rise of vsense lifts g1, Ms carries less, XMn2 sinks less, and g2 rises. Seen from vsense, Cm is therefore a capacitance of Cm(1 - A), where A is the gain from vsense to g2 with vout held. Near the threshold g2 is a high-impedance node, because XMt and XMn2 are both saturated and the Mp2 replica XMd carries almost nothing, so A peaks there at about 2·10^4 and Cm reads as about -100 nF.

The loop that is unstable on its own is vsense, the divider, the EA, g1, Ms and its cascode, the sense mirror XMn1 and XMn2, g2, and Cm back to vsense. It lies wholly on the vsense side of the break, so the break never opens it. In terms of the admittance parameters of the rest of the circuit at the break (port 1 at vout, port 2 at vsense), the double injection returns T = (y12 - y21)/(y11 + y22 + 2 y21), so the poles of T are the zeros of y11 + y22 + 2 y21. The negative capacitance in y22 outweighs the vout side in a band around the threshold, and those zeros move into the right half-plane.

| Load (x switchover, tt, schematic) | A, vsense to g2 at 100 Hz | Capacitance of y22 at 1 kHz | Capacitance of y11 at 1 kHz |
|---|---|---|---|
| 0.70 | 1,312 | -6.7 nF | 3.9 nF |
| 0.85 | 26,287 | -134 nF | 4.7 nF |
| 1.00 | 20,683 | -105 nF | 29.5 nF |
| 1.20 | 9,907 | -51 nF | 38.7 nF |
| 1.50 | 5,911 | -30 nF | 46.1 nF |
| 2.50 | 3,158 | -16 nF | 64.9 nF |

## Evidence

We ran copies of the stability deck with the break replaced by two sources that drive vout and vsense one at a time against a 1 F hold, which gives the four admittances from 10 Hz to 1 GHz. At tt and the switchover current the right-half-plane zeros of y11 + y22 + 2 y21 are at 511 Hz and 221 kHz on the extracted core (445 Hz and 302 kHz on the schematic), the same frequencies as the poles that the fit finds in the bench's own loop file (512 Hz and 221 kHz). y22 alone, the vsense node with vout held, has right-half-plane zeros too (7 Hz and 8.6 MHz). y11 alone, the vout node with vsense held, has none.

With Cm returned to vout in a copy of the schematics and of the layout script, the stability bench shows no right-half-plane pole at any load at tt, ss_cold or ff_hot, and at tt and the switchover current the admittance zeros are gone. A sweep of 17 loads from 0.25 to 0.65 mA on the schematic finds the poles from 0.30 to 0.475 mA at tt and ss_cold, and from 0.325 to 0.475 mA at ff_hot. The closed loop has no right-half-plane pole at any of those loads.

## Is the regulator conditionally stable?

Not as far as our runs show. With vsense tied to vout, the two versions of Cm are the same circuit apart from wiring, and with Cm on vout the break shows no right-half-plane pole and no crossing of the negative real axis. The conditional stability belongs to where the loop is opened. At the vsense break the loop gain would have to fall by 35 dB or more before an encirclement is lost (gain_down, below). We did not run a case for each way in which the gain can fall, but each one weakens the Cm loop as well. Ms follows Mp1 toward cut-off, XMt pulls g2 to a low impedance as Mp2 turns off, and a current limit in the EA sits in both loops.

Load steps with 1 us edges that end at 0.85, 1.0 and 1.2 times the switchover current, from 20 mA, 2 mA, 0.1 mA and no load, settle within 2 mV in 1.3 us or less at tt, ss_cold and ff_hot on the schematic, and at tt on the extracted core. From 100 to 120 us and from 140 to 160 us the output moves by less than 0.01 uV, so no step leaves a limit cycle.

## What the stability bench reports

At every load the post-processor fits the measured loop gain with a rational function (vector fitting, the lowest order up to 24 whose largest |fit - T|/(1 + |T|) is 0.1% or less), counts the encirclements of -1 from the measured points over the whole frequency axis, and takes the poles of the fit and the roots of its 1 + T. Where the phase of 1 + T steps by more than 45 degrees between two points, the count follows the fit between them. The count must agree with the Nyquist criterion, or the load is not measured. The bench data fit at orders 4 to 7, and the counts at the 36 loads of the three corners are the same from a tolerance of 1% down to 0.01%.

| Figure | Meaning |
|---|---|
| rhp_open_TAG | right-half-plane poles of the loop gain |
| encircle_TAG | counter-clockwise encirclements of -1 |
| rhp_closed_TAG | right-half-plane poles of the closed loop, which must be 0 |
| pm_poles_TAG_deg | the least-damped closed-loop pole, as an equivalent phase margin |
| gain_down_TAG_db | how far the loop gain can fall before the plot reaches -1, where it can |

Each phase-margin row takes the lowest of the break, the closed-loop poles and the ring-down, so a growing closed-loop pole reads as a negative margin and fails its row. Poles above 1 GHz are left out, since the fit is not checked there. A near-cancelled pole and zero on the right half-plane that the data do not need would count once on each side and read as a failure.

These are the figures of `signoff sim signoff/mustep.toml stability --corner C --samples 0 -j 1` on commit d53f8d2 with the new post-processor, extracted core. Every other load at the three corners has no right-half-plane pole.

| Corner | Load | rhp_open | encircle | rhp_closed | pm_break | pm_poles | pm_ring | gain_down |
|---|---|---|---|---|---|---|---|---|
| tt | 0.85 x switchover | 2 | 2 | 0 | 61.6 deg | 63.5 deg | 68.5 deg | 35.1 dB |
| tt | 1.0 x switchover | 2 | 2 | 0 | 61.7 deg | 63.0 deg | 55.0 deg | 37.2 dB |
| ss_cold | 0.85 x switchover | 2 | 2 | 0 | 61.2 deg | 62.5 deg | 67.6 deg | 35.1 dB |
| ss_cold | 1.0 x switchover | 2 | 2 | 0 | 61.1 deg | 62.3 deg | 54.9 deg | 40.5 dB |
| ff_hot | 1.0 x switchover | 2 | 2 | 0 | 61.9 deg | 64.6 deg | 57.3 deg | 37.9 dB |
| ff_hot | 1.2 x switchover | 2 | 2 | 0 | 63.0 deg | 64.4 deg | 50.8 deg | 80.3 dB |

At the five crossing corners (`signoff sim crossings/mustep_crossings.toml stability --corner C --samples 0 -j 1`, schematic core) every load was measured, the poles appear at 0.7 to 1.2 times the switchover current, no closed-loop pole is on the right half-plane, and the least gain_down is 32.8 dB (ss_hot_high_supply, at the switchover).

The closed-loop reading lowered one row, 20 mA, from 76.35 to 71.5 degrees at tt and to 70.5 degrees at ss_cold. The no-load figure at ff_hot went from 28.0 to 27.7 degrees.

## Fix

Returning Cm to vout removes the poles from the break and costs no row. We ran it on a copy of commit d53f8d2 with the four Cm units on vout in `mustep_sense` and in the layout script, extracted core. The load-step and dropout benches tie vsense to vout, so they see the same circuit except for the extracted wiring.

| Row | Cm on vsense | Cm on vout |
|---|---|---|
| pm_0p1ma, tt, ss_cold, ff_hot | 64.7, 66.9, 63.0 deg | 65.2, 67.6, 63.2 deg |
| pm_2ma | 56.5, 59.9, 51.3 deg | 56.5, 59.8, 51.3 deg |
| pm_20ma | 71.48, 70.46, 68.51 deg | 72.12, 71.45, 68.45 deg |
| pm_switchover, least | 51.0, 53.6, 47.5 deg | 51.0, 53.6, 47.5 deg |
| Undershoot | 117.3, 144.0, 132.3 mV | 117.4, 144.1, 132.5 mV |
| Overshoot | 94.4, 73.8, 121.6 mV | 94.4, 73.8, 121.7 mV |
| Dropout at ss_cold | 182.0 mV | 182.0 mV |

It was not applied. The model's nodal equations and its block decks put Cm on vsense, and with Cm on vout the 20 mA break crosses at about 5 MHz instead of 100 MHz, because the fast path from vsense through Cm into g2 and Mp2, which sets the 100 MHz crossing, then closes on vout inside the opened loop. The model and its unity-gain rows would have to follow. The post-processor settles stability either way.
