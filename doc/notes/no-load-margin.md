# No-load margin: three attempts, none kept

With no load Mp1 carries only the divider current less the pass devices' leakage (6.4 uA at ff_hot), so its transconductance is about 100 uS. The Cb loop splits the poles at g1 and vout, and the second pole sits near gm(Mp1)·Cb/(C(g1)·Cout) while the outer crossover sits near β·gm1/Cb. With Cb at 1 pF the ratio of the two is about 0.3, so the outer loop crosses at 0.85 MHz with two poles below it and the break reads 27.4 deg at ff_hot, 31.0 at tt and 35.1 at ss_cold. The ring-down after a kick of a tenth of Mp1's current reads 28.2 deg at ff_hot, so both readings agree.

The levers fight each other. Cb helps as its square, but the buffer pole gm(XM6)/Cb must stay above the crossover near the switchover, which runs at 10 to 16 MHz. A smaller gate at g1 helps, but Mp1 then needs more gate drive at full load. Less gm1 helps, but the 10 kHz supply rejection follows it. The no-load supply current leaves 2.8 uA for more buffer current.

Every attempt below ran the stability bench (and where named the psr bench) with `signoff sim signoff/mustep.toml BENCH --corner C --samples 0 -j 1` on a copy of commit ecda634 with the change applied.

| Attempt | Change | No load (break) | Least pm_switch | Other rows |
|---|---|---|---|---|
| 1 | Cb 1 to 2 pF (two 22 x 22 um units) | 50.6 deg ff_hot, 55.4 tt | 29.5 deg ff_hot, 29.1 tt | pm_0p1ma 44.0 deg ff_hot, 43.6 tt |
| 2a | Mp1 and Ms on 2 um fingers (Mp1 100 um, Ms 2 um), Cb 1 pF | 32.2 deg ff_hot | 47.2 deg ff_hot | psr_10khz 16.7 dB at ss_cold (48.1 dB before) |
| 2b | as 2a with Cb 1.5 pF (27 x 27 um) | 46.5 deg ff_hot | 34.5 deg ff_hot | |
| 3a | as 2b, and the folded branches made unequal: 11 uA in the output branch, 3.5 uA in the diode branch, mirror 2.875:1, tail 1 uA | 46.3 deg ff_hot, 59.2 tt | 46.0 deg ff_hot | psr_10khz 29.3 dB at tt; at ss_cold 12.0 dB and the ring-down grows at 0.1 mA and no load |
| 3b | as 3a with the mirror back at L = 6 um and XM6 at 30/0.5 um | 59.5 deg ss_cold | 49.9 deg ss_cold | psr_10khz 25.7 dB at ss_cold |
| 3c | as 3b with Mp1 back at 200 um | 34.1 deg ff_hot | 48.2 deg ff_hot | psr_10khz 26.7 dB at ss_cold |

Attempt 3 came closest on the margins, because the output branch carries the buffer current while the mirror's 2.875:1 gain keeps the effective input transconductance with half the tail current. It gives up the 10 kHz supply rejection at ss_cold, where the output branch's lower resistance and Mp1's gate drive at full load both cost gain, and Mp1 on narrow fingers costs the most.

None was kept. The design stays at Cb = 1 pF with equal branches, and the no-load margin stays on the pending list with its best figure of 27.4 deg at ff_hot. A dynamic bias of the buffer current that scales with the load is the fix that would reach it, and it is open work (see the note on the dynamic bias that latched).

The dynamic bias closed this case. With 0.35 uA of fixed reference and Cb at 1.1 pF the no-load margin reads 46.8 deg at ff_hot on the extracted core, and the bias that the switchover needs comes from the load itself (note 'Dynamic bias of the error amplifier').
