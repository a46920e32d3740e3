# Model crossover where the loop gain is flat

At the crossing corner ff_hot_low_supply (ff devices, 105 C, 1.75 V) the model's unity-gain frequency at 20 mA read 23.5 MHz against 17.2 MHz on the transistors, 36.6% apart, over the 20% of the model rows (make records, and `signoff sim crossings/mustep_crossings.toml model --corner ff_hot_low_supply` on commit b8443fc, schematic core).

The model itself was not off. Its loop gain stays within 0.4 dB of the transistors' from 1 kHz to 100 MHz at that corner, and within 2 degrees of phase. The trouble is the shape of the loop. From 1.75 V at 20 mA both pass devices have about 0.25 V across them and sit in triode, Mp2's gm falls, and the Cm path that sets the 100 MHz crossover at the locked corners no longer carries the loop. The gain then lies between -0.6 and +1.2 dB from 10 to 30 MHz, so a 0.3 dB difference moves the unity crossing by a third.

| Frequency | Model | Transistors |
|---|---|---|
| 1 MHz | 11.60 dB, -61.7 deg | 11.58 dB, -62.5 deg |
| 10 MHz | 1.23 dB, -32.4 deg | 0.97 dB, -33.2 deg |
| 20 MHz | 0.17 dB, -27.5 deg | -0.17 dB, -27.4 deg |
| 30 MHz | -0.35 dB, -30.3 deg | -0.63 dB, -29.5 deg |
| 100 MHz | -3.99 dB, -54.8 deg | -4.07 dB, -54.2 deg |

The phase margins agree (152.1 degrees both). Nothing was changed. The miss stays in the records as it is, because the row's figure is the crossing and a flat loop gain near unity makes that figure fragile. The locked corners keep 1.95 V with ff and 105 C, where the crossover is clean and the model reads within 5%.
