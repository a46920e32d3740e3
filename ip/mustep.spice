* Mustep: 1.5 V capacitor-less LDO with its trim register
.include mustep_analog.spice

.subckt mustep vin vss en vref ibias vout vsense rst_n sclk sdi ld sdo

Xanalog vin vss en vref ibias vout vsense trim4 trim3 trim2 trim1 trim0 mustep_analog

* trim register, the routed netlist of the stock flow (make logic), supplied from vin
Xtrim ld rst_n sclk sdi sdo trim0 trim1 trim2 trim3 trim4 vss vin mustep_trim

* wire loads, estimates until the top level is drawn
Cw_trim4 trim4 vss 5f
Cw_trim3 trim3 vss 5f
Cw_trim2 trim2 vss 5f
Cw_trim1 trim1 vss 5f
Cw_trim0 trim0 vss 5f
.ends mustep
