* Large pass device
.subckt mustep_mp2 vin g2 vout

* 1000 um in 100 fingers of 10 um: 29 mA at 150 mV drop, ss, -40 C, g2 at 0.2 V
* At L = 0.15 um it leaks 2.9 uA with g2 at vin at ff, 105 C. L = 0.18 um cuts that to 43 nA but gives 17% less current.
XMp2 vout g2 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=100 ad=145 as=148 pd=1029 ps=1049.6

.ends mustep_mp2
