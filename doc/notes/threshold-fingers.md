# Threshold source delivered half its current

The sense block bench read a threshold of 10.5 to 12.8 uA where 20 uA was meant (40 um of 1 um-long pfet against a 1 um diode at 0.5 uA). The threshold source was 20 fingers of 2 um and its diode one finger of 1 um. The wider fingers sit 30 to 43 mV higher in threshold, so the 40x mirror gave 22 to 25x.

Fix: the threshold source is built from 1 um fingers like its diode, so the ratio is set by the finger count. The count is now 18 (9 uA, a switchover near 0.45 mA of load): 40 fingers (20 uA) put 1.85 mA in Mp1 at full load and raised the ss_cold dropout from 177 to 202 mV.
