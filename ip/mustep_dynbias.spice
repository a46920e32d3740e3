* Dynamic bias: Mp2 replica that loads the enable stage in proportion to the load
.subckt mustep_dynbias vin g2

* replica of one 10 um Mp2 finger at 1/20, Mp2/2000 by width
* the narrow finger's lower threshold and Mp2's triode at full load make the ratio 520 to 1290
* (dynbias block bench at tt, ss_cold and ff_hot on commit 507f0ed)
* diode at g2: Mp2 then carries that ratio times (sense current less threshold), so g2 is a
* mirror node rather than a high-impedance one, and Mp1 keeps 1.1 to 1.4 mA at full load
* (mp1_20ma_ma of the stability bench over the corners, signoff run on commit f1f54f5)
XMd g2 g2 vin vin sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends mustep_dynbias
