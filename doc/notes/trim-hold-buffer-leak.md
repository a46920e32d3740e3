# Hold buffers that leaked in the regulator's runs

With the trim register inside the regulator, the no-load supply current at ss_cold rose from 16.39 to 16.71 uA and the shutdown current from 1.00 to 1.32 uA, while tt and ff_hot moved by 0.02 uA at most (make datasheet on commit 7e60c4c, against the same iq bench with the register replaced by resistors to its reset levels). The register alone, in the iq run's own header at ss, 1.75 V and -40 C, drew 0.32 uA.

The routed block held four dlygate4sd3_1 cells, which the flow had placed to repair hold. Each drew 80 nA at -40 C and 350 nA at 27 C with the ss models, against about 10 pA for dlygate4sd1_1, dlygate4sd2_1, the dlymetal6s cells, the clkdlybuf4s cells, buf_1, buf_2 and both flip-flops (one cell at a time, input low). The current flows through the cell's pfet_01v8_hvt of 0.42/0.5 while it is off. At tt the same cell draws picoamps, and a run with the kit's plain ss library stops on that device's BSIM4 parameter check, so we take it for a fault of that model bin rather than of the cell.

Fix: the flow no longer uses dlygate4sd3_1 (DONT_USE_CELLS in flow/config.mk), and repairs hold with clkdlybuf4s25_1 and clkdlybuf4s50_1. The register alone then draws under a nanoamp at ss_cold, and the iq bench reads 16.39 uA and 1.00 uA there again. The register's hold slack went from 0.32 to 0.25 ns at the fast corner (signoff run signoff/mustep_trim.toml on the working tree of commit 32bbbc8).
