# Phase near the switchover with the trimmed divider

The first trimmed divider had its fine string of 1.41 um segments and 1/0.15 switches, and nothing across the upper leg. Its taps raised the source resistance at vfb from 47 to 72 kOhm at ff_hot, and with the 190 fF of the EA's input pair and the parasitics at vfb that pole lagged the divider's transfer by 26 degrees at 3.4 MHz against 11 before (the divider alone with the input pair as its load, ff, 105 C, in a deck outside the project). The stability bench at ff_hot (schematic divider, working tree of commit 195cd62) read 44.7 degrees in the ring-down near the switchover against 47.0, and 45.7 with no load against 46.8, so pm_switchover failed.

Lowering the resistance made it worse. A fine string of 5.73 um segments with 4/0.15 switches brought the source down to 52 kOhm, but the wider poly and the switches' junctions added more capacitance than the resistance saved, and the same bench read 41.7 degrees near the switchover and 44.0 with no load. Narrower switches (0.42/0.15) lagged a little less than 1/0.15 but still twice the old divider.

The fix is a MIM capacitor from vfb to vsense across the upper leg, near the compensated value (0.67 of the capacitance at vfb). With 100, 135 and 170 fF the switchover margin read 46.6, 47.1 and 47.7 degrees at ff_hot on the schematic divider, and 170 fF (9 x 9 um) was kept. With the divider extracted the margins read 47.0 degrees near the switchover and 46.6 with no load at ff_hot (make datasheet on commit fdc1b6c).
