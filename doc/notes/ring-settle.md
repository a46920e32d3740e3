# Ring-down read a growing oscillation as damped

An early version of the ring-down measurement took the final level from the last tenth of the record. On a growing ring (damping -0.05) that level sat off the true one, and the lobes measured from it gave a decay ratio of 0.025, a well-damped pass.

Fix: the measurement fails when the last tenth of the record still swings by more than a fifth of the kick's response. Tests at damping 0 and -0.05 cover it.
