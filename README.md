# Mustep

Mustep is a capacitor-less 1.5 V low-dropout regulator for SKY130. It runs from a 1.75 to 1.95 V rail, delivers 0 to 20 mA, and has only 100 pF of on-chip MIM capacitance at its output. It is meant for the analog lanes of an optical-link transceiver.

The pass device is split. A small device, Mp1, runs alone at light load, so the gate that the error amplifier drives stays small and the loop stays fast. A sense device Ms carries 1/50 of Mp1's current into a 1:2 NMOS mirror. Once twice that current passes a 36 uA threshold (about 0.85 mA of load), the enable stage pulls the gate of the large device Mp2 down, and Mp2 takes the rest of the load. The loop then has three stages instead of two. The stage in between is a current mirror: a small replica of Mp2 sits as a diode on g2, so Mp2 carries a fixed multiple of the sense current above the threshold and g2 never becomes a high-impedance node.

```
 vref ─► softstart ─vrefs─► ┌─────────────┐  g1   ┌─────────┐
                            │ folded-     ├──┬───►│ Mp1, Ms ├──isense──┐
 vsense ─► divider ─vfb───► │ cascode EA  │  │    └────┬────┘          ▼
    │                       │ Cb to vsense│◄─┼─ vcas ──┤       ┌───────────────┐ g2 ┌─────┐
 ibias ───────────────────► └─┬────────▲──┘  │         │       │ sense mirror, ├───►│ Mp2 ├─┐
                              │  pbias │     │         │       │ threshold, Cm │    └─────┘ │
                              │  ┌─────┴─────▼───┐     │       │ Mp2 replica   │            │
                              │  │ dynamic bias: │     │       └───────▲───────┘            │
                              │  │ Mp1 replica,  │     │               │                    │
                              │  │ clamp, filter │     │               │                    │
                              │  └───────────────┘     │               │                    │
                              └──────── ithr ──────────┼───────────────┘                    │
 en ──────────── every block                           └────────────── vout ◄───────────────┘
                                                                      Cout 100 pF to vss
```

The error amplifier is a folded cascode with a PMOS input pair, compensated through its output-side NMOS cascode (Cb, 1.1 pF, from vsense). Cm (5 pF) runs from g2 to vsense. Both compensation capacitors and the divider return to the `vsense` pin, so a loop break between `vout` and `vsense` outside the IP opens every loop.

The amplifier's bias follows the load, as in the reference paper (CMOS low-dropout voltage regulator with adaptive pass-transistor control, sections 2 and 3). Its reference is a PMOS diode that carries a fixed 0.35 uA from the ibias pin plus a dynamic part. The dynamic part comes from `mustep_dynbias`, a replica of one Mp1 finger with its gate on g1, cascoded on vcas as Ms is. Its current runs into an NMOS diode over a clamp, through a 1 MOhm and 10 pF filter, and a 25th of it is sunk from the reference, so the reference grows from 0.35 uA with no load to about 1.2 uA once Mp1 carries 1 mA, where the clamp holds it. The tail (twice the reference), the folding sinks (7.5 times, through an NMOS copy of the reference) and both cascode biases follow, so each cascode branch carries 2.3 uA with no load and about 7.5 uA near the switchover. The low fixed part gives the no-load loop its margin, and the buffer current grows as Mp1's transconductance does. The threshold current, the vcas diode and the wake-up detector's fixed side stay on the pin's own copy, so the switchover is set by the threshold alone.

Three details keep that bias loop in order. The filter holds the bias still over the loop's band, because a bias that moved with a load kick rang the loop near the switchover. The clamp sits below the full-load current at every corner, so at 20 mA and in dropout the bias no longer follows g1 or the supply. And a fixed 20 to 27 nA pulled from g1 makes the amplifier hold an offset that grows with its bias, which brings the DC gain round the bias loop (replica gate to g1, vsense held) to 0.37 or less at every corner. Across mismatch that gain still reaches about +7, and that row is pending (note 'Bias-loop gain across mismatch'). The notes 'Dynamic bias of the error amplifier' and 'Dynamic bias into the folding sinks latched the EA' give the history.

Every NMOS mirror of the bias has 0.1 V of source degeneration at a 1 uA reference, the ncas diode included, so the sinks' headroom holds as the bias grows, and a 1 pF capacitor filters ncas. Without them the folding sinks and the bias chain put 638 uVrms of noise on the output at tt (signoff run on commit 7a32c9c). A 0.8 pF capacitor holds the gate of the threshold source, so above a few hundred kHz that source pushes a current that follows vin into g2 and turns Mp2 down against its own drain conductance. With the threshold source at 72 fingers that feed-forward no longer brings the supply rejection at 1 MHz to 20 dB, and the stretch row is missed at every corner (note 'Stretch rows: output noise and supply rejection at 1 MHz').

The enable pin drives one buffer, two inverters supplied from vin inside the error amplifier, and every enable switch of the regulator takes the buffer's outputs (enh, enb) rather than the pin. A PMOS switch whose source sits at vin cannot take a 1.8 V logic high on its gate directly, because with vin at 1.95 V a high of 1.62 V leaves it partly on, and at ff, 105 C that leak pulled the output 6.5% low. The first inverter has a long, narrow PMOS, so it switches near 0.65 V. While en is low, a series switch opens the soft-start string from the vref pin and only the 10 pF at vrefs is discharged, so a disabled lane draws no current from a reference that it shares with other lanes. When a lane is enabled, its soft-start filter charges from the shared reference, which dips the reference and moves the running lanes' outputs for some microseconds.

The output is trimmed in production through the divider. Three matched units above and two below a window set the ratio 0.4, and a fine string of 40 equal segments hangs across the window. A tree of NMOS switches, one level for each bit of `trim[4:0]`, takes one of 32 taps on that string to the amplifier's gate, so no switch carries the divider's current. Code 16 gives exactly the untrimmed ratio, because tap 16 and the window's bottom both sit at 0.4 of their strings, and each code step moves the output by 0.21 to 0.23% over -3.4% to +3.4%. A higher code gives a higher output. The fine string and the switches raise the source resistance at vfb from 47 to 72 kOhm, so a 170 fF capacitor across the divider's upper leg gives back the phase that this cost near the switchover. The trim is applied as a production tester would apply it, at 27 C, 1.8 V and 1 mA, and the code then holds at every temperature and supply. The code is held in `mustep_trim`, a small serial register on the kit's standard cells (section Logic). Every row bench holds that register in reset, so the divider takes code 16 and the locked rows are judged untrimmed.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | 1.75 to 1.95 V |
| vss | supply | ground |
| en | input | enable, active high, 1.8 V logic, buffered from vin (VIH 1.2 V, VIL 0.4 V) |
| vref | input | 0.6 V reference, no load while en is low |
| ibias | input | 1 uA bias current, sourced into the pin |
| vout | output | 1.5 V, 0 to 20 mA |
| vsense | input | divider top and compensation return, tied to vout at the load |
| rst_n | input | trim register reset, active low, asynchronous; loads code 16 (untrimmed) |
| sclk | input | trim register shift clock, up to 10 MHz |
| sdi | input | trim code in, most significant bit first, taken on the rising edge of sclk |
| ld | input | a rising edge copies the shifted code to the divider |
| sdo | output | last bit of the shift register, changed on the falling edge of sclk, for the next register of a chain |

The five logic pins are 1.8 V logic from vin, like en, and the register runs from vin and vss.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the full table with minimum, typical and maximum figures, the model beside the transistors, and the plots. Every figure below comes from its run, `make datasheet` on commit d220084, which runs each bench with `signoff sim signoff/mustep.toml BENCH --corner CORNER --samples 0 -j 1` (loadsweep and trim with `--samples 30`) at tt (1.8 V, 27 C), ss_cold (1.75 V, -40 C, high R and C) and ff_hot (1.95 V, 105 C, low R and C). The model's run at ff_hot in it came after commit f7db52d had changed the model runner's failure test, and figures do not depend on that test. The core and the divider are simulated as their extracted layouts (capacitance only) inside the regulator. Mp2, the soft-start block and the output capacitor are not drawn yet, so they are simulated from their schematics, with estimated wire loads at the top level, and the trim register as the transistors of its routed netlist. The bias-loop bench needs the replica's gate on a net of its own, so it builds the regulator from the schematic blocks, the register included. Every row bench holds the register in reset, so the trim sits at code 16.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Output error, 0.1 to 20 mA, 30 mismatch samples | 2% | 1.37% | ff_hot, sample 19 |
| No-load quiescent current (ibias included) | 30 uA | 17.4 uA | tt |
| Undershoot, 0.1 to 20 mA in 1 us | 200 mV | 165 mV | ff_hot |
| Overshoot, 20 to 0.1 mA in 1 us | 200 mV | 76 mV | ff_hot |
| Phase margin at 0.1 mA | 45 deg | 58.7 deg | ss_cold |
| Phase margin at 2 mA | 45 deg | 58.3 deg | ff_hot |
| Phase margin at 20 mA | 45 deg | 64.1 deg | ff_hot |
| Phase margin at 0.7 to 2.5 times the switchover current and at 1 mA | 45 deg | 47.0 deg | ff_hot |
| Dropout at 20 mA | 200 mV | 179 mV | ss_cold |
| Supply rejection at 10 kHz, 20 mA | 30 dB | 35.2 dB | ss_cold, nominal part; some mismatch samples at ss_cold fall below 30 dB |
| Start-up settling within 2% | 20 us | 9.9 us | ss_cold |
| Start-up peak | 1.6 V | 1.509 V | tt |
| Settled error over the stepped load, tt | 1% | 0.53% | tt |
| Output ripple at the end of every dwell | 5 mV | 1.21 mV | tt |
| Model against transistors, unity-gain frequency at 0.1 mA | 20% | 0.67% | ss_cold |
| Model against transistors, unity-gain frequency at 20 mA | 20% | 6.0% | ff_hot |
| Supply rejection at 1 MHz, 20 mA (stretch) | 20 dB | 16.9 dB, missed | ss_cold |
| Output noise, 10 kHz to 10 MHz, 20 mA (stretch) | 500 uVrms | 463 uVrms | ff_hot |

Rows of our own judge the dynamic bias, the pins and the trim.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Phase margin with no load | 45 deg | 46.6 deg | ff_hot |
| Switchover current | 0.7 to 1.5 mA | 0.834 to 0.871 mA | ff_hot, ss_cold |
| Undershoot, 0 to 20 mA in 1 us | 200 mV | 276 mV, missed | ff_hot |
| Overshoot, 20 to 0 mA in 1 us | 200 mV | 114 mV | ff_hot |
| Bias-loop gain, vsense held, 0 to 20 mA, no mismatch | 0.5 | 0.37 | ff_hot, 2 mA |
| Output difference, load stepped up to 20 mA and back | 0.1% | 0.0095% | ss_cold |
| Settled shift of one regulator, 50 us after a second on the same reference switches (twin) | 0.1% | 0.0046% | ss_cold |
| Output with en high at 1.2, 1.62 or 1.75 V against en at vin (enlevel) | 0.1% | 0.0009% | ss_cold |
| Output error after the trim, 0.1 to 20 mA, 30 mismatch samples, tt | 0.5% | 0.509%, missed | tt, sample 16 |
| Output error after the trim, 0.1 to 20 mA, 30 mismatch samples, ss_cold and ff_hot | 1% | 0.644% | ss_cold, sample 16 |
| Largest output step between adjacent trim codes, 30 samples | 0.3% | 0.240% | tt, sample 8 |
| Least output step between adjacent trim codes, 30 samples | 0.05% | 0.201% | ss_cold, sample 5 |

The bias-loop row is judged over 30 mismatch samples at every corner, and there it reads up to +6.98 (tt, sample 20), so it stays on the pending list with the step from no load, each after three recorded attempts (notes 'Bias-loop gain across mismatch' and 'Step from no load'). The twin, enlevel and bias-loop mismatch figures come from the spec check of `signoff run signoff/mustep.toml` on commit d220084, in which the model bench stopped at ff_hot on an operating point that source stepping had found (runner mended in commit f7db52d, note on bench traps).

The trim takes each sample to within half a step (0.11%) of 1.5 V at 27 C, 1.8 V and 1 mA. Over load the output then moves as the dynamic bias does, falling by about 4 mV from 0.1 to 1 mA with no mismatch and by up to 7 mV in the worst samples, so one sample of 30 reads 0.509% at tt against the 0.5% of our own row. That row is on the pending list after three recorded attempts (note 'Output error after the trim'). Before the trim the same samples read up to 0.99% at the trim conditions. The model's residual, half a step plus the drift from 27 C, the line shift and the load regulation with no mismatch, is 0.36% at tt and 0.41% at ff_hot.

With no load the supply current is 17.4 uA at tt, ibias included, down from 27.4 uA with the fixed bias. The amplifier's tail carries 0.69 uA with no load, 1.84 uA at 1 mA and 2.23 uA at 20 mA (tt), and the folding sinks keep 43 mV or more above saturation with no load and 77 mV or more at 20 mA. Disabled, the regulator draws 1.1 uA at tt with en at 0 V or at VIL, most of it the ibias pin's own 1 uA. At ff, 105 C the pass devices leak into the discharged output and the figure reaches 78 uA.

Each phase-margin figure is the lowest of three readings: the margin of the loop gain at the vsense break, the margin of a second-order loop with the damping of the least-damped closed-loop pole, and the same with the damping seen in the ring-down after a small load kick (50 uA, or a tenth of Mp1's current at that load if that is less). The closed-loop poles come from a rational fit of the measured loop gain, and the stability bench counts the encirclements of -1 at every load as well. Near the switchover the loop gain at the break has two right-half-plane poles, because Cm closes a loop through the enable path on the vsense side of the break, and the Nyquist count shows the closed loop stable there (note 'Right-half-plane poles in the loop gain near the switchover'). A ring-down with no overshoot reads 76.4 degrees, the ceiling of that conversion. In the same run Mp1 carried 1.19 to 1.35 mA at 20 mA of load, and 1.62 mA at ff, 105 C with vin at 1.75 V (psr bench). The start-up bench also starts with no load from the off state and after 60 us low, and the output is 0.05 V or less 20 us after enable falls.

The crossing corners (slow and fast devices at the other end of the supply, temperature and RC ranges), a 30-sample mismatch run of the stability and start-up benches at tt, and one of the stability bench at ff_hot are recorded in the page Crossing corners and mismatch, under doc, from `make crossings` and `make mismatch` on commit 34f4122 (the same circuit as f7d3bf9), with the core extracted. Every binding row held at the crossing corners, and the no-load margin read 45.7 degrees or more. The stretch row on supply rejection at 1 MHz was missed at every corner there too. Over the mismatch samples the margins are thinner. In 3 samples at tt and 11 at ff_hot the bias-loop gain passes 1, the loop break near the switchover reads positive feedback at 10 Hz, and the stability bench cannot measure those loads, so the page lists both runs as failed. Their ring-downs decay, the least at 41.5 degrees (tt, sample 19). The other samples read 44.1 degrees or more near the switchover and 44.0 or more with no load (ff_hot), against 45.6 degrees before the dynamic bias. The pending list carries this with the bias-loop row. The model's records at the crossing corners and over temperature (doc/records.md, make records on commit 9590ce3) are from the circuit before the dynamic bias and were not run again. The crossing and mismatch page was made before the trim and was not run again. The drawn divider's block bench held at the five crossing corners (note 'Divider layout').

The open items are listed in `signoff/pending`, which CI prints.

## Layout

The core (error amplifier, dynamic bias, sense stage, Mp1 with Ms and the sense cascode) is one Magic layout, written by `layout/mustep_core.tcl` from the kit's device generators. It is 303.3 x 168.2 um (51,008 um², mustep_core.area_um2 of `signoff run signoff/mustep_core.toml -j 2` on commit f7d3bf9) and holds the transistor fingers, seven MIM capacitors (Cb, the four Cm units, the feed-forward capacitor on ithr and the ncas filter), four MOS capacitors of the dynamic bias's filter, twelve degeneration resistors and the four resistors of that filter.

![Mustep core layout](doc/img/mustep_core_layout.png)

The PMOS devices sit in two rows above a routing channel and the NMOS devices in two rows below it, with the MIM capacitors along the top and the resistors in rows along the bottom. Every terminal is strapped on its device (met1 for gates, met2 strips across the source and drain columns) and reaches its net's met2 track in the channel through one met3 vertical. The channel's tracks carry the port labels. Mp1's supply path (its source and drain strips, the met3 verticals, the via arrays and the vin and vout tracks) is drawn for 2.5 mA at 105 C, to the kit's current-density limits at 90 C divided by 4. The note 'Core layout' gives the rule, its source and each wire's current and density.

| Group | Arrangement |
|---|---|
| Mp1, Ms and the replica XMr | Ms and XMr sit side by side at the centre of the array, each in its own diffusion with a dummy on its inner side, between two halves of 25 Mp1 fingers, with a dummy tied to vin at each end |
| XMsc, XMrc | the two cascodes side by side |
| XM1, XM2 | four 10-finger units in the order ABBA, each in its own diffusion, in one n-well tied to tail, a dummy tied to tail at each end |
| XM3, XM4 | three abutted strips (XM3 with an end dummy, the four XM4 fingers, XM3 with the other end dummy), because their sources are now apart |
| XR3, XR4 | side by side in one guard ring, same orientation, a dummy body on each side |
| XRb and XRbn; XRpn, XRvn, XRcn and XRrdn | side by side in one guard ring each |
| XRf1 to XRf4 | one series chain in one guard ring, a dummy body on each side |
| XMb and XMbn, XMbp and XMbd | side by side |
| XMrn, XMdn | side by side, 25 fingers and one |
| XMrl, XMdl | side by side, 10 fingers and one |
| XM7, XM8 | one diffusion, fingers ABBAAB |
| XMn1, XMn2 | one diffusion, fingers BBAABB between two dummies |
| XMt, XMtd | one diffusion, the diode's finger beside the 72 source fingers |

`signoff/mustep_core.toml` checks the drawn core alone: DRC in Magic and KLayout, LVS, extraction, the planted layout fault, and one row (`core_vout`, the core's output at 0.1 mA with Mp2, a divider and 100 pF as its loads). `signoff/mustep.toml` simulates every row of the specification with the extracted core and divider (Magic, capacitance only) inside the regulator. The note 'Core layout' under doc/notes gives the drawing's history and the extracted figures of each stage.

The divider is a layout of its own, written by `layout/mustep_divider.tcl`. It is 218.9 x 53.5 um (11,686 um², mustep_divider.area_um2 of `signoff run signoff/mustep_divider.toml` on commit fdc1b6c).

![Mustep divider layout](doc/img/mustep_divider_layout.png)

The five units lie along the top in one guard ring between dummies, in the order XRu1 XRu5 XRu2 XRu4 XRu3, so the three upper and the two lower units share one centroid. The window sits in a ring of its own beside them, since code 16 does not depend on its value. The 40 segments of the fine string stand side by side in one ring between two dummies, and the tap selector's 31 switch pairs lie in five rows under their taps, with the five inverters at the row ends. The feed-forward capacitor sits at the left. `signoff/mustep_divider.toml` checks the drawn divider alone (DRC in Magic and KLayout, LVS, extraction, a planted layout fault that draws one level-0 switch pair mirrored, and one row, `divider_ratio`, its ratio at code 16 loaded by the EA's input pair). The note 'Divider layout' gives the floorplan, the current-density rule and the extracted figures.

## Model

`mustep/model.py` is a small-signal and DC model of the regulator, and the bench `model` checks it against the transistors at every corner. The bench runs the blocks on their own at the corner, each biased where the regulator puts it: the error amplifier with its dynamic bias, the output stage (Mp1, the sense stage, the Mp2 replica and Mp2), the divider, Cout and the soft-start filter. From those runs it takes every gm, conductance, capacitance, pole, offset sensitivity and noise density, and it reads the drawn core's wiring capacitance from the extracted netlist. The dynamic bias follows the load only below some tens of kHz, so the amplifier's block runs hold the filter's output and read the amplifier at the bias that each load sets. The loop is the nodal equations of those blocks, broken at vsense by the same double injection as the stability bench. The same run measures the regulator's own loop with the extracted core at 0.1, 2 and 20 mA, and prints the unity-gain frequencies of both (`ugf_error_0p1ma_pct` and `ugf_error_20ma_pct` are the specification's model rows), the DC error shares, load and line regulation, the switchover, supply rejection and the noise estimate from .noise. For the trim it prints the code step at code 16 from the divider's block run, and the residual that a trim at 27 C, 1.8 V and 1 mA leaves at the corner: half a step, the drift from 27 C, the line shift from 1.8 V and the load regulation over 0.1 to 20 mA (`trim_residual_model_pct`). The divider's mismatch share comes from its five units, with the fine string's segments as a small second term. A textbook form of the same loop, one transfer function in python-control, is printed beside it.

The datasheet, doc/datasheet.rst, puts the model and the transistors side by side. The records too long for CI (supply rejection and noise spectra at the crossing corners, and regulation over temperature) are on the page doc/records.md, from `make records`.

## Logic

The trim code is held in `mustep_trim` (rtl/mustep_trim.sv), two 5-bit registers on sky130_fd_sc_hd cells supplied from vin. The shift register takes sdi on every rising edge of sclk, most significant bit first, and a rising edge of ld copies it into the output register, which drives the divider's tap selector. A new code can therefore be shifted in while the regulator runs, and the output moves only at ld. rst_n low puts code 16 in both registers, so the regulator comes up untrimmed. sdo is the shift register's last bit, moved to the falling edge of sclk, so registers on one sclk can be chained sdo to sdi. A chain of two takes ten bits, the far register's code first.

| Register | Bits | Reset | Loaded |
|---|---|---|---|
| shift | 5 | 10000 | sdi, on every rising edge of sclk, most significant bit first |
| trim | 5 | 10000 | the shift register, on the rising edge of ld |

For example, code 21 (10101) is loaded by shifting 1, 0, 1, 0, 1 and then raising ld. The pin timing below is what the register is signed off to. The flow times it with 0.25 ns of clock uncertainty and a 5% derate, early and late, on cells and nets.

| Parameter | Limit |
|---|---|
| sclk period | 100 ns or more |
| sdi setup to the rising edge of sclk | 10 ns or more |
| sdi hold after the rising edge of sclk | 10 ns or more |
| rst_n release, before and after any edge of sclk or rising edge of ld | 10 ns or more |
| ld rising after the last rising edge of sclk | 50 ns or more |
| next rising edge of sclk after ld rises | 50 ns or more |
| sdo valid after the falling edge of sclk, 50 fF | 40 ns or less |
| trim valid after the rising edge of ld, 50 fF | 100 ns or less |

The register goes through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform sky130hd) by one script, `flow/run.sh`, with its settings in `flow/config.mk` and its constraints in `flow/mustep_trim.sdc`. The flow repairs at two Liberty corners: ss_100C_1v60, the kit's hottest slow library, which is 5 C cooler than the regulator's 105 C but 150 mV below its least supply of 1.75 V, and ff_n40C_1v95. `make logic` runs it into build/trim and writes the register's transistor netlist for the regulator's benches from the routed database, with the kit's cell netlists (OpenROAD's write_cdl). The GDS is not committed. The block is 30.36 x 35.36 um, with its VDD and VSS pins on the met5 stripes at its left and right edges.

`signoff/mustep_trim.toml` checks the register with three benches of `benches/logic.py`, which no analog corner bears on:

| Row | Limit | Figure |
|---|---|---|
| Failed checks of the self-checking testbench (Icarus, two registers chained, every code loaded once) | 0 | 0 (3,218 checks) |
| Output bits at x or z after reset, sclk and ld idle low and high, RTL and routed netlist (Icarus) | 0 | 0 and 0 |
| Output bits off the reset code after reset, RTL and routed netlist | 0 | 0 and 0 |
| Setup slack, slow and fast corner, 5% derate | 0 ns | 9.47 and 9.54 ns |
| Hold slack, slow and fast corner, 5% derate | 0 ns | 1.18 and 0.25 ns |
| Routing violations, antenna violations (nets and pins), unconstrained endpoints | 0 | 0 |

The testbench keeps a model of each register and checks every output after every edge, with codes and loads in random order from a fixed seed, stray bits, stray loads and resets at random points. The reset test runs the RTL and the routed netlist on the kit's Verilog models, where every flip-flop starts unknown. The flow bench routes the register afresh and times the routed block with its extracted parasitics in one OpenROAD session a corner. Both corners read the one SPEF that the flow extracts with the platform's nominal rules, so no corner has its own minimum or maximum RC. A planted fault, `tests/faults/trim_shift_reversed.patch`, shifts the code in least significant bit first, and the testbench catches it. Figures from `signoff run signoff/mustep_trim.toml` on commit d220084, SIGNOFF PASS in 61 s with two jobs.

Inside the regulator the register is simulated as the transistors of its routed netlist, supplied from vin. Every row bench holds rst_n low through 1 kOhm, so the divider takes code 16, and the quiescent and shutdown currents include the register's leakage. The bench `cosim` runs the regulator with the register's RTL in d_cosim (Icarus) at every corner and 1 mA. It releases the reset, shifts in codes 0, 31 and 16 at 10 MHz, and reads the settled output after each. The register's pins are driven through 1 kOhm with 1 ns edges, and its bridges carry the routed block's delays at the nearest Liberty corner. The output moves by -3.396 to -3.400% at code 0 and by +3.407 to +3.410% at code 31 over the three corners, within 0.0027% of what the divider's taps give (limit 0.05%, a quarter step), and comes back to its reset value within 0.0003% when code 16 is loaded again (rows trim_shift_error and code16_return, `make datasheet` on commit d220084). The taps' prediction takes each resistor's value from a run of one unit, the window and one fine segment at the corner, because the kit's head resistance weighs more in the short segments than in the units (note 'Predicted trim shifts need the resistors' heads'). Codes 0, 31 and 16 catch a reversed shift order and a wrong top bit, but not two of the lower four bits swapped.

The trim bench walks all 32 codes on the regulator without its register (`mustep_analog`), driving the divider's code inputs directly, so that one transient holds the whole walk. The cosim bench is the one that loads codes through the register.

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice, Magic, Netgen, KLayout, OpenROAD with Yosys and the stock OpenROAD flow under `$FLOW_HOME`, Icarus Verilog (iverilog and vvp), the SKY130 kit under `$PDK_ROOT` (sky130A), GNU make and Python 3 with the packages in `requirements.txt` (numpy, scipy, python-control, matplotlib and pytest). Only a last line of SIGNOFF PASS from `signoff run` means signed off; OPEN means that everything that failed is on the pending list.

```
make            # every row bench at tt, one at a time, with its figures
make test       # what CI runs: unit tests, signoff run on each configuration, the pending list
make datasheet  # every bench at the three corners, then the datasheet's table and plots
make records    # the model at the crossing corners and over temperature, then doc/records.md
```

`make layout` writes the GDS of the core and the divider to `build/gds/`, and `make logic` runs the stock flow on the trim register into `build/trim/` with the register's transistor netlist (`make test` does both first, and every target that runs the regulator does the second). `make logic-test` runs the register's testbench and reset test in Icarus. `make blocks` runs the block benches, `make crossings` and `make mismatch` write the page of crossing corners and mismatch, and `make cout` writes the output capacitor's netlist again from its generator. `$PYTHON_EXE layout/plot.py` draws the core's layout picture from its GDS, and `$PYTHON_EXE layout/plot.py build/gds/mustep_divider.gds doc/img/mustep_divider_layout.png` the divider's. `.ci/run` installs what is missing and then runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, and the top levels `mustep_core`, `mustep_analog` (the regulator without its register) and `mustep`; `mustep_cout.spice` is written by `gen_cout.py` |
| `rtl/`, `tb/`, `flow/` | the trim register in SystemVerilog, its testbench and reset test, and its stock-flow script, settings, constraints and the script that writes its transistor netlist |
| `benches/` | one ngspice deck per group of rows, `stability_post.py`, which reads the stability deck's loop and ring-down data, `trim.py`, the trim bench, `cosim.py`, the regulator with its register in d_cosim (decks in `benches/cosim/`), `logic.py`, the register's benches, and `model.py`, the model bench, with its block decks in `benches/model/` |
| `benches/blocks/` | block benches, each loaded by its next stage; the core's and the divider's configurations read one each (`core.sp`, `divider.sp`) |
| `layout/` | the Magic layout scripts of the core and the divider, the geometry helpers that both source (`geometry.tcl`), and the script that draws their pictures |
| `mustep/` | the model (`model.py`), the measurement code (loop gain by double injection, phase margin, ring-down damping, the trim search in `trim.py`) and the model bench's deck runner |
| `tests/` | unit tests of the model and the measurement code; `tests/cases/` holds inputs that the project wrote; `tests/faults/` the planted faults |
| `crossings/`, `records/` | the configuration of the crossing corners, and the scripts that write the crossing and records pages |
| `signoff/` | the sign-off configurations (the regulator's rows, the drawn core, the drawn divider and the trim register), the locked limits, and the pending list |
| `doc/` | the datasheet and the scripts that draw its table and plots, the pages of crossing corners and long records, the review table, and short notes on design failures met on the way |
