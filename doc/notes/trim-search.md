# Trim search: fresh operating points and the transient fallback

The trim bench finds each sample's code at 27 C, 1.8 V and 1 mA by measuring the output at all 32 codes, then sweeps the load at the corner with that code. The runs below were made on the working tree of commit 195cd62 with the core and the divider extracted, with `signoff sim signoff/mustep.toml trim` or with the bench's decks run by hand from those run folders.

## A DC sweep over the codes solved many points afresh

The first search swept the code in one DC run, with B-sources making each pin from `v(code)`. ngspice solved the second and third points of every sweep from scratch, even when nothing changed between them (a sweep of an unconnected source did the same, and so did one with a `d_pullup` in place of the `adc_bridge`). It also solved afresh most code changes where a pin falls, above all trim1. That made 10 fresh points a search at tt nominal. Gray-code and bit-permuted orders gave 10 to 18, and `itl2` up to 1000, KLU, `pivtol`, `gminfactor` and a run without `ngbehavior=hsa` left 9 or 10. Each fresh point costs 0.4 s at tt and more where gmin stepping fails, so a run took 8 to 21 s.

## The transient fallback finds a second operating point

At ff_hot and 27 C, fresh points at code 2 of samples 2 and 8 failed gmin and source stepping, and ngspice's transient fallback then put the output 0.68 mV and 0.59 mV below the line through codes 1 and 3. A sweep reaching code 2 from a neighbour, and later the transient walk below, put sample 8's point on that line, and source stepping with a guess of 1.5 V at the output did the same for sample 2. With the DC sweep, 1 of 30 ff_hot runs ended this way, and after we added a second sweep starting at code 16, 2 of 30 tt runs still did.

The bench therefore fails a run whenever ngspice falls back to its transient operating point, and the search no longer depends on fresh points. It walks the codes in one transient through real 0.5 us edges on the pins, from code 16 down to 0 and from 17 up to 31, and reads the output at the end of each dwell. Only the transient's starting point at code 16 and the first points of the load sweep are solved from scratch. A check fails the run if the output still moves by more than 33 uV (1% of a code step) over the last 30% of a dwell.

We chose the dwell and the tolerance on ff_hot sample 8 against a DC sweep over the codes from code 16, which had no fresh point at code 2. The dwell after the one jump of 17 codes was four times the others.

| Dwell | Edge | reltol | Solver | Time points | CPU time | Worst difference |
|---|---|---|---|---|---|---|
| 4 us | 1 us | 1e-4 | Sparse | 1158 | 11.0 s | 11.0 uV |
| 4 us | 1 us | 3e-5 | Sparse | 1689 | 15.7 s | 3.3 uV |
| 2 us | 1 us | 3e-5 | Sparse | 1704 | 12.2 s | 4.5 uV |
| 3 us | 0.5 us | 5e-5 | Sparse | 1487 | 9.3 s | 7.2 uV |
| 3 us | 0.5 us | 5e-5 | KLU | 1490 | 7.0 s | 6.7 uV |

The bench uses the last row. Other jobs shared the machine, so the times compare only roughly.

## Two operating points 16 uV apart

At ff_hot sample 2 and 27 C, a fresh point at code 0 settled at 1.4613009 V or at 1.4612854 V depending on the path (with or without the guess at the output, or with vntol at 1e-9), and at code 3 a DC sweep and a fresh point differed by 16 uV. The dynamic bias's vcas differed by 18 uV between the two. That is half a percent of a code step, so the trim figures do not depend on it, but it means the regulator's DC solution is not unique to better than that at this corner.

## Tolerances and temperature in one session

In the DC sweep over the codes, a point started from its neighbour stopped 4.5 uV from a fresh point at the default reltol (code 10, ss_cold sample 1 at 27 C). At 1e-5 and 1e-7 they agreed to 0.1 nV. The load sweep runs at 1e-5 for that reason.

`option temp` in the control block gave the same operating points as the header's `.temp`, to 12 digits at 27, -40 and 105 C (ss_cold sample 1). The search and the load sweep therefore run in one ngspice session, driven through its pipe mode, which keeps the mismatch draw. A B-source reading `temper` confirms the temperature in every table the bench reads.

## Run time

Runs of `signoff sim signoff/mustep.toml trim --corner X --samples 30 -j 2`, two at a time on the shared 8-core machine, took these times, from the bench writing its deck to ngspice closing its log.

| Corner | Median | Least | Most |
|---|---|---|---|
| tt | 10.1 s | 8.6 s | 12.6 s |
| ss_cold | 10.0 s | 7.9 s | 14.9 s |
| ff_hot | 9.3 s | 7.6 s | 14.1 s |

None of the 90 runs needed source stepping or the transient fallback.
