# ngspice traps met while writing the benches

- Tags such as 0p1ma and 2ma in a `foreach` list are read as numbers (0 and 0.002). They are quoted in the stability deck.
- A vector made with `let` belongs to the plot of the analysis that made it, so after the second AC run the voltage-injection ratio is read back through the first plot's name (`{$vplot}.tv_re`).
- The kit's pfet reports its drain current as positive when it conducts, so the Mp2 share is `@m...[id]` and not its negative. The first switchover search found no crossing because of the sign.
- `meas ... at=` on the last point of a DC sweep can fall outside the sweep by rounding. The dropout deck reads the last point by index.
- The noise run's per-device figures only appear with `print`, which would also hand every contribution to the sign-off parser, so the deck computes the divider's share by name and prints that alone.
- Once the core is simulated as its extraction, its inner nets are flat: the EA's tail is `xea_tail` inside `xcore`, and `v(xdut.xcore.xea.tail)` no longer exists. The dropout deck lost its tail figure, which voided every run at every corner. It now probes `v(xdut.xcore.xea_tail)`, so a `--schematic` run of that deck fails on the same probe. A label in the layout does not help, because signoff names the extracted nets after the schematic.
