# A register that d_cosim could not load still gave a run

With the compiled register missing, ngspice printed "missing.vvp: Unable to open input file." and "mismatched XSPICE/co-simulator input counts: 4/0", ran the whole transient with the register's outputs at 0, and exited 0. A garbled file gave "garbled.vvp:2: syntax error" and the same. We found both by hand on copies of the tt deck.

Fix: the bench fails on those messages, as it does on d_cosim's own (no simulation binary, time reversal, impossible delay, events in the past). It also checks that the trim pins carry the expected code and sdo the expected bit at the end of every dwell, so a register that never runs fails even where no message comes.
