# ngspice traps met while writing the benches

- Tags such as 0p1ma and 2ma in a `foreach` list are read as numbers (0 and 0.002). They are quoted in the stability deck.
- A vector made with `let` belongs to the plot of the analysis that made it, so after the second AC run the voltage-injection ratio is read back through the first plot's name (`{$vplot}.tv_re`).
- The kit's pfet reports its drain current as positive when it conducts, so the Mp2 share is `@m...[id]` and not its negative. The first switchover search found no crossing because of the sign.
- `meas ... at=` on the last point of a DC sweep can fall outside the sweep by rounding. The dropout deck reads the last point by index.
- The noise run's per-device figures only appear with `print`, which would also hand every contribution to the sign-off parser, so the deck computes the divider's share by name and prints that alone.
- Once the core is simulated as its extraction, its inner nets are flat: the EA's tail is `xea_tail` inside `xcore`, and `v(xdut.xcore.xea.tail)` no longer exists. The dropout deck lost its tail figure, which voided every run at every corner. It now probes `v(xdut.xcore.xea_tail)`, so a `--schematic` run of that deck fails on the same probe. A label in the layout does not help, because signoff names the extracted nets after the schematic.
- ngspice writes its notes (gmin stepping, for one) to stderr, and with the two streams merged a note can land in the middle of an echoed line. The model's first ss_cold run stopped on `balance gate = 0.591437 Note: Starting dynamic gmin stepping`. The model's runner now keeps stdout and stderr apart, reads figures from stdout only, and scans both for errors.
- `foreach port a b` with `wrdata pass_y_$port.txt` reads the variable `port.txt`, which does not exist. The name must be closed with braces, `pass_y_{$port}.txt`.
- In the model's regulator deck the line runs first moved only `Vsup`, so at 1.75 V the enable pin stayed at 1.95 V, 0.2 V above vin. At ff_hot the transistors then read -7.25 mV/V of line regulation at 0.1 mA against -0.18 from the model. The deck now moves `Ven` with the supply, and the two agree (-0.15 and -0.18 mV/V, model bench at ff_hot with the decks of commit 473fe78).
- At ff_hot Mp2 leaks a few microamps with g2 at vin, which is more than a tenth of a load of some tens of microamps, so the model's first switchover search found Mp2's share above 10% at its lightest load and no crossing. The search now starts at 0.2 mA, where the stability bench's own load sweep starts.
- `make datasheet` and `make records` both depend on `layout`, which deletes the core's GDS before Magic writes it again. Started a few seconds apart in two shells, the second target's layout step removed the GDS under the first one's runs, and three of its runs at tt ended with "there is no file build/gds/mustep_core.gds". Make serialises targets only within one invocation, so these targets are run one after the other (or as one `make datasheet records`).
