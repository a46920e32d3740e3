# Cases for the loop-gain reader

- `wrdata_ac.txt` is written by `wrdata_ac.sp`: run `ngspice -b wrdata_ac.sp` in this folder. It has the column layout that the stability deck writes (frequency, then the real and imaginary parts of the two injection ratios).
- `wrdata_tran.txt` holds the last six points of a transient record that ngspice wrote with `wrdata`, in the layout of the stability deck's ring-down files, with the last time point printed twice. The deck that wrote it was not kept, so it has no generator here. A transient run with a start time (`tran 2n 12u 11.992u` on an RC circuit) shows the same doubled last point.
