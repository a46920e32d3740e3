======================================
Mustep: 1.5 V capacitor-less LDO, 20 mA
======================================

Mustep is a low-dropout regulator for SKY130 that turns a 1.75 to 1.95 V rail into 1.5 V at up to 20 mA.
Its only output capacitor is 100 pF of on-chip MIM capacitance, so it needs no pin for an external one.

How it works
============

The pass device is split in two. At light load a small PMOS, Mp1 (200 um), carries the whole current, so
the gate g1 that the error amplifier drives is small and the two-stage loop stays fast and stable. A sense
device Ms, one finger of Mp1, carries 1/50 of Mp1's current into a 1:2 NMOS mirror. While twice that current
is below a 36 uA threshold, the threshold source holds g2 at vin and the large device Mp2 (1000 um) is off.
Above the threshold, at about 0.85 mA of load, the mirror pulls g2 down and Mp2 takes over most of the load.
A small replica of Mp2, wired as a diode on g2, turns the enable stage into a current mirror, so Mp2
carries a fixed multiple of the sense current above the threshold and g2 stays a low-impedance node. At
20 mA, Mp1 carries 1.2 to 1.6 mA over the supply range and Mp2 the rest (mp1_20ma_ma of the stability
bench and mp1_20ma_1p75v_ma of the psr bench in the table below), and the core's supply tracks are drawn for
2.5 mA at 105 C.

The error amplifier is a folded cascode with a PMOS input pair. Its compensation capacitor Cb (1.1 pF) runs
from vsense into the output-side NMOS cascode, which acts as the current buffer of cascode (Ahuja)
compensation. With Mp2 on, the loop has a third stage, and the nested Miller capacitor Cm (5 pF) from g2 to
vsense sets the crossover, near 100 MHz at 20 mA. Both capacitors and the divider return to the vsense pin,
so a break between vout and vsense opens every loop. The reference enters through a 200 kOhm and 10 pF
soft-start filter. While en is low a switch opens that filter from vref, so a disabled regulator draws no
current from a reference that other lanes share, and the output is discharged. When a lane is enabled, its
soft-start filter charges from the shared reference, which dips the reference and moves the running lanes'
outputs for some microseconds. The en pin drives one buffer of two inverters from vin, and every enable
switch takes the buffer's outputs, so a logic high below vin leaves no switch partly on.

The amplifier's bias follows the load. Its reference carries a fixed 0.35 uA from the ibias pin, which
gives the loop its margin with no load, plus a dynamic part from a replica of one Mp1 finger whose gate is on
g1. A 25th of the replica's current, clamped where Mp1 carries about 1 mA and filtered at about 16 kHz,
joins the reference, so the tail and both cascode branches grow about three times from no load to the
switchover, and the buffer of Cb stays fast as Mp1's transconductance grows. The clamp fixes the bias at
full load and in dropout, the filter holds it still over the loop's band, and a small fixed current pulled
from g1 keeps the gain round that bias loop below 0.4 at every corner. The threshold and the cascode bias of
Ms stay on a fixed copy of the pin current, so the switchover does not move with the bias.

Two details keep the output quiet. Every NMOS mirror of the bias has 0.1 V of source degeneration at a 1 uA
reference, the ncas diode included, which halves the noise power of the folding sinks, and a 1 pF
capacitor filters ncas, which otherwise carries the whole bias chain's noise through Cb into g1. A 0.8 pF
capacitor holds the gate of the threshold source, so above a few hundred kHz that source pushes a current
that follows vin into g2, and Mp2 turns down against its own drain conductance. With the threshold source
at 72 fingers this feed-forward no longer brings the supply rejection at 1 MHz to 20 dB, and that stretch
row is missed at every corner of this datasheet.

The output is trimmed through the feedback divider. Three matched units above and two below a window set
the ratio 0.4, and a fine string of 40 equal segments across the window carries the taps. A tree of NMOS
switches, one level for each trim bit, takes one of 32 taps to the amplifier's gate, so no switch carries
the divider's current, and a 170 fF capacitor across the upper leg keeps the loop's phase near the
switchover. Code 16 is the untrimmed ratio, because tap 16 and the window's bottom both sit at 0.4 of their
strings.

.. code-block:: text

    vref --> soft-start --vrefs--> +-------------+  g1   +---------+
                                   | folded-     |--+--->| Mp1, Ms |--isense--+
    vsense --> divider --vfb-----> | cascode EA  |  |    +----+----+          v
                                   | Cb to vsense|<-+-vcas----+     +---------------+ g2 +-----+
    ibias ------------------------>+-+-------^---+  |         |     | sense mirror, |--->| Mp2 |--+
                                     | pbias ^      |         |     | threshold, Cm |    +-----+  |
                                     |   +---+------v----+    |     | Mp2 replica   |             |
                                     |   | dynamic bias: |    |     +-------^-------+             |
                                     |   | Mp1 replica,  |    |             |                     |
                                     |   | clamp, filter |    |             |                     |
                                     |   +---------------+    |             |                     |
                                     +-------- ithr ----------+-------------+                     |
    en ------------ every block                               +----------- vout <-----------------+
                                                                      Cout 100 pF to vss

Pins
====

======  =========  =========================================================
Pin     Direction  Description
======  =========  =========================================================
vin     supply     1.75 to 1.95 V
vss     supply     ground
en      input      enable, active high, 1.8 V logic, VIH 1.2 V, VIL 0.4 V
vref    input      0.6 V reference, no load while en is low
ibias   input      1 uA bias current, sourced into the pin
vout    output     1.5 V, 0 to 20 mA
vsense  input      divider top and compensation return, tied to vout at the load
rst_n   input      trim register reset, active low, loads code 16 (untrimmed)
sclk    input      trim register shift clock, up to 10 MHz
sdi     input      trim code, most significant bit first, on the rising edge of sclk
ld      input      a rising edge copies the shifted code to the divider
sdo     output     last bit of the shift register, on the falling edge of sclk, for a chain
======  =========  =========================================================

Operating conditions
====================

====================  ================  =====================================================
Parameter             Range             Note
====================  ================  =====================================================
Supply vin            1.75 to 1.95 V
Temperature           -40 to 105 C
Load                  0 to 20 mA        load steps of 1 us edges
Reference vref        0.6 V             fed through 10 kOhm in every bench
Bias ibias            1 uA              from a source with 100 MOhm of output resistance
Output capacitor      100 pF            on chip, part of the IP
====================  ================  =====================================================

Electrical characteristics
==========================

Every figure below comes from one ``make datasheet`` run, named under the table, at three corners: tt
(1.8 V, 27 C), ss_cold (ss devices, 1.75 V, -40 C, high R and C) and ff_hot (ff devices, 1.95 V, 105 C,
low R and C). Min and max are taken over those corners, and typ is the tt figure. Each figure says what it
comes from. "Extracted" means the regulator with its drawn core and divider extracted (capacitance only),
while Mp2, the soft-start block and Cout are simulated from their schematics with estimated wire loads,
and the trim register as the transistors of its routed netlist. Every bench holds that register in reset,
so the trim sits at code 16 and these figures are untrimmed unless a row says otherwise. The cosim rows
run the register's RTL in d_cosim instead. Supply rejection is the nominal part's. Across mismatch at
ss_cold, some samples fall below 30 dB at 10 kHz and 20 mA.
"Model" means the Python model in mustep/model.py, built from block runs at the same corner.

.. include:: datasheet_figures.rst

Production trim
===============

A production tester trims each part once, at 27 C, 1.8 V and 1 mA of load. It reads the output at every
code and keeps the code whose output is nearest 1.5 V, and the code then holds at every temperature and
supply. A higher code gives a higher output, by 0.21 to 0.23% a step. The code is loaded through the
serial interface below, and the trim register resets to code 16.

The table gives the output at some codes, nominal at tt (``signoff sim signoff/mustep.toml trim --corner
tt --samples 0`` on commit fdc1b6c, extracted core and divider). The nominal part reads 1.5034 V at code
16 and is trimmed to code 15.

====  ==========  ====================
Code  Output (V)  Change from code 16
====  ==========  ====================
0     1.4523      -3.40%
4     1.4647      -2.57%
8     1.4774      -1.73%
12    1.4903      -0.87%
15    1.5001      -0.22%
16    1.5034      0
17    1.5067      +0.22%
20    1.5167      +0.89%
24    1.5303      +1.79%
28    1.5441      +2.71%
31    1.5546      +3.41%
====  ==========  ====================

The trim bench trims every mismatch sample in this way and then reads the output over load at the
corner's own temperature and supply. Its figures (trimmed error, the largest and least step, and the
error at code 16 under the trim conditions) are in the table above, beside the model's residual, which
adds half a step, the drift from 27 C, the line shift from 1.8 V and the load regulation.
Over 30 mismatch samples the trim leaves 0.49 to 0.64% over load at the three corners, and one sample
at tt reads 0.509%, just over the 0.5% of our own row. The trim itself lands within 0.11% at 1 mA, and the
rest is the output's fall from 0.1 to 1 mA as the amplifier's bias grows, up to 7 mV in the worst samples.

Serial interface
================

The trim register, ``mustep_trim``, is standard-cell logic supplied from vin, and its five pins are
1.8 V logic from vin. A 5-bit shift register takes sdi on every rising edge of sclk, most significant bit
first, and a rising edge of ld copies it into the register that drives the divider, so the output changes
only at ld. rst_n low puts code 16 in both registers. sdo carries the shift register's last bit, changed on
the falling edge of sclk, so registers on one sclk can be chained sdo to sdi, the far register's code
shifted first. To load code 21 (10101), shift 1, 0, 1, 0, 1 and raise ld.

==============================================================  ==============
Parameter                                                       Limit
==============================================================  ==============
sclk period                                                     100 ns or more
sdi setup and hold, to the rising edge of sclk                  10 ns or more
rst_n release, before and after any sclk edge and rising ld     10 ns or more
ld rising after the last rising edge of sclk                    50 ns or more
next rising edge of sclk after ld rises                         50 ns or more
sdo valid after the falling edge of sclk, 50 fF                 40 ns or less
trim code at the divider after the rising edge of ld, 50 fF     100 ns or less
==============================================================  ==============

The routed register meets this timing with 9.47 ns of setup slack and 0.25 ns of hold slack at
the worst of the ss_100C_1v60 and ff_n40C_1v95 libraries, with a 5% derate (``signoff run
signoff/mustep_trim.toml`` on commit d220084). The kit's slow libraries stop at 100 C, 5 C short of
the regulator's range, and the one used is 150 mV below its least supply. After ld the output settles
within a few microseconds, and the table above gives the shifts that the cosim bench reads through the
register at every corner.

Model and transistors
=====================

The model (mustep/model.py, bench ``model``) takes every parameter from block runs at the corner: the
error amplifier with its dynamic bias, the output stage (Mp1, the sense stage, the Mp2 replica and Mp2), the divider, Cout and the
soft-start filter, each biased where the regulator puts it. It reads the drawn core's wiring capacitance
from the extracted netlist. The dynamic bias follows the load only below some tens of kHz, so the
amplifier's block runs hold the bias filter's output and read the amplifier at the bias that each load sets.
The loop is the nodal equations of those blocks at g1, g2, vfb, vout and vsense,
broken at vsense by the same double injection as the stability bench. A second, textbook form collapses the
blocks to one gm and one capacitance a node and gives the loop as one transfer function, which is the
three-stage loop of the reference paper (CMOS low-dropout voltage regulator with adaptive pass-transistor
control, section 3) with Mp1 kept in parallel and Cm in place of its Miller capacitor. With Mp2's path at
zero it is the paper's two-stage loop with Cb and its current buffer.

The DC part finds the Mp1 gate for each load from the output stage's own curve, the error amplifier's
balance at that gate, and so the output through the divider. The random error is the error amplifier's
offset (each device's threshold mismatch from the kit's matching constant, scaled by its gm over the input
pair's) and the divider's ratio mismatch, as separate 3-sigma shares. The noise is the error amplifier's,
the reference filter's and the divider's .noise densities, carried to the output by the closed loop, so it
is an estimate from .noise in the same way as the noise bench.

The figures of both, side by side, are in the table above (rows marked model and their transistor
counterparts). In the run named there, the model's unity-gain frequency is within 1.7% of the transistors' at
0.1 mA and within 6.0% at 20 mA, where the crossover sits near 100 MHz on the Cm and Mp2 path. The model
compares with the loop break, so its phase margins stand beside the transistors' loop-break margins. The
phase-margin rows themselves take the lowest of the loop break, the least-damped closed-loop pole and the
ring-down after a small load kick, which is why they read lower at 2 and 20 mA.

Some rows are our own, for the dynamic bias, the pins and the trim: the phase margin with no load (46.6 degrees at
least), the switchover current (0.83 to 0.87 mA), the step from no load and back, the gain round the bias
loop, and the output with the load stepped up and down again. The step from no load to 20 mA undershoots by
up to 276 mV at ff_hot, because with no load the amplifier runs at its fixed bias and the dynamic part
arrives through its filter some microseconds later. The bias-loop gain is 0.37 or less with no mismatch
but reaches about +7 across 30 mismatch samples. Both stay open, with three recorded attempts each.

The model is also what the long records use: supply rejection and noise spectra at the crossing corners,
and regulation over temperature, are on the page Long records from the model. That page was made on the
circuit before the dynamic bias and was not run again.

Curves
======

Each plot names its run in its footer. doc/img/plots.txt lists the runs, and doc/plots.py draws them.

.. figure:: img/mustep_loadstep.png

   Load step from 0.1 to 20 mA and back, 1 us edges, at the three corners (extracted).

.. figure:: img/mustep_loopgain.png

   Loop gain at the vsense break at 0.1, 2 and 20 mA and at the switchover load (extracted).

.. figure:: img/mustep_model_loop.png

   Loop gain at tt, the extracted regulator against the model (bench model).

.. figure:: img/mustep_psr.png

   Supply rejection at 20 mA (extracted).

.. figure:: img/mustep_noise.png

   Output noise density at 20 mA, from .noise (extracted).

.. figure:: img/mustep_startup.png

   Start-up from enable with no load (extracted).

.. figure:: img/mustep_core_layout.png

   The drawn core: error amplifier, dynamic bias, sense stage, and Mp1 with Ms (layout/plot.py).

.. figure:: img/mustep_divider_layout.png

   The drawn divider: units, window and fine string, the tap selector and the feed-forward capacitor
   (layout/plot.py).

Open items
==========

Every binding row of the specification is met at the three corners, and so is the noise stretch row. The
stretch row on supply rejection at 1 MHz is missed at every corner (16.9 to 18.0 dB), because the
threshold source grew to 72 fingers and its feed-forward onto g2 no longer cancels the supply's path at
1 MHz. Three rows of our own are open after three recorded attempts each: the step from no load (276 mV at
ff_hot against 200 mV), the bias-loop gain across mismatch (up to +7 against 0.5) and the output error
after the trim at tt (0.509% in one sample of 30 against 0.5%), with their figures in signoff/pending and
the notes 'Step from no load', 'Bias-loop gain across mismatch' and 'Output error after the trim'. The
register that holds the trim code is not built yet. Mp2, the soft-start block and Cout are not drawn yet,
so they are simulated from their schematics with estimated wire loads at the top level.
