<!-- Written by records/table.py from build/records (make records); edit the script, not this page. -->

# Model records

The model bench builds Mustep's loop, regulation, supply rejection and noise from block runs at one corner, and in the same run simulates the whole regulator on its transistors, so every figure comes in two versions. CI runs it at the locked corners. These records are too long for CI, so `make records` runs the bench at the crossing corners and over temperature, and records/table.py writes this page and its plots from those runs.

## Runs

| Record | Configuration | Core | Command |
|---|---|---|---|
| Crossing corners | crossings/mustep_crossings.toml | schematic | `signoff sim crossings/mustep_crossings.toml model --corner CORNER --samples 0 -j 1 --out build/records/crossings/CORNER` |
| Temperature at tt | signoff/mustep.toml | extracted | `signoff sim signoff/mustep.toml model --corner tt --samples 0 -j 1 --at temp=-40,0,27,70,105 --out build/records/temperature` |

Both ran on commit 9d3dafd. In each, the core's four blocks are also simulated alone, as schematics, for the model's block runs.

## Where the figures come from

The model's figures come from mustep/model.py, with parameters taken from the block decks in benches/model/ at the same corner and temperature. The transistors' figures come from benches/model/regulator.sp, which runs the whole regulator in the same bench run.

| Figure | Model | Transistors |
|---|---|---|
| Unity-gain frequency and phase margin | loop of the EA, output stage, divider and Cout from their small-signal admittances | loop gain by double injection between vout and vsense |
| Load regulation | output where the EA balances, at 20 mA less at 0.1 mA | operating point at 20 mA less at 0.1 mA |
| Line regulation | the same balance at 1.95 V less at 1.75 V, per volt | operating points at 1.95 V and 1.75 V |
| Switchover current | load at which Mp2 carries 10% of it, from the stage's DC sweep | not measured by this bench (the stability bench prints it as switch_ma) |
| Supply rejection | closed-loop gain from vin to vout at 20 mA | AC run at 20 mA |
| Output noise | EA, reference and divider noise through the loop at 20 mA, 10 kHz to 10 MHz | .noise at 20 mA, 10 kHz to 10 MHz |

## Crossing corners

`signoff sim crossings/mustep_crossings.toml model --corner CORNER --samples 0 -j 1 --out build/records/crossings/CORNER` ran for every corner below, on commit 9d3dafd. The crossing configuration serves the core as its schematic, without the wiring capacitance of its layout (the top level keeps its wire-load estimates), so these figures are not those of the extracted core. The tt column is there for comparison with the extracted core at 27 C below.

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal | nominal |
| ss_cold_nominal_rc | ss | 1.75 | -40 | nominal | nominal |
| ff_hot_low_supply | ff | 1.75 | 105 | nominal | nominal |
| ss_cold_low_rc | ss | 1.75 | -40 | low | low |
| ff_hot_high_rc | ff | 1.95 | 105 | high | high |
| ss_hot_high_supply | ss | 1.95 | 105 | nominal | nominal |

### Figures

| Figure | From | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| Unity-gain frequency at 0.1 mA (MHz) | model | 5.599 | 6.465 | 4.809 | 6.539 | 4.781 | 4.965 |
| Unity-gain frequency at 0.1 mA (MHz) | transistors | 5.41 | 6.205 | 4.665 | 6.278 | 4.627 | 4.819 |
| Phase margin at 0.1 mA (deg) | model | 62.81 | 65.9 | 61.02 | 66.47 | 60.09 | 61.02 |
| Phase margin at 0.1 mA (deg) | transistors | 62.74 | 65.88 | 61.05 | 66.1 | 60.46 | 61.14 |
| Unity-gain frequency at 20 mA (MHz) | model | 103.8 | 102.5 | 23.46 | 111.9 | 91.31 | 108.7 |
| Unity-gain frequency at 20 mA (MHz) | transistors | 100.7 | 97.01 | 17.18 | 105.7 | 90.51 | 107.8 |
| Phase margin at 20 mA (deg) | model | 110.7 | 115.4 | 152.1 | 116.5 | 104.7 | 100.1 |
| Phase margin at 20 mA (deg) | transistors | 112.1 | 118.1 | 152.1 | 119.3 | 104.8 | 100.4 |
| Load regulation, 0.1 to 20 mA (mV) | model | -0.4675 | -0.7225 | -3.51 | -0.72 | -2.23 | -0.3475 |
| Load regulation, 0.1 to 20 mA (mV) | transistors | -0.46 | -0.69 | -3.32 | -0.69 | -2.09 | -0.33 |
| Line regulation at 0.1 mA (mV/V) | model | -0.6875 | -1.125 | -0.1875 | -1.113 | -0.175 | -0.5375 |
| Line regulation at 0.1 mA (mV/V) | transistors | -0.7 | -1.1 | -0.2 | -1.1 | -0.15 | -0.5 |
| Line regulation at 20 mA (mV/V) | model | 0.425 | 0.2 | 6.25 | 0.2 | 6.25 | 0.55 |
| Line regulation at 20 mA (mV/V) | transistors | 0.45 | 0.2 | 6 | 0.2 | 6 | 0.55 |
| Switchover current (mA) | model | 0.4714 | 0.5199 | 0.4328 | 0.5182 | 0.4213 | 0.4746 |
| Supply rejection at 10 kHz (dB) | model | 54.61 | 49.45 | 37.71 | 49.52 | 31.46 | 52.77 |
| Supply rejection at 10 kHz (dB) | transistors | 53.81 | 48.68 | 38.25 | 48.76 | 31.91 | 53.28 |
| Supply rejection at 1 MHz (dB) | model | 14.73 | 11.73 | 5.366 | 11.62 | 17.46 | 19.38 |
| Supply rejection at 1 MHz (dB) | transistors | 13.75 | 10.73 | 5.222 | 10.65 | 16.67 | 18.31 |
| Output noise, 10 kHz to 10 MHz (uVrms) | model | 698.5 | 585.5 | 519 | 598.6 | 858.6 | 902.6 |
| Output noise, 10 kHz to 10 MHz (uVrms) | transistors | 686.2 | 577 | 530.3 | 592 | 840.2 | 890.7 |

### Spectra

Both plots are at 20 mA and the corner's supply. Solid lines are the model and dashed lines the transistors, one colour a corner.

![Supply rejection at the crossing corners](img/records_rejection.png)
![Output noise density at the crossing corners](img/records_noise.png)

## Temperature at tt

`signoff sim signoff/mustep.toml model --corner tt --samples 0 -j 1 --at temp=-40,0,27,70,105 --out build/records/temperature` ran once on commit 9d3dafd, with signoff sweeping the temperature at the tt corner (tt process, 1.8 V supply, nominal resistors and capacitors). This configuration simulates the extracted core (capacitance only) inside the regulator, and the rest of the regulator from its schematics.

| Figure | From | -40 C | 0 C | 27 C | 70 C | 105 C |
|---|---|---|---|---|---|---|
| Unity-gain frequency at 0.1 mA (MHz) | model | 5.425 | 4.922 | 4.641 | 4.277 | 4.041 |
| Unity-gain frequency at 0.1 mA (MHz) | transistors | 5.75 | 5.244 | 4.949 | 4.568 | 4.322 |
| Phase margin at 0.1 mA (deg) | model | 66.28 | 64.8 | 63.67 | 62.28 | 61.66 |
| Phase margin at 0.1 mA (deg) | transistors | 67.1 | 65.95 | 65.06 | 63.86 | 63.26 |
| Unity-gain frequency at 20 mA (MHz) | model | 125 | 112.2 | 103.7 | 90.32 | 79.29 |
| Unity-gain frequency at 20 mA (MHz) | transistors | 122.6 | 109.8 | 101.3 | 87.64 | 76.77 |
| Phase margin at 20 mA (deg) | model | 106.4 | 108.7 | 110.9 | 115.3 | 119.9 |
| Phase margin at 20 mA (deg) | transistors | 107.1 | 109.8 | 112.2 | 117.2 | 121.9 |
| Load regulation, 0.1 to 20 mA (mV) | model | -0.6675 | -0.52 | -0.4675 | -0.5225 | -0.8775 |
| Load regulation, 0.1 to 20 mA (mV) | transistors | -0.65 | -0.51 | -0.46 | -0.51 | -0.82 |
| Line regulation at 0.1 mA (mV/V) | model | -1.05 | -0.7875 | -0.6875 | -0.5625 | -0.4375 |
| Line regulation at 0.1 mA (mV/V) | transistors | -1.1 | -0.8 | -0.7 | -0.6 | -0.45 |
| Line regulation at 20 mA (mV/V) | model | 0.4375 | 0.4125 | 0.425 | 0.6625 | 1.512 |
| Line regulation at 20 mA (mV/V) | transistors | 0.45 | 0.4 | 0.45 | 0.7 | 1.6 |
| Switchover current (mA) | model | 0.4885 | 0.4772 | 0.4714 | 0.4633 | 0.4567 |
| Supply rejection at 10 kHz (dB) | model | 53.02 | 52.01 | 51.33 | 49.37 | 42.61 |
| Supply rejection at 10 kHz (dB) | transistors | 54.71 | 53.34 | 52.47 | 50.39 | 43.45 |
| Supply rejection at 1 MHz (dB) | model | 13.58 | 12.46 | 11.68 | 10.27 | 9.03 |
| Supply rejection at 1 MHz (dB) | transistors | 14.72 | 13.31 | 12.37 | 10.77 | 9.501 |
| Output noise, 10 kHz to 10 MHz (uVrms) | model | 649.9 | 664.7 | 672.7 | 684 | 690.3 |
| Output noise, 10 kHz to 10 MHz (uVrms) | transistors | 618.4 | 631.8 | 639.3 | 651.2 | 661 |

## Misses and failed runs

Each figure of these runs is held to the limit of the specification's row that it stands in for, although the rows themselves are judged by the row benches. The noise and psr_1mhz rows are stretch rows, unmet by the design today. A model_ugf miss means that the model's loop strays from the transistors' at that corner, and the run's regulator.log gives the operating points there.

| Row | Limit | Kind | From | Missed at | Worst |
|---|---|---|---|---|---|
| psr_1mhz | at least 20 dB | stretch | model | every crossing corner, every temperature | 5.366 dB at ff_hot_low_supply |
| psr_1mhz | at least 20 dB | stretch | transistors | every crossing corner, every temperature | 5.222 dB at ff_hot_low_supply |
| noise | at most 500 uV | stretch | model | every crossing corner, every temperature | 902.6 uV at ss_hot_high_supply |
| noise | at most 500 uV | stretch | transistors | every crossing corner, every temperature | 890.7 uV at ss_hot_high_supply |
| model_ugf_20ma | at most 20 % | binding | model against transistors | ff_hot_low_supply | 36.59 % at ff_hot_low_supply |
