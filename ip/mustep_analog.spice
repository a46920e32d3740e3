* Mustep regulator without its trim register
.subckt mustep_analog vin vss en vref ibias vout vsense trim4 trim3 trim2 trim1 trim0

Xcore vin vss en vrefs vfb vsense vout g2 ibias enh enb mustep_core
Xmp2 vin g2 vout mustep_mp2
Xdiv vsense vfb vss vin trim4 trim3 trim2 trim1 trim0 mustep_divider
Xss vin vss enh enb vref vrefs vout mustep_softstart
Xcout vout vss mustep_cout

* wire loads, estimates until the top level is drawn
Cw_g2 g2 vss 100f
Cw_vout vout vss 200f
Cw_vsense vsense vss 50f
Cw_vfb vfb vss 10f
Cw_vrefs vrefs vss 10f
.ends mustep_analog
