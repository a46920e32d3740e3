# The enable level and a shared reference moved the output

Two pin-level faults showed up once the regulator was used as a user would wire it, with a 1.8 V logic enable and one reference for several lanes.

## Enable level

The PMOS switches that turn the pass devices off (XMoff on g1 and on g2) and the detector reset XMrdr took en directly on their gates, with their sources at vin. With vin at 1.95 V and a logic high of 1.62 V, each of them sees 0.33 V of gate drive, and at ff, 105 C that is enough to leak more than the few microamps that the EA can sink at g1. The output then sat 6.5% low at 1 mA, and 1.4% low with en at 1.75 V. The benches had always driven en from the same supply as vin, so none saw it.

We buffer en once, inside the EA, with two inverters supplied from vin (XMenp1, XMenn1, XMenp2, XMenn2), and every enable switch in the regulator takes the buffer's outputs enh and enb. The first inverter has a 0.42/1 um PMOS against a 1/0.15 um NMOS, so it switches near 0.65 V at tt, ss_cold and ff_hot (en_threshold_v of the enlevel bench), and a high of 1.2 V holds enb at vss. The pin table gives VIH as 1.2 V, the lowest level the bench drives, and VIL as 0.4 V, below the switching level at every corner.

| Corner, load | en at 1.2 V | 1.62 V | 1.75 V | vin |
|---|---|---|---|---|
| ff_hot, 1 mA, before | -150.5% | -6.46% | -1.40% | -0.22% |
| ff_hot, 20 mA, before | -212.6% | -7.87% | -1.74% | -0.30% |
| ff_hot, 1 mA, after | -0.218% | -0.218% | -0.218% | -0.218% |
| ff_hot, 20 mA, after | -0.303% | -0.303% | -0.303% | -0.303% |

Output error against 1.5 V, `signoff sim signoff/mustep.toml enlevel --corner ff_hot --samples 0 -j 1 --schematic`, before on commit d53f8d2 with the bench copied in, after on commit 2782365. With en at 1.2 V the old circuit's output collapsed below ground under the 20 mA current-source load.

The psr bench holds en at DC while vin carries the ripple, which is how a logic enable behaves. Before the buffer the off switches therefore saw the ripple between gate and source, and their leakage at ff_hot was what limited the 10 kHz rejection there (31.8 dB, extracted, make datasheet on commit 8084f62). With the buffer the gates follow vin and the figure reads 54.4 dB (psr bench at ff_hot, extracted, commit c82bff5).

## Shared reference

While disabled, XMdis grounded vrefs, so the vref pin saw the 200 kOhm soft-start string to ground and supplied 3 uA through the 10 kOhm that the benches put in series with it. On one reference shared by two lanes, switching one lane off moved the other by 4.74% (twin bench at tt, schematic, commit d53f8d2 with the bench copied in).

A switch in series with the string (XMref, an NMOS of 2/0.5 um gated by enh) now opens it from vref while en is low, and XMdis discharges only the 10 pF at vrefs. The switch passes 0.6 V with at least 1.15 V of gate drive, so its on-resistance is about 1% of the string and the soft-start time is unchanged. The other lane now moves by 0.0004% or less at tt, ss_cold and ff_hot (twin_shift_pct, commit 2782365, schematic, and commit 7fa5555 at ff_hot, extracted), and a disabled soft-start block draws about 1 nA from vref at tt (vref_off_na of its block bench).
