# Reset code at time 0 in d_cosim

d_cosim starts its outputs at 0, so the operating point of the cosim bench is solved at code 0, and the register's reset code 16 comes out at time 0. With the transient's first step of 5 ns, that output was due 10 ps after an event that the step had already passed. d_cosim then warned "output scheduled with impossible delay (-5e-09) at 5.01e-09/0", and the bench stopped on it (the cosim bench at tt on the working tree of commit ba49f89). With d_cosim's delay at its 1 ps floor, a small deck of the register alone with 0.1 ns steps gave the same warning at 1 ps.

Fix: d_cosim's own delay is 10 ps, taken off each output's routed delay, and rst_n's PWL has a corner at 5 ps, so the first step ends inside that delay. The warning stays a failure. The reset dwell therefore starts from code 0, and the output settles from it like any other load of a code.
