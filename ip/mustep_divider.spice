* Feedback divider, vfb = 0.4 * vsense
.subckt mustep_divider vsense vfb vss

* Upper leg
* 161.6 um: 37.5 kOhm unit, 8 uA through five units at 1.5 V
XR1 vsense upper1 vss sky130_fd_pr__res_high_po w=1.41 l=161.6
* same unit, matched to XR1
XR2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=161.6
* same unit, matched to XR1
XR3 upper2 vfb vss sky130_fd_pr__res_high_po w=1.41 l=161.6

* Lower leg
* same unit, matched to XR1
XR4 vfb lower1 vss sky130_fd_pr__res_high_po w=1.41 l=161.6
* same unit, matched to XR1
XR5 lower1 vss vss sky130_fd_pr__res_high_po w=1.41 l=161.6

.ends mustep_divider
