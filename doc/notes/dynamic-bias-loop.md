# Dynamic bias into the folding sinks latched the EA

The first cut fed a replica of Mp1 (gate on g1, 1/50 of Mp1) into an NMOS mirror that added half of its current to each folding sink, as the plan had it. At typical the regulator settled in DC and in a 70 us transient, but the loop gain read at the vsense break had 180 degrees of phase at 10 Hz at every load.

Cause: the added current is common-mode for the folded cascode, and the mirror load turns a small part of it (0.3% at 5 uA, 3% at 20 uA, measured with g1 held by a source) into output current. That part times gm of the replica times the EA's output resistance (tens of megaohms) is a loop from g1 back to g1 with a gain well above 1, and with the outer loop opened at vsense the EA alone is bistable. Random mismatch of the mirror and sinks has either sign, so no fixed imbalance can make the loop safe without an input offset of several millivolts.

Fix: the EA has no dynamic-bias input. The dynamic-bias device is now a small replica of Mp2 (W 0.5 um, about 1/2000 of Mp2) wired as a diode at g2. Mp2 then mirrors about 2000 times the sense current less the 20 uA threshold, g2 becomes a mirror node, and the buffer speed that the dynamic bias was meant to give comes from 5 uA in each cascode branch with Cb at 1 pF. The threshold and the branch current later moved to 9 uA and 6.5 uA (see the note on the threshold source and the third finding of the design review).

The amplifier's bias now follows the load after all, through a second reference rather than the sinks alone, so the tail, the sinks and both cascode branches grow together and no added current is common-mode into the mirror load. The note 'Dynamic bias of the error amplifier' covers that design, and the Mp2 replica stays in the sense stage.
