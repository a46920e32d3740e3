# Bias-loop gain across mismatch

The row on the dynamic bias's own loop asks for a DC gain of 0.5 or less from the replica's gate round to g1, with vsense held, at every load, corner and mismatch sample. The biasloop bench builds the regulator from its schematic blocks with the replica's gate on its own net, holds vsense through 1 TH and 1 kF, and reads v(g1)/v(gr) at 1 Hz. With no mismatch the design meets it at every corner. Across 30 mismatch samples it does not, and three attempts did not bring it there.

The loop gain is the amplifier's gain times the change of its input offset with its bias times the change of the bias with g1. The first factor is about 60 dB. The last is the replica's transconductance over the reference, about 7 per volt between 0.1 and 1 mA of Mp1. The middle factor is where mismatch enters. In weak inversion and without degeneration a current ratio error gives the same input offset at any bias, but the amplifier's mirrors carry 0.1 V of degeneration at a 1 uA reference and its PMOS mirror load runs in moderate inversion, so a random offset of 1 to 2 mV moves by a few tenths of a millivolt when the bias changes by a factor of e. A thousand times 0.4 mV times 7 per volt is a gain of about 3 for one sigma, of either sign.

| Attempt | Change | No mismatch, worst load | 30 samples | Cost |
|---|---|---|---|---|
| 1 | plain dynamic bias, replica clamp at 14 uA | -0.05 to -0.3 at tt, +1.77 at 1 mA at ff_hot | -7.3 to +7.5 at tt (12 samples, sigma 3.9 at 1 to 2 mA) | ff_hot and ss_cold loop breaks refused as positive feedback |
| 2 | a pull-up proportional to the reference into g1 (PMOS 0.42/6 on pbias) | +3.4 at 1 mA, tt | not run | output 0.67% low |
| 3 | a fixed pull-down of 20 to 27 nA from g1 (kept) | +0.37 at 2 mA, ff_hot; -0.5 to -9.5 at tt and ss_cold | -17.4 to +6.98 over the three corners | output 0.5% high with no load |

The runs of attempts 1 and 2 were `signoff sim` of the biasloop bench on the schematic blocks of the working tree; attempt 3's 30-sample figures come from `signoff run signoff/mustep.toml` on the commit that the README names. The fixed pull-down makes the amplifier hold a systematic offset whose output current grows with its bias, a negative term that scales exactly as the random one does. To outweigh three sigma it would need about 3 mV more of offset, which is 0.5% more output error on a row whose worst sample already reads 1.4%. Shrinking the random term instead means mirrors in weak inversion with no degeneration, which gives back the noise that the degeneration bought, or a smaller dynamic range of the bias, which gives back the margin near the switchover. The row stays pending with its best figure.

The mismatch run of the stability bench shows the cost (make mismatch on commit 34f4122, extracted core). In 3 of 30 samples at tt and 11 at ff_hot the loop break near the switchover reads 180 degrees at 10 Hz, the mark of an opened amplifier that is bistable, and the post-processor refuses those loads. The ring-downs of the same samples decay, at 41.5 degrees at least (tt, sample 19), so the closed loop is stable there, with less margin than the rows ask.

What it means in use: the closed loop has no hysteresis (the nolatch bench reads 0.01% or less between the way up and the way down), and every loop break reads negative feedback at every corner with no mismatch. A sample with a gain above 1 is an amplifier that is bistable while the outer loop is open, which matters where the outer loop loses its gain. The clamp holds the bias still in dropout, so the exposed cases are a start-up or a recovery that passes slowly through light load.
