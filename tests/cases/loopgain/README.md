# Cases for the loop-gain reader

- `wrdata_ac.txt` is written by `wrdata_ac.sp`: run `ngspice -b wrdata_ac.sp` in this folder. It has the column layout that the stability deck writes (frequency, then the real and imaginary parts of the two injection ratios).
- `wrdata_tran.txt` holds the last six points of a transient record that ngspice wrote with `wrdata`, in the layout of the stability deck's ring-down files, with the last time point printed twice. The deck that wrote it was not kept, so it has no generator here. A transient run with a start time (`tran 2n 12u 11.992u` on an RC circuit) shows the same doubled last point.
- `loop_switchover.txt` is the stability bench's `loop_sw3.txt` (the switchover current, 0.406 mA) from `signoff sim signoff/mustep.toml stability --corner tt --samples 0 -j 1` on commit d53f8d2, extracted core. Its loop gain has two poles on the right half-plane (near 512 Hz and 221 kHz) and encircles -1 twice counter-clockwise, so the closed loop has none. The admittances at the break, taken separately, put the same two poles at 511 Hz and 221 kHz (see the note on the switchover loop).
