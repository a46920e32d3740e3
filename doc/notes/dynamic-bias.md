# Dynamic bias of the error amplifier

The amplifier's reference now carries a fixed 0.35 uA from the pin plus a dynamic part from a replica of one Mp1 finger (gate on g1, cascoded on vcas). The replica's current goes into a diode over a clamp, through a 1 MOhm and 10 pF filter, and a 25th of it is sunk from the amplifier's PMOS reference diode. The tail, the folding sinks (through a new NMOS copy of the reference, nbias) and both cascode biases follow that reference, so the cascode branches carry 2.3 uA with no load and about 7.5 uA near the switchover. The threshold, the vcas diode and the wake-up detector's fixed side stay on the pin's own copy. The failures below were met on the way, each on the schematic core with `signoff sim` of one bench at one corner unless a run is named.

## A narrow replica did not track Mp1

The first replica was 0.42/0.35 um, nominally Mp1/476. It carried Mp1/85 with no load and Mp1/135 at 0.1 mA at tt, because the narrow device's threshold is lower than the 4 um finger's, and the dynamic part saturated before 0.1 mA. The replica is now one 4 um finger at Mp1's L, like Ms, and a 25:1 NMOS mirror scales its current down (Mp1/1130 to Mp1/1345 below the clamp over the three corners, blk_dynbias).

## Unfiltered, the bias rang with the loop

With the replica's current straight into the reference, the loop break and the closed-loop poles read 54 to 62 deg at tt, but the ring-down read 20 deg near the switchover and 37 deg at 0.1 mA: the kick moved the replica, the tail's reference (a fast node) followed at once and the sinks' (3 pF of gate on nbias) some hundreds of nanoseconds later, and the output current that this mismatch of timing made showed as a second bump. A 100 pF capacitor on the reference in a trial run brought the ring-down back above 53 deg. The filter now sits between the replica's diode and the output device, where its capacitor is 10 pF of MOS gate. Near the switchover the ring-down still reads lowest (47.3 deg at ff_hot with 10 pF against 46.6 with 5 pF).

## The bias loop came out positive

The replica, the reference, the amplifier's currents and g1 form a loop. With vsense held, its DC gain is the amplifier's output resistance times the change of its output current with its bias times the replica's transconductance, and wherever the ratios are not exact that change is not zero. Without any correction the loop read +1.77 at 1 mA and ff_hot (bias-loop bench, nominal), so the amplifier opened at vsense was bistable: the stability bench's loop break read 180 deg at 10 Hz and its post-processor refused the 2 mA and switchover loads at ff_hot and ss_cold. The fix is a small fixed current pulled from g1 (four 0.42/8 NMOS in series from the fixed reference, 20 to 27 nA over the corners). The amplifier then holds an offset whose output current grows with its bias, which pulls the loop's gain down at every corner: -0.5 to -9.5 at tt and ss_cold, and +0.37 at most at ff_hot (2 mA), with no mismatch. It costs 0.5% of output with no load at tt (1.5088 V against 1.5012 V without it). Across 30 mismatch samples the loop still reaches +5 to +8, which is the pending row's figure (note 'Bias-loop gain across mismatch'). A pull-up from pbias, proportional to the reference, went the wrong way (+3.4 at 1 mA, tt).

## The injection stack at ss_cold

Two 0.42/20 NMOS in series for the injection made every operating point at ss_cold fail (dynamic and true gmin stepping and source stepping), in every bench. A single 0.42/20 converged, and so did a stack of 0.42/8. The injection is four 0.42/8 in series.

## The clamp's knee at full load

The clamp limits the replica's current near 1 mA of Mp1. At 24 uA its knee fell on 20 mA at ss_cold, where Mp1 carries 1.40 mA: the bias-loop gain there read +3.8, the 20 mA loop break read 180 deg at 10 Hz, and the 10 kHz supply rejection fell from 42 to 32 dB, because the supply moved the replica and through it the amplifier's offset. At 20 uA the knee sits below every corner's full-load current and above the switchover.

## Sinks near triode with no load

With the ncas diode at 0.42/4 on 200 kOhm (the sinks' own ratio of degeneration), the sinks kept only 25 to 30 mV above saturation with no load, and 30 mismatch samples took some below zero. A longer diode raises ncas, but g1 then cannot reach as low at ss_cold and 20 mA, and the 10 kHz supply rejection there follows (42.8 dB at 0.42/4, 38.9 at 4.5, 36.0 at 5, 33.7 at 6, schematic). The diode is 0.42/5, with 43 to 45 mV of headroom with no load and 77 to 86 mV at full load.

## The threshold and the dropout

Moving the switchover from 0.4 mA to near 0.85 mA doubled the threshold current. With the 1:1 sense mirror, Mp1 then carried 1.9 to 2.0 mA at 20 mA and the dropout at ss_cold rose to 205 to 219 mV, because the doubled threshold source held g2 higher. A longer Mp2 replica (0.5/0.2 um) brought the dropout back to 189 mV but left the 20 mA margin at 44 deg at tt. The sense mirror is now 1:2 with the threshold source at 72 fingers (36 uA): the pull-down on g2 doubled with the threshold, Mp1 carries 1.16 to 1.40 mA at 20 mA as before, and the dropout is 181 mV at ss_cold.

## The model's regulator deck on the extracted core

On the extracted core the model bench's line runs, each an operating point from scratch, needed source stepping at 20 mA and 1.75 V, and the bench fails on any gmin-stepping warning. The deck now sweeps the load up from 0.1 mA at each supply, with the warm-start bridge of the row decks, so each point starts from the last.
