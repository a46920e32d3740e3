# EA cascode biases left the mirror and the sinks in triode

The first operating point at typical had both folding nodes at 0.10 V and the PMOS mirror devices at 0.12 V across them. The PMOS cascode bias diode (W 1 um, L 4 um at 0.5 uA) sat 1.18 V below vin, and the long-channel pfet threshold near 1 V left nothing for the mirror. On the NMOS side the 0.5 uA diode (W 1, L 8) was only 0.13 V above the cascodes' own gate drive.

Fix: the PMOS bias diode is W 0.42 um, L 4 um and the NMOS one W 0.42 um, L 8 um, sized from a sweep of each device's gate voltage at its own current at tt, ss_cold and ff_hot. The mirror devices now see 0.25 to 0.4 V and the folding nodes sit near 0.27 V.
