Design review
=============

Before any design work, reviewers who had no part in the plan read the specification and the plan and worked failing cases through them by hand calculation, with small nodal models of the loop. Nothing was simulated in the review itself. The first seven rows below are its findings. The next three come from a second review of the plan, also by reading. The last four come from the review of the first cut, which read the netlists and benches and confirmed each case with a short simulation of the schematic. Where a fix changed after the review because of a simulation result, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 26 14 32 20 8

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - Three-stage mode oscillates through Cb's local loop at 2 and 20 mA. The pole at g2 sits inside a loop with a DC gain of about 475, against a Routh limit near 43.
     - Blocks pm_2ma, pm_20ma, pm_switchover and the limit-cycle row
     - Cm from g2 to vsense, as in the plan. Simulation at tt then replaced the plan's dynamic bias (third row) with a replica of Mp2, 1/2000 by width and 1/520 to 1/1290 in effect (dynbias block bench at tt, ss_cold and ff_hot on commit 507f0ed), that loads g2 as a diode. Mp2 carries that ratio times the sense current less the 9 uA threshold, and g2 is a mirror node rather than a high-impedance one.
     - Stability bench (loop break and ring-down) and loadsteps ripple at every corner
     - Exists now
   * - The loop break at vsense cannot see Cb's local loop. At 20 mA it read 100 to 115 degrees while the opened loop already held right-half-plane poles.
     - False pass on four binding rows
     - Cb and Cm return to vsense, so the one break opens every loop.
     - Stability bench at every corner
     - Exists now
   * - The two-stage Cb pole pair is underdamped (damping 0.23 at 0.1 mA and 0.13 at the switchover), because Mp1's gm rises 35 times while the buffer current stays fixed.
     - Threatens pm_0p1ma and pm_switchover
     - The plan's fix, Md from g1 into both folding sinks, failed in simulation at tt. The EA's common-mode-to-output error (0.3 to 3%) times gm(Md) times the EA's output resistance of tens of megaohms gave a positive-feedback loop gain well above 1 from 0.1 mA up, and the break read 180 degrees of phase at DC. Md no longer feeds the sinks, and the dynamic-bias device is now the Mp2 replica of the first row. Instead, Cb is 1 pF and each cascode branch carries 6.5 uA, which keeps the buffer pole gm/Cb near twice the local loop's crossover up to the switchover. The threshold sits near 0.45 mA, so Mp2 and Cm take over before Mp1's gm outruns the buffer.
     - pm_0p1ma and pm_switchover, loop break and ring-down, at every corner
     - Exists now
   * - The sense ratio is set by drain voltage, not by K. With Ms at about 1.2 V and Mp1 at 0.3 V, DIBL makes Ms carry 2.4 to 5 times its share, and the threshold falls toward zero.
     - Threatens the pm rows and iq_noload
     - Ms keeps its PMOS cascode, biased by the vcas diode hung off vsense, so its drain follows the output. Mp1 and Ms are 0.35 um long rather than 0.15 um, because simulation at ff_hot showed Mp1 carrying the 8 uA divider current at only 0.23 V of gate drive, which the EA output cannot reach.
     - Stability bench prints the switchover current and Mp1's current at 20 mA at every corner, to be read against the plan's 0.5 to 2 mA and 0.5 mA. Neither is a row. The switchover now sits near 0.45 mA by design, below the plan's window (third row).
     - Exists now
   * - EA tail headroom at ss, -40 C, 1.75 V falls to about 0.3 V, and to 0.08 V with a long input pair.
     - Threatens dropout
     - Input pair 220 um wide with its n-well tied to the common source. Its length is 0.25 um rather than 0.18 um, because the drain resistance at the folding nodes sets the 10 kHz supply rejection at ff_hot (29.8 dB at 0.18 um in the first whole run, 31.6 dB at 0.25 um in the signoff run on commit f1f54f5); the tail keeps 0.25 V at the ss_cold dropout point.
     - Dropout bench at ss_cold prints the tail's source-drain voltage at the dropout point, to be read against 0.1 V. It is not a row.
     - Exists now
   * - The output-error budget does not close. The offset gives 1.35% at 3 sigma and 0.69 um divider units give 0.48%, so the linear sum is 2.13%.
     - Threatens output_error
     - Divider units of w = 1.41 um and l about 161 um (0.23% at 3 sigma), and an EA offset sigma of 2.4 mV or less, for a sum of 1.73%.
     - Loadsweep error, 30 mismatch samples at every corner
     - Exists now
   * - Md at Mp1/500 is 0.3 um wide, under the kit's least width of 0.42 um, so ngspice finds no model.
     - Blocks the first schematic run
     - None needed now. The Mp2 replica that took Md's place is 0.5 um wide at L = 0.15 um.
     - The dynbias block bench and every top-level bench simulate it, and the core's LVS matches it.
     - Exists now
   * - The phase-margin rows read the fast crossover at the vsense break and can miss a slow, poorly damped loop.
     - False pass on the pm rows
     - At each load the stability bench also kicks the load with 5 ns edges, converts the ring-down's decay ratio to an equivalent phase margin, and prints the lower of the two as the row figure. The kick is 50 uA or a tenth of Mp1's current at that load, whichever is less (eleventh row).
     - Stability bench at every corner, and the unit tests of the loop-gain and ring-down measurement
     - Exists now
   * - Rows that must hold on the extracted core are judged on the schematic.
     - Layout parasitics are not judged
     - The core is drawn in Magic, and every row of the regulator is simulated with the extracted core (capacitance only) inside it. A configuration of kind analog judges the core's DRC, LVS and extraction. Every binding row held on the extraction (signoff run on commit 7a32c9c), and the tightest, the margin near the switchover at ff_hot, reads 48.8 degrees there against 49.7 on the schematic without wire loads (signoff sim stability at ff_hot with --schematic on commit 64db879).
     - Both sign-off configurations, at tt, ss_cold and ff_hot
     - Exists now
   * - The vcas bias diode hung off vout, so the vsense break left that feedback path closed.
     - Margins read with one loop still closed
     - The vcas diode hangs off vsense, and mustep_ea has no vout port.
     - Stability bench at every corner
     - Exists now
   * - Start-up with no load overshoots to 1.868 V at ff, 1.95 V, 105 C. While disabled, pass-device leakage holds vout at 1.15 V, and on enable the folding sinks come up before ncas, so XM6 pulls g1 down through fb and Cb and Mp1 lifts the charged output.
     - Breaks startup_peak
     - A 4/0.5 um NMOS in the soft-start block discharges vout while en is low and is off with its gate at vss when enabled. The EA holds g1 at vin through XMhold until a copy of the ncas diode sees ncas up. peak_v at ff_hot went from 1.8675 to 1.4989 V and off_v from 1.157 to 0.048 V (startup bench, signoff sim on commits 48f8ac7 and 1f848a3).
     - Startup bench, with no-load cases from the DC off state and after 60 us low, and off_v, at every corner. The planted fault that gates the discharge by en is caught by iq_noload.
     - Exists now
   * - The 50 uA kick moves Mp1 from 8.5 uA to about 60 uA at no load, so the ring-down read 62 degrees where the break reads 27.4 degrees at ff_hot. The no-load loop itself has too little margin, and a 0 to 20 mA step from no load undershoots by 198 mV at ff_hot.
     - No binding row (the rows start at 0.1 mA), but a user sees ringing from idle
     - The kick is at most a tenth of Mp1's current at each load, and both readings now agree (28.2 degrees by ring-down at ff_hot). Three attempts on the compensation (Cb of 2 pF, Mp1 on narrow fingers, unequal folded branches) each lost pm_switchover, pm_0p1ma or the 10 kHz supply rejection, so none was kept. The no-load margin stays on the pending list with its best figure, 27.4 degrees at ff_hot.
     - Stability bench at 0 mA at every corner (pm_noload_deg, pm_ring_0ma_deg). The loadstep bench prints the step from no load (undershoot_0ma_mv, overshoot_0ma_mv).
     - Closed by the dynamic bias (46.8 degrees at ff_hot, row no_load_margin); the step from no load is pending
   * - pm_switchover read only 0.7 to 1.5 times the switchover current, where the ring-down margin was still falling. Nothing between 0.6 and 2 mA was judged.
     - Could hide a miss near 1 mA
     - The stability bench reads the margin at 0.7, 0.85, 1, 1.2, 1.5, 2 and 2.5 times the switchover current and at 1 mA, and pm_switch_deg is the least of them.
     - Stability bench at every corner
     - Exists now
   * - The EA has no load-scaled bias. The block called mustep_dynbias is an Mp2 replica at g2, because the plan's device into the folding sinks latched.
     - The current efficiency at light load that sets the reference design apart is missing
     - No redesign in this round. The README says that the EA's bias is fixed (2 uA tail, 6.5 uA in each cascode branch), why, and what mustep_dynbias does instead. A load-scaled bias that avoids the latch is open work.
     - README and this table; iq_noload at every corner
     - Closed by the dynamic bias (review of the later work below)

Review of the drawn core
------------------------

A third review read the drawn core, its benches, the layout script and the pages, and confirmed each case with short runs on the extracted core at one corner. The rows below are its findings and what was done about them. Figures named "extracted" come from the regulator with the redrawn core extracted (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 26 14 32 20 8

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - A disabled regulator loads the reference pin. XMdis grounded vrefs, so vref saw the 200 kOhm string and drew 3 uA. Two regulators on one reference through 10 kOhm at tt: lane A at 20 mA moved by 4.74% when lane B was switched off (twin bench on commit d53f8d2, schematic).
     - Every other lane on a shared reference moves by 70 mV
     - An NMOS switch (XMref, 2/0.5 um, gate on the buffered enable) opens the string from vref while en is low, and XMdis discharges only the 10 pF at vrefs. Lane A now moves by 0.0004% or less at tt, ss_cold and ff_hot, and the disabled soft-start block draws about 1 nA from vref at tt (vref_off_na of the soft-start block bench).
     - The twin bench (two regulators, one reference through 10 kOhm, lane B switched off and on) and its row twin_shift, 0.1% or less at every corner, in the sign-off run
     - Exists now
   * - Mp1's supply and output tracks were 1.2 um of met2 for up to 1.75 mA at ff, 105 C, 1.75 V, and each half of Mp1 reached them through single via2 cuts.
     - A lifetime risk at 105 C that neither DRC nor a C-only extraction shows
     - The core is redrawn with Mp1's supply path sized for 2.5 mA to the kit's current limits at 90 C divided by 4 for 105 C (met1 and met2 0.65 mA/um, met3 and met4 1.5 mA/um, 0.07 mA a via1 cut and 0.12 mA a via2 cut). The note 'Core layout' gives the rule, its source and every wire and via array. Mp1 carries 1.71 mA at ff, 105 C, 1.75 V and 20 mA (mp1_20ma_1p75v_ma of the psr bench, extracted, commit c82bff5), and the datasheet gives 1.1 to 1.7 mA over the supply range.
     - The core's sign-off configuration (DRC and LVS of the redrawn core), the psr bench's Mp1 figures at every corner
     - Exists now
   * - Supply rejection at 1 MHz fell to 9.5 dB at ff, 105 C, 1.75 V, while the README claimed 20 dB at every corner.
     - A stretch row, but the claim was wider than the runs
     - The README and the datasheet now say that the row holds at the three locked corners. The psr bench runs at the crossing corners, and the page Crossing corners and mismatch records psr_1m_db there. One attempt at a feed-forward that follows Mp2's headroom (a MOS capacitor from ithr to vout) did not move the worst corner, and a sweep of the feed-forward capacitor showed the rejection saturating near 11.5 dB there, so what remains does not pass through Mp2's gate (note 'Stretch rows', section 'Supply rejection over the ranges').
     - psr bench at the crossing corners (make crossings), the stretch row at the locked corners
     - Stretch row, recorded
   * - Near the switchover the loop break's phase rises to about +247 degrees before the crossover, so the return ratio has right-half-plane poles and the crossover margin alone proves nothing.
     - Could hide a limit cycle at the switchover
     - The path is Cm across the non-inverting enable path: vsense, the EA, g1, Ms, the sense mirror, g2 and Cm back to vsense. It closes on the vsense side of the break, and near the threshold g2 is a high-impedance node, so Cm reads as a large negative capacitance at vsense. Returning Cm to vout removes the poles without moving a row, but then Cm's own loop through Mp2 closes on vout inside the opened loop, which is the blind break of the second row of this table, so Cm stays on vsense. The post-processor now fits each loop gain with a rational function, counts the encirclements of -1 and finds the closed-loop poles at every load, and each margin row takes the lowest of the break, the least-damped closed-loop pole and the ring-down. The closed loop has no right-half-plane pole at any load at the locked and crossing corners (note 'Right-half-plane poles in the loop gain near the switchover').
     - Stability bench (rhp_open, encircle and rhp_closed at every load) with unit tests on a known conditionally stable loop, a plain loop and an unstable one; loadstep bench steps from 20 mA and from no load to the switchover current with settling, peak and ripple; 30 mismatch samples of the stability bench at ff_hot (make mismatch on commit 568840c: least margin near the switchover 45.6 degrees, sample 14, and no closed-loop right-half-plane pole in any sample)
     - Exists now
   * - CI spent most of its time in gmin stepping. A clean clone took 27 min 10 s on 8 cores, each loadsweep mismatch run 125 to 165 s, and the stability bench 450 to 480 s a corner.
     - The later work would not fit the time that CI aims at
     - Under ngspice's hsa compatibility mode every point of a DC sweep is solved from scratch, where plain Newton does not converge on the regulator, so every point fell back to gmin stepping. An event-driven instance in the deck (an adc_bridge that reads the supply and drives nothing) makes the sweep start each point from the last one. The stability bench also reads each kick from the first AC run's operating point. A clean clone's .ci/run went from 27 min 10 s to 109 s on 8 cores (commit 785771e), and the note on bench traps gives the before and after times of each bench.
     - .ci/run on a clean clone, timed (note on bench traps)
     - Exists now
   * - The enable's high level leaked into the loop. With vin at 1.95 V at ff, 105 C and 1 mA, the output was 1.4 % low with en at 1.75 V and 6.5% low at 1.62 V, because the PMOS switches took en directly (enlevel bench on commit d53f8d2, schematic: 212% at 1.2 V and 20 mA, where the output collapsed).
     - Every lane regulates low when the chip's logic high sits below vin
     - en drives one buffer of two inverters from vin inside the EA, which switches near 0.65 V, and every switch takes its outputs. The pin table gives VIH 1.2 V and VIL 0.4 V. The output no longer moves with the level (0% at tt, ss_cold and ff_hot). The same change lifted the 10 kHz supply rejection at ff_hot from 31.8 to 54.4 dB on the extracted core (psr bench, commit c82bff5), because the off PMOS switches no longer see the supply ripple between gate and source.
     - The enlevel bench (vin at the corner's supply, en high at 1.2, 1.62, 1.75 V and vin, at 1 and 20 mA) and its row en_level, 0.1% or less at every corner
     - Exists now
   * - Minor: stale comments on XMs and XRcn, and the README's 0.05 V under the ncas diode.
     - Misleads a reader
     - Corrected to 9 uA near 0.45 mA in Mp1, and 34 mV at the diode's 0.5 uA.
     - Reading
     - Exists now
   * - The crossing corners and mismatch pages were made on the schematic.
     - Layout parasitics not judged at the crossings
     - make crossings and make mismatch now run with the core extracted, and the page was written again from those runs.
     - The page Crossing corners and mismatch
     - Exists now

Review of the later work and of the dynamic bias
------------------------------------------------

The later work (the dynamic bias, the trim and the off-chip capacitor mode) changes the architecture, so it was reviewed in the same way, against the circuit as built, with short runs of the extracted core in decks of the reviewers' own. The first four rows below concern the off-chip mode, which is not built yet. The next six concern the dynamic bias and the last two the trim, which are built. Figures named "extracted" come from ``make datasheet`` on commit f7d3bf9 at tt, ss_cold and ff_hot, and mismatch figures from ``signoff run signoff/mustep.toml`` on the same commit, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 26 14 32 20 8

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - An RC soft-start cannot settle 4.7 uF in 500 us within a 40 mA inrush, and a linear ramp on the present 10 pF would need less current than the discharge switch leaks at ff, 105 C.
     - The off-chip start-up row cannot be met as planned
     - Open, the off-chip mode: a linear ramp of 400 to 450 us or a current limit on the pass devices near 35 mA.
     - The mode's start-up bench, when it lands
     - Open
   * - With Cb and Cm taken out for an external capacitor, the amplifier's own output is a second low pole, and the loop crosses with 0 to 24 degrees.
     - The off-chip margin rows fail
     - Open, the off-chip mode: a gate drive that puts every other pole above the computed crossover.
     - The mode's stability deck, when it lands
     - Open
   * - The capacitor-less compensation goes into a limit cycle near 380 kHz with 0.47 uF on the output, so a mode change while enabled, or a capacitor fitted in mode 0, is unsafe.
     - A limit cycle in a user's hands
     - Open, the off-chip mode: a latch that holds the mode while enabled, and the datasheet's largest load capacitance for mode 0.
     - The mode's toggle bench, when it lands
     - Open
   * - The stability bench starts at 10 Hz and rings down for 6 us, so it cannot judge a loop near 1 Hz with 4.7 uF.
     - The off-chip margin rows cannot be measured
     - Open, the off-chip mode: a stability deck of its own, AC from 10 mHz and margins from the fitted closed-loop poles.
     - The mode's stability deck, when it lands
     - Open
   * - The error amplifier's bias did not follow the load: 27.4 degrees with no load at ff_hot, 218 mV for the step from no load, the switchover at 0.39 to 0.41 mA and 27.4 of the 30 uA at tt spent.
     - The specification's dynamic-bias block was missing, and a lane idling between bursts rang
     - A replica of one Mp1 finger (gate on g1, cascoded on vcas) feeds a second, load-scaled reference for the tail, the folding sinks and both cascode biases, through a clamp and a 1 MOhm, 10 pF filter. The fixed part is 0.35 uA, and the reference reaches about 1.2 uA once Mp1 carries 1 mA. Without the filter the ring-down near the switchover read 20 degrees (note 'Dynamic bias of the error amplifier'). The sense mirror is 1:2 against a threshold of 36 uA, which puts the switchover near 0.85 mA. No load now reads 46.8 degrees at ff_hot, and the no-load current is 17.4 uA at tt.
     - Rows of our own: no_load_margin (46.8 degrees least, ff_hot), switchover (0.83 to 0.87 mA), no_latch (0.01% or less), undershoot_no_load and overshoot_no_load; the iq bench's no-load and shutdown currents
     - The step from no load is pending
   * - The folding sinks left saturation once the reference passed about 1.5 uA, because the ncas diode's 68 kOhm rose slower than the sinks' sources.
     - The output error row failed at tt with a shared reference
     - The ncas diode has the sinks' own ratio of degeneration (200 kOhm at half the reference), so its level follows their sources, and the clamp keeps the reference under 1.3 uA. With no load the sinks then kept 25 to 30 mV of headroom with the diode at 0.42/4, and some mismatch samples fell into triode, so the diode is 0.42/5 (43 to 45 mV with no load, 77 to 86 mV at full load). Longer still cost the 10 kHz rejection at ss_cold.
     - sink_headroom figures of the biasloop bench at every load, sink_vds figures of the stability and dropout benches, the output_error row (1.42% worst over 30 samples)
     - Exists now
   * - With one shared reference the threshold follows the load, so the switchover leaves its window or never comes.
     - The switchover row cannot be met
     - ithr, the vcas diode and the wake-up detector's fixed side stay on the pin's own reference. Only the tail, the sinks, ncas and pcas take the dynamic reference. The detector's pull-up follows the amplifier's reference, so its ratio to ncas holds at every bias, and while g1 is held at vin the replica is off.
     - The switchover row at every corner
     - Exists now
   * - Dropout at ss, -40 C passes 200 mV as the bias grows or the threshold rises.
     - The locked dropout row fails
     - The clamp and the split reference, and a 1:2 sense mirror, so the doubled threshold does not hold g2 high in dropout. With a 1:1 mirror and the same threshold the dropout was 205 to 219 mV.
     - The locked dropout row, 178.9 mV at ss_cold
     - Exists now
   * - The bias loop (replica, reference, the amplifier's currents, g1) is positive with a gain above 1 wherever the ratios are not exact.
     - The amplifier opened at vsense is bistable, and the loop break refused the 2 mA and switchover loads at ff_hot and ss_cold (+1.77 at 1 mA, ff_hot, nominal)
     - The filter holds the bias over the loop's band, and 20 to 27 nA pulled from g1 makes the amplifier hold an offset that grows with its bias, which brings the gain to +0.37 or less at every corner with no mismatch, for 0.5% more output with no load. Across mismatch it still reaches +7, because the amplifier's offset moves with its bias by a few tenths of a millivolt per e-fold. Three attempts are recorded (note 'Bias-loop gain across mismatch').
     - The biasloop bench and its row bias_loop_gain, 30 samples at every corner (+6.98 worst, tt sample 20); every loop break reads negative feedback at every corner with no mismatch; the nolatch bench. In make mismatch on commit 34f4122 the loop break near the switchover reads positive feedback in 3 samples at tt and 11 at ff_hot, whose ring-downs decay at 41.5 degrees or more
     - Pending
   * - A lower fixed bias costs undershoot, and the dynamic part arrives after the step.
     - The locked step rows lose margin, and the step from no load moves further from 200 mV
     - The fixed part is 0.35 uA, and Cb is 1.1 pF. The locked step rows read 166 and 77 mV at ff_hot. The step from no load reads 277 mV at ff_hot and 213 mV at tt. A capacitor from vsense into the reference (attempt 1) brought it to 241 mV but cost 5 degrees of margin at no load and at 20 mA. Three attempts are recorded (note 'Step from no load').
     - The locked undershoot and overshoot rows; undershoot_no_load at every corner
     - Pending
   * - Minor: no shutdown current in the datasheet.
     - A user cannot budget a disabled lane
     - The iq bench prints the supply current with en at 0 V and at 0.4 V, the ibias pin included. It is about 1.1 uA at tt. At ff, 105 C the pass devices leak into the discharged output, and the figure reaches tens of microamps.
     - shutdown_ua and shutdown_vil_ua of the iq bench, in the datasheet
     - Exists now
   * - Checked by the review and holding: a trim of -3% to +3% covers the untrimmed worst case of 1.32%, and five bits around code 16 need steps of 0.20 to 0.25%.
     - None
     - The divider is trimmed over -3.4% to +3.4% in steps of 0.21 to 0.23% (divider alone at tt). A window carries a fine string of 40 segments, so no segment is shorter than 6.9 um, and a tree of NMOS switches, which carries no divider current, takes one of 32 taps to the EA.
     - trim_step_max and trim_step_min over 30 mismatch samples at every corner; trimmed_error and trimmed_error_extremes
     - Exists now
   * - Checked by the review: up to 150 kOhm in series at vfb does not lower the margin at ff_hot from 0.1 to 2 mA. That held at those loads, but near the switchover it did not. The fine string and the tap selector raised the source at vfb from 47 to 72 kOhm, and the ring-down near the switchover at ff_hot fell from 47.0 to 44.7 degrees, with no load from 46.8 to 45.7 (schematic divider, stability bench at ff_hot on the working tree of commit 195cd62). Wider switches and a wider fine string lowered the resistance but added more capacitance and read 41.7 degrees.
     - Fails pm_switchover at ff_hot
     - A 170 fF MIM across the divider's upper leg, near the compensated value for the 190 fF at vfb. With 100, 135 and 170 fF the switchover margin read 46.6, 47.1 and 47.7 degrees at ff_hot (schematic divider, same run). With the divider extracted the margins read 47.0 degrees near the switchover and 46.6 with no load at ff_hot (make datasheet on commit fdc1b6c).
     - pm_switchover and no_load_margin at every corner, extracted divider
     - Exists now
   * - Minor: the kit's sky130_fd_sc_hd timing libraries stop at 100 C, against the specification's 105 C. Checked and holding: a register supplied from vin stays inside the libraries' 1.95 V.
     - The register's slow corner could be taken as covering the whole range
     - The flow repairs and the flow bench times the register at ss_100C_1v60 and ff_n40C_1v95, with a 5% derate. The slow library is 5 C cooler than the hottest part but 150 mV below the least supply, and the README, the datasheet and the flow's settings say so.
     - Slack rows of signoff/mustep_trim.toml; the register's leakage in iq_noload, with the routed netlist's transistors in every row bench
     - Exists now

Open points
-----------

Three rows of our own stay pending after three recorded attempts each: the bias-loop gain across mismatch and the step from no load (see the rows above), and the output error after the trim at tt (0.509% in one sample of 30 against 0.5%, note 'Output error after the trim'). The off-chip capacitor mode is not built yet.
