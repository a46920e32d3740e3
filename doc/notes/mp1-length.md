# Mp1 at L = 0.15 um could not be turned down at ff_hot

With Mp1 at W 150 um and L 0.15 um, a DC sweep at ff, 105 C and 1.95 V showed that it carries the 8.5 uA divider current with only 0.23 V of gate drive, because of the short-channel threshold roll-off. The EA output tops out about 0.4 V below vin, so at no load the output would drift above 1.5 V.

Fix: Mp1, Ms and the replica are drawn at L = 0.35 um (gate drive 0.63 V at ff_hot for 8.5 uA), and Mp1 is widened to 200 um so that it still carries 1 mA with g1 above 0.4 V at ss_cold.
