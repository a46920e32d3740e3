# Stretch rows: output noise and supply rejection at 1 MHz

Both stretch rows are now met on the schematic at tt, ss_cold and ff_hot, and every binding row still holds there. Supply rejection at 1 MHz took one change, a cap that turns the threshold source into a supply feed-forward onto g2. Output noise took three: a filter cap on ncas, source degeneration under every NMOS mirror off ibias, and a retune of three of those resistors to give back headroom and the old switchover current. The layout of the core was not redrawn, so the extracted figures of the sign-off run still describe the old circuit (see the last section).

Unless a table says otherwise, every figure below comes from `signoff sim signoff/mustep.toml BENCH --corner C --samples 0 -j 1 --schematic` on the commit named in its table. The dropout deck probes the extracted name of the EA's tail and fails on a schematic run, so we reran the deck that signoff wrote with that one probe renamed to `xea.tail`. The budgets used scratch decks built from the noise and psr run folders of commit 70a90cf.

## Noise budget

At 20 mA the output noise is almost all the EA's. Per-device totals from `.noise` (10 kHz to 10 MHz) on commit 70a90cf:

| Device | Role | tt (uVrms) | ss_cold | ff_hot |
|---|---|---|---|---|
| XM4, XM3 | folding sinks | 321, 310 | 278, 272 | 396, 375 |
| XMbn1 | pbias reference sink | 237 | 173 | 334 |
| XMcp | ncas bias source | 222 | 171 | 303 |
| XMcn | ncas diode | 208 | 157 | 291 |
| XM8, XM7 | PMOS mirror load | 151, 146 | 128, 125 | 188, 178 |
| XMbp | pbias diode | 150 | 115 | 204 |
| XMb | ibias diode | 132 | 106 | 163 |
| XM1, XM2 | input pair | 77, 75 | 53, 52 | 110, 108 |
| divider | five res_high_po units | 93 | 76 | 110 |
| total | | 685 | 563 | 884 |

Most of it lies between 0.3 and 10 MHz (at tt 299, 404 and 384 uVrms in the 0.3 to 1, 1 to 3 and 3 to 10 MHz bands, against 134 below 100 kHz), which is around and above the loop's crossover at 20 mA.

The bias devices were a surprise. An ideal 100 pF from ncas to vss in the scratch deck took the tt total to 533 uVrms, while the same cap on pbias gave 601 and on ibias 637. So the whole bias chain reaches the output through ncas. Noise on ncas moves fb through XM6, and Cb (fb to vsense) turns that into a current at g1. The fa side has no Cb, so nothing cancels it.

The sinks are the other half. Each carries 7.5 uA at gm = 94 uS (tt), more than four times the 20 uS of an input device at 1 uA, and their current noise enters g1 exactly like the signal. Raising the tail does not help as much as the ratio suggests. With 4 uA in the tail (and the ncas filter) the scratch deck read 468, 402 and 580 uVrms, because the loop bandwidth grows with gm1 and the density above 2 MHz hardly falls.

## Supply rejection budget

Supply rejection is the loop gain at 1 MHz divided by the open-loop supply gain. Loop gain from the stability bench's double injection at 20 mA, and the open-loop gain from a scratch copy of the psr deck with vsense held by 1 kH and 1 F (commit 70a90cf):

| Corner | psr_1m_db | loop gain at 1 MHz | open-loop supply gain |
|---|---|---|---|
| tt | 13.7 | 13.0 (22.5 dB for 1+T) | 8.7 dB |
| ss_cold | 10.8 | 9.5 (19.9 dB) | 9.1 dB |
| ff_hot | 17.3 | 21.3 (26.6 dB) | 9.3 dB |

The loop alone cannot reach 20 dB at ss_cold, so the open-loop gain has to come down. Its paths, in order:

1. Mp2's drain conductance. At 20 mA Mp2 sits in triode (g2 at 0.69 V at tt), with gds/gm of 0.30 at tt, 0.36 at ss_cold and 0.22 at ff_hot (gds 27.6 mS against gm 93 mS at tt). With its gate tied to vin this path alone gives 0 dB, because Cout (0.63 mS at 1 MHz) is far below gds.
2. g2 not following vin. In open loop vsg2 is 0.54 V per volt of supply at 1 MHz (tt). The Mp2 replica Md carries only 16 uA (gm 69 uS), so g2 is referred to vin weakly, and Ms passes the EA's own supply error (vsg1 = 0.05 to 0.1) onto g2 with a gain near 2.5.
3. Cm to vsense. Moving Cm to vin in the open-loop deck took the gain from 8.7 to 7.2 dB, so it is a small part.

Closed-loop what-ifs in the scratch deck (psr_1m_db at tt, ss_cold, ff_hot) showed which levers move it:

| What-if | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | 13.7 | 10.8 | 17.3 |
| Mp2 at 2000 um, Md unchanged | 17.0 | 15.4 | 16.6 |
| Cm tied to vin | 15.7 | 12.4 | 21.4 |
| Cb at 2 pF | 16.6 | 14.0 | 19.8 |
| Md twice as wide | 7.0 | 1.3 | 16.5 |
| 1 pF from vin to g1 | 5.5 | 4.0 | 8.4 |
| 1 pF from XMt's gate (ithr) to vss | 27.6 | 19.4 | 25.9 |
| 1.5 pF from ithr to vss | 35.9 | 25.2 | 21.4 |
| 2 pF from ithr to vss | 28.4 | 28.4 | 19.5 |

Note that tying g1 closer to vin makes it worse. To cancel Mp2's drain conductance, g2 has to rise by more than the supply (about 1.3 V per volt), which no passive coupling to vin can do. The threshold source can. Its gate ithr is a diode to vin, so XMt's current does not depend on vin. With a cap to vss on that gate, XMt's gate stays put above a few hundred kHz, its source-gate voltage follows vin, and it pushes gm(XMt) times the supply ripple into g2.

## Attempts

### Supply rejection, attempt 1: feed-forward through the threshold source (kept)

Change: `XCff ithr vss` of cap_mim_m3_1, 27 x 27 um (about 1.5 pF), in mustep_sense. Commit 3b4408e. The DC threshold is unchanged, because the cap carries no current.

| Figure | Base 70a90cf tt | ss_cold | ff_hot | 3b4408e tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| psr_1m_db | 13.75 | 10.81 | 17.27 | 36.23 | 26.73 | 22.71 |
| psr_10k_db | 53.81 | 48.60 | 31.91 | 53.88 | 48.66 | 31.92 |
| psr_worst_db | -0.82 | -0.46 | -1.46 | -0.78 | -0.42 | -1.44 |
| noise_uvrms | 685.2 | 562.7 | 883.9 | 688.1 | 565.3 | 887.4 |

Benches run at all three corners: psr, noise, stability, loadstep, startup, loadsteps, iq (tt) and dropout (ss_cold). No binding row moved by more than 0.1 deg, 0.7 mV or 0.01 us, and dropout stayed at 172.0 mV. The gain is broad rather than a notch at one frequency. In the scratch deck with an ideal 1.5 pF the rejection rose at every frequency from 30 kHz to 14 MHz. At tt it read 26.7 dB at 300 kHz (24.5 before) and 12.2 dB at 2 MHz (7.8 before), and the null sits near 1 MHz at tt and ss_cold and near 0.4 MHz at ff_hot. The cap was sized between the corners: ff_hot wants less, ss_cold more.

Verdict: kept. The row is met at every corner, with 2.7 dB to spare at ff_hot.

### Noise, attempt 1: ncas filter (kept, not enough alone)

Change: `XCnc ncas vss` of cap_mim_m3_1, 22 x 22 um (1 pF), in mustep_ea. With the ncas diode's 4 uS the pole is near 0.6 MHz. Commit fb5d657, on top of the rejection attempt.

| Corner | noise_uvrms | Binding rows that moved |
|---|---|---|
| tt | 536.0 | pm_0p1ma 62.7 to 66.3 deg, pm_switchover 53.0 to 52.0 deg |
| ss_cold | 460.2 | pm_0p1ma 65.5 to 69.5 deg, pm_switchover 55.3 to 54.3 deg |
| ff_hot | 661.6 | pm_switchover 49.7 to 48.9 deg, undershoot 118.4 to 116.1 mV |

Start-up settled within 0.03 us of the base, and dropout stayed at 172.0 mV. Verdict: the row is missed at tt and ff_hot, so the attempt is not enough alone. The cap stays, because the next two attempts build on it.

### Noise, attempt 2: degeneration of every NMOS mirror off ibias (met, superseded)

Change: a res_high_po resistor with 0.1 V across it under XMb and XMbn1 (100 kOhm), the sinks XM3 and XM4 (13.3 kOhm, w = 1.41 um), XMpn, XMthr and XMvn (200 kOhm), and under the ncas diode XMcn and its copy XMrdn in the wake-up detector (137 kOhm, which lifts ncas by the same 0.1 V). Every mirror off ibias gets the same drop, so the ratios hold. Commit 15bfb4a.

| Corner | noise_uvrms | Binding rows that moved |
|---|---|---|
| tt | 373.7 | pm_0p1ma 62.7 to 66.4 deg, overshoot 87.7 to 83.8 mV, the rest within 1 mV and 0.5 deg |
| ss_cold | 293.2 | undershoot 108.9 to 166.0 mV, dropout 172.0 to 185.9 mV, psr_10k 48.6 to 47.6 dB |
| ff_hot | 490.7 | pm_switchover 49.7 to 49.2 deg, psr_10k 31.9 to 31.7 dB |

Verdict: every row holds, but the undershoot at ss_cold rose by 57 mV. The lift of ncas raises fb by 0.1 V, and g1 runs that much closer to XM6's triode edge during the step. The switchover current also rose from 0.42 to 0.48 mA at ss_cold, because the degenerated 1/4 mirrors lost their narrow-width shortfall (XMthr 0.40 to 0.46 uA). Not kept as it stands.

### Noise, attempt 3: half the ncas lift and a longer threshold resistor (kept)

Change, on top of attempt 2: XRcn and XRrdn at 68 kOhm, so ncas rises by 34 mV at the diode's 0.5 uA (commit e5230dd; the note first said 0.05 V), then XRthr at 230 kOhm, which keeps XMthr within about 5% of its old current at every corner (0.43, 0.42 and 0.45 uA against 0.44, 0.40 and 0.47 uA at tt, ss_cold and ff_hot, commit dfef251). The sinks keep 40 mV or more of headroom above their saturation voltage at ss_cold.

| Figure | Base 70a90cf tt | ss_cold | ff_hot | e5230dd tt | ss_cold | ff_hot | dfef251 tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| noise_uvrms | 685.2 | 562.7 | 883.9 | 374.5 | 297.7 | 491.8 | 376.5 | 300.2 | 491.9 |
| psr_1m_db | 13.75 | 10.81 | 17.27 | 44.20 | 28.05 | 22.76 | 40.63 | 29.67 | 22.71 |
| psr_10k_db | 53.81 | 48.60 | 31.91 | 53.95 | 48.56 | 31.73 | 54.43 | 49.75 | 31.79 |
| pm_0p1ma (deg) | 62.74 | 65.47 | 60.72 | 64.97 | 66.84 | 63.51 | 64.91 | 66.78 | 63.45 |
| pm_2ma (deg) | 57.96 | 61.19 | 52.98 | 57.89 | 61.03 | 52.99 | 57.69 | 60.87 | 52.69 |
| pm_20ma (deg) | 76.35 | 76.35 | 69.78 | 76.35 | 76.35 | 69.86 | 76.35 | 76.35 | 69.77 |
| pm_switchover (deg) | 52.98 | 55.34 | 49.71 | 52.69 | 55.24 | 49.23 | 52.22 | 54.93 | 48.66 |
| undershoot (mV) | 106.1 | 108.9 | 118.4 | 107.5 | 137.9 | 118.0 | 107.5 | 131.9 | 117.9 |
| overshoot (mV) | 87.7 | 68.6 | 112.3 | 84.4 | 65.2 | 109.6 | 87.3 | 67.1 | 114.0 |
| startup settle (us) | 8.39 | 10.27 | 6.97 | 8.36 | 10.25 | 6.93 | 8.36 | 10.25 | 6.93 |
| startup peak (V) | 1.501 | 1.501 | 1.499 | 1.501 | 1.501 | 1.499 | 1.501 | 1.501 | 1.499 |
| settled error (%) | 0.039 | 0.058 | 0.296 | 0.042 | 0.055 | 0.299 | 0.042 | 0.055 | 0.296 |
| ripple (mV) | 0.001 | 0.001 | 0.007 | 0.001 | 0.001 | 0.008 | 0.001 | 0.001 | 0.008 |
| switchover (mA) | 0.408 | 0.416 | 0.392 | 0.445 | 0.481 | 0.407 | 0.406 | 0.437 | 0.372 |

No-load IQ at tt was 27.40 uA on the base and 27.41 uA on dfef251. Dropout at ss_cold was 172.0 mV on the base, 185.6 mV on e5230dd and 182.8 mV on dfef251.

The output error with mismatch (`signoff sim signoff/mustep.toml loadsweep --corner C -j 2 --schematic`, 30 samples, default seed) improved, because the degeneration shares the sinks' matching with their resistors:

| Corner | Base 70a90cf (%) | dfef251 (%) |
|---|---|---|
| tt | 1.154 | 0.973 |
| ss_cold | 1.422 | 1.099 |
| ff_hot | 1.372 | 1.103 |

At tt each sink now makes 128 uVrms and its resistor 117 uVrms (321 uVrms for the sink alone before), so the pair carries about a third of the old noise power. The PMOS mirror load (XM8 154, XM7 149 uVrms) now leads, and is where a further cut would start.

Verdict: kept. Both stretch rows are met at every corner, and every binding row holds. The price is margin in three binding rows: dropout at ss_cold (11 mV of the 28 mV left), undershoot at ss_cold (23 mV more) and pm_switchover at ff_hot (1.0 deg less). Most of the dropout loss comes from the sinks' degeneration itself and not from the ncas lift (with the lift removed from e5230dd in the scratch deck it read 183.9 mV). The noise margin at ff_hot is 1.6%, so the extracted figure must be read before the row is called met on the layout.

## Layout

The drawn core is out of date after these changes. Its extraction in the sign-off run still simulates the old EA and sense stage, so the sign-off figures of the psr and noise rows will not move until the core is redrawn. The added devices are:

| Block | Device | Size |
|---|---|---|
| mustep_sense | XCff, ithr to vss | cap_mim_m3_1, 27 x 27 um |
| mustep_ea | XCnc, ncas to vss | cap_mim_m3_1, 22 x 22 um |
| mustep_ea | XR3, XR4 under the sinks | res_high_po, w = 1.41 um, l = 56.6 um |
| mustep_ea | XRb, XRbn1 under XMb and XMbn1 | res_high_po, w = 0.35 um, l = 99.5 um |
| mustep_ea | XRpn, XRvn under XMpn and XMvn | res_high_po, w = 0.35 um, l = 199 um |
| mustep_ea | XRthr under XMthr | res_high_po, w = 0.35 um, l = 229 um |
| mustep_ea | XRcn, XRrdn under XMcn and XMrdn | res_high_po, w = 0.35 um, l = 68 um |

No transistor size changed. The sources of XMb, XMbn1, XM3, XM4, XMcn, XMpn, XMthr, XMvn and XMrdn move from vss to their resistors. The mirror pairs XM3 and XM4 and their resistors XR3 and XR4 must be matched as the sinks are now.

## Supply rejection over the ranges

The row was met at the three locked corners, but the README said 'at every corner', which was wider than the runs. With the psr bench at the crossing corners (`signoff sim crossings/mustep_crossings.toml psr --corner C --samples 0 -j 1`, schematic core, commit 2782365 with the bench added to that configuration), psr_1m_db reads:

| Corner | psr_1m_db | psr_10k_db |
|---|---|---|
| ss_cold_nominal_rc | 26.1 | 49.7 |
| ff_hot_low_supply (ff, 105 C, 1.75 V) | 10.7 | 32.4 |
| ss_cold_low_rc | 22.7 | 49.8 |
| ff_hot_high_rc | 21.7 | 55.2 |
| ss_hot_high_supply (ss, 105 C, 1.95 V) | 19.5 | 63.6 |

So the row holds at tt, ss_cold and ff_hot and at two of the five crossing corners, and is missed hot at either end of the supply. It stays a stretch row. The extracted figures at the crossing corners are on the page Crossing corners and mismatch.

### Supply rejection, attempt 2: feed-forward that follows Mp2's headroom (not kept)

At low supply Mp2 sits deeper in triode, so its drain conductance per unit of gm rises and the cancellation needs more feed-forward. A MOS capacitor from ithr to vout grows as the headroom falls, because its gate sits about one source-gate voltage below vin and its body at vout, so it moves toward inversion as vin minus vout shrinks. Change: a pfet_01v8 of L = 4 um with its gate on ithr and drain, source and well on vout, beside XCff, in a scratch copy of the sense block.

| W of the MOS capacitor | tt | ss_cold | ff_hot | ff_hot_low_supply | ss_hot_high_supply |
|---|---|---|---|---|---|
| none | 40.8 | 29.7 | 23.5 | 10.7 | 19.5 |
| 5 um | 38.4 | 30.5 | 23.2 | 10.7 | 19.3 |
| 20 um | 33.9 | 32.8 | 22.4 | 10.8 | 18.9 |

The worst corner did not move. A sweep of XCff alone at ff_hot_low_supply showed why: 8.7 dB at 0.75 pF, 10.7 dB at 1.5 pF, 11.5 dB at 3 pF and 11.5 dB at 5 pF (and 27.0, 19.5, 16.9 and 15.9 dB at ss_hot_high_supply). The rejection saturates near 11.5 dB there however strong the feed-forward is, so at ff, 105 C, 1.75 V what is left does not pass through Mp2's gate. Mp1 carries its largest current there (mp1_20ma_1p75v_ma of the psr bench, 1.69 mA on the schematic at ff_hot), and its drain conductance and the error amplifier's own supply gain are the likely paths. We did not analyse them further, and the capacitor was not kept.

## Supply rejection at 1 MHz after the dynamic bias

The switchover moved from 0.4 to about 0.85 mA with the dynamic bias, which took the threshold source from 18 to 72 fingers (36 uA against a 1:2 sense mirror). The feed-forward through its gate then overcorrected, and supply rejection at 1 MHz fell from 22.9 dB or more to 13.7 to 15.6 dB at the locked corners (psr bench, schematic core of the working tree). A sweep of the feed-forward capacitor's side, each run at tt, ss_cold and ff_hot with `signoff sim signoff/mustep.toml psr --corner C --samples 0 -j 1 --schematic`, gave no size that reaches 20 dB at every corner (the sweep ran with the ncas diode at 0.42/4, before its last change to 0.42/5).

| XCff side (um) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| none | 16.3 | 12.0 | 23.4 |
| 20 | 18.6 | 16.6 | 19.0 |
| 27 | 15.3 | 13.7 | 15.6 |
| 32 | 13.9 | 12.2 | 14.4 |
| 38 | 12.9 | 11.1 | 13.5 |
| 45 | 12.2 | 10.3 | 12.9 |

The capacitor is 20 um a side (0.8 pF). On the extracted core the row reads 16.4 to 18.3 dB (make datasheet on commit f7d3bf9), and it stays a missed stretch row on the pending list. A feed-forward that scales with the threshold source's own current, rather than one fixed capacitor, is the next thing to try.

With the trimmed divider the source at vfb carries the fine string and the tap selector, and on the schematic divider without the feed-forward capacitor the noise read 487 uV at ff_hot. With the capacitor and the divider extracted it reads 463 uV at ff_hot and 359 uV at tt (make datasheet on commit fdc1b6c), and the supply rejection at 1 MHz 16.9 to 18.0 dB.
