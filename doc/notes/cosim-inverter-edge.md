# Where the cosim bench's bridge delays come from

The first cut gave each output bridge the Liberty delay of the synthesised register's flip-flop alone, read from the kit's tables, with the clock inverter's delay added on the sdo path. Its Liberty reader first refused any edge whose delay was shorter than the time its linear ramp takes to reach the delay point. At ff_hot the clock inverter on the sdo path has a delay of 31 ps and a ramp of 168 ps, so the bench stopped there, although the inverter has no bridge of its own. We then moved that check to where the output bridges are written, on the delay that each bridge is actually given.

The register inside the regulator is the routed block, with port buffers, a clock tree on sclk and ld, and hold buffers, so the flip-flops alone gave about half of its delay. The bench now takes every output's delay from the routed block in one OpenROAD session at the corner's Liberty file (tt_025C_1v80 at tt, ss_n40C_1v76 at ss_cold, ff_100C_1v95 at ff_hot). The session reads the final database and the SPEF that the flow's OpenRCX extraction wrote with the platform's one set of rules. That SPEF has the resistance and the ground and coupling capacitance of every routed signal net, and the coupling capacitance is grounded at its full value. The wires therefore do not follow ss_cold's high or ff_hot's low R and C.

The session does not read the SDC. Its input delays on rst_n open paths through the flip-flops' reset arcs to the same output ports, and its derate and 1 ns input transition are not the bench's. It defines sclk and ld as propagated clocks with the bench's period, sets the bench's own loads on the outputs (the divider's gates and the wire estimate on trim, the wire and the sdi port of a chained register on sdo) and a 0.6 ns input slew, which is the bench's 1 ns linear edge between the library's slew thresholds. It then prints the delay from rising ld to each trim port and from falling sclk to sdo, both edges, with each port's slew, and the pin capacitance of the cells on each input port's net, taking the larger of each pin's rise and fall values. The port nets' own wire capacitance, 0.2 to 2.3 fF, is not added to the input pins.

The whole port-to-port delay sits in the output d_buffers, less d_cosim's 10 ps and the bridge ramp's time to 50%, and the input bridges stay at 1 ps. At tt the outputs' delays went from 0.49 to 0.69 ns to 0.93 to 1.22 ns, and the input pins from 2 to 39 fF to 2.2 to 2.3 fF. No output reading moved by more than 1 uV at any of the three corners (the cosim bench at tt, ss_cold and ff_hot on the working tree of commit ba49f89, before and after the change).

`get_property` on a path end's `endpoint_clock_pin` crashed OpenROAD 26Q2 with signal 11 on an unconstrained path, and `report_checks -format json` gives arrivals to four digits only, so the session reads the last point's arrival of `find_timing_paths` and subtracts the launch edge's time in the waveform it defined.
