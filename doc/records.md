<!-- Written by records/table.py from build/records (make records); edit the script, not this page. -->

# Model records

The model bench builds Mustep's loop, regulation, supply rejection and noise from block runs at one corner, and in the same run simulates the whole regulator on its transistors, so every figure comes in two versions. CI runs it at the locked corners. These records are too long for CI, so `make records` runs the bench at the crossing corners and over temperature, and records/table.py writes this page and its plots from those runs.

## Runs

| Record | Configuration | Core | Command |
|---|---|---|---|
| Crossing corners | crossings/mustep_crossings.toml | schematic | `signoff sim crossings/mustep_crossings.toml model --corner CORNER --samples 0 -j 1 --schematic --out build/records/crossings/CORNER` |
| Temperature at tt | signoff/mustep.toml | extracted | `signoff sim signoff/mustep.toml model --corner tt --samples 0 -j 1 --at temp=-40,0,27,70,105 --out build/records/temperature` |

Both ran on commit 9590ce3. In each, the core's four blocks are also simulated alone, as schematics, for the model's block runs.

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

`signoff sim crossings/mustep_crossings.toml model --corner CORNER --samples 0 -j 1 --schematic --out build/records/crossings/CORNER` ran for every corner below, on commit 9590ce3. The crossing configuration serves the core as its schematic, without the wiring capacitance of its layout (the top level keeps its wire-load estimates), so these figures are not those of the extracted core. The tt column is there for comparison with the extracted core at 27 C below.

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
| Unity-gain frequency at 0.1 mA (MHz) | model | 5.632 | 6.477 | 4.849 | 6.562 | 4.829 | 5.01 |
| Unity-gain frequency at 0.1 mA (MHz) | transistors | 5.354 | 6.129 | 4.628 | 6.212 | 4.6 | 4.796 |
| Phase margin at 0.1 mA (deg) | model | 65.24 | 67.16 | 64.33 | 67.87 | 63.51 | 63.75 |
| Phase margin at 0.1 mA (deg) | transistors | 64.91 | 67.09 | 64.02 | 67.24 | 63.8 | 63.57 |
| Unity-gain frequency at 20 mA (MHz) | model | 103.8 | 102.6 | 26.35 | 112 | 91.29 | 108.7 |
| Unity-gain frequency at 20 mA (MHz) | transistors | 100.9 | 97.54 | 22.92 | 106.2 | 90.6 | 107.8 |
| Phase margin at 20 mA (deg) | model | 110.4 | 115.3 | 150.5 | 116.3 | 104.3 | 99.86 |
| Phase margin at 20 mA (deg) | transistors | 111.4 | 117.4 | 151.8 | 118.7 | 104.1 | 99.92 |
| Load regulation, 0.1 to 20 mA (mV) | model | -0.4975 | -0.6425 | -3.71 | -0.6 | -2.365 | -0.33 |
| Load regulation, 0.1 to 20 mA (mV) | transistors | -0.48 | -0.6 | -3.54 | -0.57 | -2.29 | -0.31 |
| Line regulation at 0.1 mA (mV/V) | model | -1.012 | -1.438 | -0.6375 | -1.25 | -0.7625 | -0.65 |
| Line regulation at 0.1 mA (mV/V) | transistors | -1.05 | -1.4 | -0.6 | -1.25 | -0.75 | -0.65 |
| Line regulation at 20 mA (mV/V) | model | 0.3625 | 0.0375 | 6.275 | 0.0875 | 6.338 | 0.475 |
| Line regulation at 20 mA (mV/V) | transistors | 0.35 | -0.1 | 5.8 | 0 | 5.8 | 0.45 |
| Switchover current (mA) | model | 0.4714 | 0.5199 | 0.4328 | 0.5182 | 0.4213 | 0.4746 |
| Supply rejection at 10 kHz (dB) | model | 54.5 | 49.62 | 31.7 | 49.78 | 55.16 | 64.03 |
| Supply rejection at 10 kHz (dB) | transistors | 54.2 | 49.74 | 32.44 | 49.77 | 55.19 | 63.59 |
| Supply rejection at 1 MHz (dB) | model | 34.66 | 25.36 | 10.68 | 21.97 | 21.64 | 19.24 |
| Supply rejection at 1 MHz (dB) | transistors | 40.76 | 26.07 | 10.7 | 22.7 | 21.73 | 19.51 |
| Output noise, 10 kHz to 10 MHz (uVrms) | model | 364 | 309.1 | 311.2 | 331.4 | 409.1 | 442.4 |
| Output noise, 10 kHz to 10 MHz (uVrms) | transistors | 377 | 319.9 | 329.9 | 342.8 | 424.8 | 459.8 |

### Spectra

Both plots are at 20 mA and the corner's supply. Solid lines are the model and dashed lines the transistors, one colour a corner.

![Supply rejection at the crossing corners](img/records_rejection.png)
![Output noise density at the crossing corners](img/records_noise.png)

## Temperature at tt

`signoff sim signoff/mustep.toml model --corner tt --samples 0 -j 1 --at temp=-40,0,27,70,105 --out build/records/temperature` ran once on commit 9590ce3, with signoff sweeping the temperature at the tt corner (tt process, 1.8 V supply, nominal resistors and capacitors). This configuration simulates the extracted core (capacitance only) inside the regulator, and the rest of the regulator from its schematics.

| Figure | From | -40 C | 0 C | 27 C | 70 C | 105 C |
|---|---|---|---|---|---|---|
| Unity-gain frequency at 0.1 mA (MHz) | model | 5.287 | 4.804 | 4.53 | 4.179 | 3.95 |
| Unity-gain frequency at 0.1 mA (MHz) | transistors | 5.36 | 4.905 | 4.638 | 4.29 | 4.064 |
| Phase margin at 0.1 mA (deg) | model | 68.1 | 66.9 | 65.97 | 64.79 | 64.38 |
| Phase margin at 0.1 mA (deg) | transistors | 66.67 | 65.72 | 64.88 | 63.88 | 63.49 |
| Unity-gain frequency at 20 mA (MHz) | model | 124.7 | 112 | 103.5 | 90.13 | 79.11 |
| Unity-gain frequency at 20 mA (MHz) | transistors | 122.3 | 109.6 | 101.1 | 87.52 | 76.72 |
| Phase margin at 20 mA (deg) | model | 106.3 | 108.7 | 110.8 | 115.2 | 119.7 |
| Phase margin at 20 mA (deg) | transistors | 106.9 | 109.6 | 112 | 116.8 | 121.5 |
| Load regulation, 0.1 to 20 mA (mV) | model | -0.7125 | -0.55 | -0.4975 | -0.5475 | -0.91 |
| Load regulation, 0.1 to 20 mA (mV) | transistors | -0.69 | -0.53 | -0.48 | -0.53 | -0.88 |
| Line regulation at 0.1 mA (mV/V) | model | -1.675 | -1.212 | -1.012 | -0.8375 | -0.7125 |
| Line regulation at 0.1 mA (mV/V) | transistors | -1.7 | -1.2 | -1.05 | -0.85 | -0.7 |
| Line regulation at 20 mA (mV/V) | model | 0.3625 | 0.3375 | 0.3625 | 0.6125 | 1.5 |
| Line regulation at 20 mA (mV/V) | transistors | 0.3 | 0.3 | 0.35 | 0.65 | 1.45 |
| Switchover current (mA) | model | 0.4885 | 0.4772 | 0.4714 | 0.4633 | 0.4567 |
| Supply rejection at 10 kHz (dB) | model | 52.73 | 51.65 | 50.87 | 49.22 | 47.04 |
| Supply rejection at 10 kHz (dB) | transistors | 54.77 | 53.35 | 52.36 | 50.41 | 47.99 |
| Supply rejection at 1 MHz (dB) | model | 27.4 | 30.3 | 29.28 | 24.23 | 20.54 |
| Supply rejection at 1 MHz (dB) | transistors | 29.27 | 36.5 | 34.39 | 25.73 | 21.54 |
| Output noise, 10 kHz to 10 MHz (uVrms) | model | 334.3 | 349.5 | 358 | 371.7 | 382.3 |
| Output noise, 10 kHz to 10 MHz (uVrms) | transistors | 340.9 | 356.2 | 364.8 | 378.9 | 390.5 |

## Misses and failed runs

Each figure of these runs is held to the limit of the specification's row that it stands in for, although the rows themselves are judged by the row benches. The noise and psr_1mhz rows are stretch rows, which gate nothing, and the row benches judge them at the locked corners only. A model_ugf miss means that the model's and the transistors' unity crossings lie apart at that corner. Where the loop gain runs close to unity over a wide band, a fraction of a dB moves the crossing far, so the loop curves (model_loop_TAG.txt and regulator_loop_LOAD.txt in the run folder) and the run's regulator.log, which gives the operating points, are the place to look. The note 'Model crossover where the loop gain is flat' reads one such case.

| Row | Limit | Kind | From | Missed at | Worst |
|---|---|---|---|---|---|
| psr_1mhz | at least 20 dB | stretch | model | ff_hot_low_supply, ss_hot_high_supply | 10.68 dB at ff_hot_low_supply |
| psr_1mhz | at least 20 dB | stretch | transistors | ff_hot_low_supply, ss_hot_high_supply | 10.7 dB at ff_hot_low_supply |
