# Step from no load

The step from no load to 20 mA with 1 us edges undershoots by 277 mV at ff_hot and 213 mV at tt on the extracted core (178 mV at ss_cold), against 200 mV. With no load the amplifier runs at its fixed 0.35 uA of reference, and the no-load margin needs it that low. The dynamic part arrives through its filter about 10 us after the step, so for the first microseconds Mp1 alone, driven by a buffer of 2.3 uA a branch, answers a step that Mp2 takes over only once Mp1 passes 0.85 mA. Before the dynamic bias the same step read 218 mV at ff_hot with 1 uA of fixed reference.

Each attempt ran the stability and loadstep benches at ff_hot on the schematic core of the working tree, with `signoff sim signoff/mustep.toml BENCH --corner ff_hot --samples 0 -j 1 --schematic`.

| Attempt | Change | Step from no load, ff_hot | What it cost |
|---|---|---|---|
| 1 | a 1.8 pF MIM from vsense into pbias, so a dip of the output raises the bias at once | 241 mV | no-load margin 41.6 deg, 20 mA margin 40.0 deg, bias-loop gain +1.8 at ff_hot, 1 MHz supply rejection 7.7 dB |
| 2 | Cb 1.2 pF | 223 mV | margin near the switchover 46.6 deg, set by the loop break |
| 3 | fixed reference 0.4 uA | 249 mV | no-load margin 43.5 deg |

A fixed reference of 0.3 uA read 267 mV. Cb is 1.1 pF, which keeps the switchover margin (47.3 deg on the schematic, 47.0 extracted) and gives 239 mV on the schematic. The boost from the output's slope (attempt 1) is the usual cure, but here it couples the output into the amplifier's bias at the loop's own frequencies. A boost that only acts on a large dip, a path around the filter that opens only when the replica's current jumps by some microamps, is the next thing to try. The row stays pending with its best figure.
