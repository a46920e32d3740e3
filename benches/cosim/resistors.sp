Mustep cosim: one of each of the divider's resistors, on its own
Vunit unit 0 0.1
Xunit unit 0 0 sky130_fd_pr__res_high_po w=@unit_w@ l=@unit_l@
Vwindow window 0 0.1
Xwindow window 0 0 sky130_fd_pr__res_high_po w=@window_w@ l=@window_l@
Vsegment segment 0 0.1
Xsegment segment 0 0 sky130_fd_pr__res_high_po w=@segment_w@ l=@segment_l@

.control
set numdgt=12
op
let unit_ohms = -0.1 / i(vunit)
let window_ohms = -0.1 / i(vwindow)
let segment_ohms = -0.1 / i(vsegment)
echo "resistors unit = $&unit_ohms window = $&window_ohms segment = $&segment_ohms"
.endc
.end
