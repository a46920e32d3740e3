# Start-up from a charged output overshot at ff_hot

With no external load at ff, 1.95 V, 105 C, raising en from the DC off state took vout to 1.868 V. Two things had to meet for that. While disabled, the pass devices leak with their gates at vin (mostly Mp2 at L = 0.15 um), and with nothing but the divider on the output this held vout at 1.16 V. On enable, the EA's folding sinks come up with ibias, about a microsecond before ncas, because ncas only follows through the pbias mirror. fb sits near ground until then. When ncas rises, XM6 charges fb and Cb from g1, g1 falls far below its operating level for a few hundred nanoseconds, and Mp1 dumps charge into an output that is already most of the way up.

From 0 V the same glitch is harmless, because the output lands below the soft-start ramp and the loop takes over. This is why the first startup bench, which only started from 0 V into 75 Ohm and 15 kOhm, never saw it.

## Fix

We mended both parts.

The output is discharged while disabled. A 4/0.5 um NMOS from vout to vss sits in the soft-start block, which already has an inverter for the vrefs switch, and is gated by en_b. The block has a vout port for it. With en high its gate is at vss, so it takes no bias current and leaks picoamps (37 pA at ff_hot, 1.5 V, from the soft-start block bench). The width follows from the leakage that it has to hold down. Into a discharged output the pass devices see the whole supply across them, so at ff_hot they leak about 75 uA, not the few microamps seen at 1.16 V. A 1/0.5 um switch left 0.16 V on vout there, and 4/0.5 um leaves 48 mV.

The EA holds g1 at vin until ncas is up. A copy of XMcn (XMrdn, gate on ncas) pulls the node notready down against a 0.42/3 um PMOS on pbias (XMrdp) that sources about a fifth of XMcn's current. notready therefore falls only near the top of ncas. A minimum inverter drives XMhold, a copy of XMoff from vin to g1, and XMrdr resets notready to vin while en is low. In steady state XMhold is off and the detector draws the XMrdp current, 0.16 uA. The first draft of the detector used a 0.42/1 um load, which cost 0.48 uA because narrow PMOS devices carry more than their width ratio.

Either part alone removes the overshoot at ff_hot (peak_v of 1.4989 V with the hold alone and 1.4999 V with the discharge alone, the other part removed from a copy). With the discharge in place the output starts near 0 V in every case of the bench, so no bench case needs the hold any more. Enable pulses low for 20 ns to 5 us showed no overshoot with or without the hold, because the EA's bias nodes do not collapse while vout is still charged.

## Figures

All runs are `signoff sim signoff/mustep.toml BENCH --corner C --samples 0 -j 1`, schematic with estimated wire loads. Before is commit 48f8ac7 (the bench cases, no fix), after is commit 1f848a3. The startup figures are the worst of the four cases.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| peak_v (V) | 1.5009 | 1.5009 | 1.5012 | 1.5012 | 1.8675 | 1.4989 |
| settle_us (us) | 8.39 | 8.39 | 10.27 | 10.27 | 6.82 | 6.97 |
| off_v (V) | 0.553 | 0.00006 | 0.666 | 0.0000002 | 1.157 | 0.048 |
| iq_ua (uA) | 27.24 | 27.40 | 27.47 | 27.67 | 27.30 | 27.44 |

At ff, 1.75 V, 105 C (the locked ff_hot deck with vdd changed, run in ngspice by hand) the peak was 1.689 V before and 1.499 V after.

The stability bench moves by less than a degree in every row figure. The detector's gate adds about 30 fF to ncas, and a plain 30 fF capacitor there gives the same change.

| Row figure (deg) | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| pm_0p1ma | 62.29 | 62.75 | 64.90 | 65.64 | 60.22 | 60.61 |
| pm_2ma | 57.98 | 57.68 | 61.24 | 60.98 | 52.79 | 52.60 |
| pm_20ma | 76.35 | 76.35 | 76.35 | 76.35 | 69.72 | 69.60 |
| pm_switch, least | 52.91 | 52.54 | 54.26 | 54.88 | 49.98 | 49.81 |
| pm_noload | 30.97 | 30.95 | 35.14 | 35.11 | 27.36 | 27.90 |

## Cost while disabled

Because the discharge holds vout low, the pass devices leak with the full supply across them. The supply current with en low rises from 6.8 uA to 77 uA at ff_hot. At tt it stays at 0.11 uA. No row judges the disabled current. A longer Mp2 would cut it, at the price of dropout.

## Bench

Every case of the startup bench now reads its figures inside its own window, from 5 ns after the enable edge for 39.9 us. A failed meas keeps the value that was set just before it, so a window that never enters the band or ends outside it prints settle_us = 39.9, and an output that is inside the band at the edge and never leaves it prints 0. A window cut short by the run prints peak_v = 9, because meas max over a window past the end of the run returns 0 without reporting a failure.
