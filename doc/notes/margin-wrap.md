# Phase margin read as 405 degrees near the switchover

The first stability run printed pm_break_sw2_deg = 405. Just above the switchover the loop's phase lags past -180 degrees at a few hundred kilohertz and recovers before crossover, and one step between two frequency points was larger than 180 degrees, so unwrapping went the wrong way round.

Fix: the margin at each crossing is taken as the distance from -180 degrees modulo one turn. A unit test builds a loop with a 200 degree step between two points and checks that it reads 45 degrees.
