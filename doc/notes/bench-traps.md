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

## CI time: every DC sweep point solved from scratch

Under `ngbehavior=hsa`, which `.spiceinit` sets for every run, ngspice 45 runs a full operating-point search at every point of a DC sweep, from the devices' junction defaults rather than from the point before. From there plain Newton does not converge on the regulator even in 1000 iterations, so every point fell back to dynamic gmin stepping, about 490 iterations a point (steps of 1 pA failed the same way, and `itl2` changed nothing, because no point ever started from its neighbour). A DC sweep in a circuit with an event-driven instance takes ngspice's XSPICE path, which starts each point from the last one, so the loadsweep and stability decks now carry an `adc_bridge` that reads the supply source and drives nothing.

The bridge makes ngspice lower `trtol` from 7 to 1 for every transient, so the stability deck sets `xtrtol=7` to keep its ring-down as it was. That deck also runs its switchover sweep at `reltol=1e-5`, because a point started from its neighbour stops within reltol of it and at the default the crossing moved by 0.02%. It now takes each kick from the operating point that the first AC run keeps (`option keepopinfo`) rather than from an `op` of its own, which removes 12 of the 49 operating points, 0.13 s each at tt. Two copies of the regulator in one AC run would share one operating point (0.18 s at 2 mA against 0.23 s for the two runs of one copy), but the ring-down would then simulate both copies, so we left it.

We timed `signoff sim signoff/mustep.toml loadsweep --corner X --samples 2 -j 2` and `signoff sim signoff/mustep.toml stability --corner X --samples 0 -j 1`, one after the other on the 8-core machine that other jobs shared (load average 1.5 to 2.4 during the runs before, 0.8 to 1.0 after). Before is commit d53f8d2, and after is the same commit with the working tree's loadsweep and stability decks.

| Bench | Corner | Before | After |
|---|---|---|---|
| loadsweep | tt | 25.8 s | 3.3 s |
| loadsweep | ss_cold | 27.1 s | 2.6 s |
| loadsweep | ff_hot | 26.3 s | 2.7 s |
| stability | tt | 92.2 s | 49.8 s |
| stability | ss_cold | 91.3 s | 48.9 s |
| stability | ff_hot | 91.2 s | 47.8 s |

Run again at a load average near 1, the old decks took 68.7 s (stability, tt) and 19.0 s (loadsweep, tt). On the working tree at commit c82bff5 the old and new decks took 70.2 s and 49.0 s (stability, tt) and 23.7 s and 2.9 s (loadsweep, tt), and their figures agreed as closely as those below. A deck run twice gives the same digits, so we compared the figures directly. At all three corners every printed figure came out the same to five significant digits, except pm_ring_sw2_deg at ss_cold, which read 67.58 before and 67.59 after. The switchover current moved by 2 to 5 parts per million at ss_cold and ff_hot, so the loop files agree to 4e-8 at the fixed loads but only to 6e-5 at the switchover loads, and the ring-down files to 3e-8 V. The twelve ring-down transients are now nine tenths of the stability bench, 3.6 s each at tt for some 6,100 steps at the 1 ns maximum step. The dropout, loadstep, loadsteps and enlevel decks sweep the regulator the same way, so they carry the same bridge, with `xtrtol=7` where they run a transient and `reltol=1e-5` around a sweep that finds a crossing. On scratch copies of commit d53f8d2 at tt, dropout went from 26.0 to 2.6 s, loadsteps from 28.2 to 9.6 s and loadstep from 23.1 to 15.7 s with the same figures (two of loadstep's ripple figures moved at the 1e-7 mV level). With the working tree's decks on commit c82bff5, run side by side at tt, dropout took 3 s, enlevel 10 s, loadsteps 10 s, loadstep 16 s and stability 48 s.

The whole of CI went from 27 min 10 s (`.ci/run` on a clean clone of commit d53f8d2, 8 cores, as the review of the drawn core measured it) to 109 s (`.ci/run` on a clean clone of commit 785771e beside the checkout, 8 cores, an empty HOME and the Python packages already installed, exit 0 with both configurations at SIGNOFF PASS). The spec rows of signoff/mustep.toml, the loadsweep's 90 mismatch runs among them, took 80 s of that.

## Transient fallback in the enable-level bench

With the dynamic bias, the enable-level bench's first operating point at ss_cold and 20 mA, with en low and the 20 mA load source pulling the disabled output down, fails gmin and source stepping and is found by ngspice's transient fallback (signoff prints a note on it). That point is the disabled state before the enable edge, and every figure is read 30 to 40 us after the edge, once the wake-up detector and the holds have come up from it, so the rows do not rest on it. The deck was left as it is.

## Dynamic gmin failure in the model's regulator deck

With the divider extracted, one operating point of the model's regulator deck at ff_hot failed dynamic gmin stepping and converged by true gmin stepping (signoff run signoff/mustep.toml on commit fdc1b6c). The model runner treated any gmin failure as a failed simulation, so both model rows at ff_hot went unmeasured. A point that true gmin or source stepping solves is a converged solution, so the runner now fails on a true gmin failure, a source stepping failure or the transient fallback (commit 5dec03b). The trim bench fails on the last two. The model's figures at ff_hot came out with 0.39% and 6.0% of unity-gain error.

## Source stepping in the model's regulator deck

With the trim register's routed netlist inside the regulator, the seventh operating point of the model's regulator deck at ff_hot failed dynamic and true gmin stepping and converged by source stepping (signoff run signoff/mustep.toml on commit d220084), so both model rows at ff_hot went unmeasured again. The runner now fails only as the trim and cosim benches do, on a source stepping failure or the transient fallback, and the trim bench takes its failure pattern from the runner.
