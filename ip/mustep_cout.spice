* Written by ip/gen_cout.py; edit the script, not this file
.subckt mustep_cout vout vss

* 55 units of 1.818 pF: 100.0 pF at typical
XC1 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC23 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC24 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC25 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC26 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC27 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC28 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC29 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC30 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC31 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC32 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC33 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC34 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC35 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC36 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC37 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC38 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC39 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC40 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC41 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC42 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC43 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC44 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC45 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC46 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC47 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC48 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC49 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC50 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC51 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC52 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC53 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC54 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC55 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends mustep_cout
