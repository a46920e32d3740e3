# EA gain of 42 to 46 dB

The EA block bench read a DC gain of only 41.6 to 46.3 dB over the corners. The PMOS mirror devices were in triode at tt and ss_cold (0.21 and 0.14 V across them against 0.26 V of saturation voltage), because the PMOS cascode bias diode (0.42/4) put the cascode gate only 0.14 to 0.27 V above what the cascodes themselves need. The folding sinks also mirrored at 7.8x instead of 6x, because their L (8 um) differs from the reference's (4 um), which raised the EA current to 17.7 uA.

Fix: the bias diode is 0.42/8, which keeps the mirror saturated, and the sink widths are trimmed for the measured ratio.
