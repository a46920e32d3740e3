# Predicted trim shifts need the resistors' heads

The cosim bench compares the output's shift at codes 0 and 31 with the shift that the divider's taps give. With each resistor in proportion to its drawn length, the taps give -3.27% and +3.27% for the two codes, while the regulator reads -3.40% and +3.41% (the cosim bench at tt on the working tree of commit ba49f89). The gap of 0.13% is more than twice the quarter step that the row allows.

The kit's res_high_po adds a head resistance and a length offset to each device. A fine segment of 6.93 um reads 1.87 kOhm against 1.60 kOhm for its length at 325 Ohm a square, while a unit reads 36.2 kOhm against 35.9, so the heads weigh more in the fine string than in the units. The bench therefore simulates one unit, one window and one fine segment at the run's corner and temperature, and computes the ratios from those values. The prediction then agrees with the regulator to 0.003% at tt, ss_cold and ff_hot, and to 0.017% at ff_hot with a 1.75 V supply, where the output at code 31 sits only 0.2 V below the supply.
