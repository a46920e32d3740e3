# Output error after the trim

The trim rows of our own ask for 0.5% or less at tt over 0.1 to 20 mA, once each mismatch sample has been trimmed at 27 C, 1.8 V and 1 mA to the code whose output is nearest 1.5 V. The trim takes away any constant error, so what remains is half a code step at most (0.11%) and the shape of the output over load, measured from its value at 1 mA.

That shape is set by the amplifier, not the divider. With no mismatch the output falls by about 4 mV from 0.1 to 1 mA and by 1.5 mV more up to 20 mA (tt), because the dynamic bias grows about 2.2 times between 0.1 and 1 mA, and the offset that the fixed 20 to 27 nA pulled from g1 makes the amplifier hold shrinks as its bias grows. Mismatch adds its own offset change with the bias, as the note 'Bias-loop gain across mismatch' describes. In the worst samples the output falls by 7 mV from 0.1 to 1 mA, so a sample trimmed exactly at 1 mA still reads 0.46% high at 0.1 mA, and half a step on top takes it over 0.5%.

## Attempts

Each attempt ran the trim bench at tt over 30 mismatch samples, `signoff sim` with `--samples 30 --schematic` on the working tree of commit 195cd62 with the trim's changes uncommitted, and the biasloop bench with no mismatch. The schematic core draws other mismatch samples than the extracted one, so its worst figure differs from the extracted run's.

| Attempt | Change | Trimmed error, worst of 30 at tt (schematic) | Cost |
|---|---|---|---|
| 0 | none | 0.470% | |
| 1 | half the current pulled from g1 (XMinj at L = 16) | 0.392% | bias-loop gain +1.10 at ff_hot with no mismatch, so the opened amplifier is bistable |
| 2 | two thirds of it (L = 12) | 0.438% | bias-loop gain +0.85 at ff_hot with no mismatch, over the 0.5 of that row |
| 3 | fixed part of the amplifier's reference 0.40 uA rather than 0.35 (XRbn1 at 245 um) | 0.432% | about 2 degrees of the no-load margin at ff_hot, as recorded in the amplifier's comments, which takes it under 45 |

Every attempt that flattens the light-load end of the curve gives back what the dynamic bias was tuned for: the current from g1 holds the bias-loop gain under 0.5 at ff_hot, and the low fixed bias holds the no-load margin. The design keeps attempt 0. With the core and the divider extracted (make datasheet on commit fdc1b6c) the row reads 0.509% at tt in sample 16, so it stands on the pending list with that figure.
