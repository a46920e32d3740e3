Mustep psr: supply rejection at 20 mA
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and references
Vsup sup 0 dc {vdd} ac 1
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator at 20 mA
XDUT vin 0 en vref ibias vout vout mustep
Iload vout 0 dc 20m

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
ac dec 20 100 100meg
let rejection = -db(v(vout)/v(vin))
wrdata psr.txt rejection
meas ac psr_10k_db find rejection at=10k
meas ac psr_1m_db find rejection at=1meg
meas ac psr_worst_db min rejection
.endc
.end
