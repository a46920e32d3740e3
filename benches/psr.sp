Mustep psr: supply rejection at 20 mA, and Mp1's share of the load
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and references
Vsup sup 0 dc {vdd} ac 1
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 {vdd}
Ren ensrc en 1k
* trim register held in reset, so the divider takes code 16; every pin through 1 kOhm
Rrst rst_n 0 1k
Rsclk sclk 0 1k
Rsdi sdi 0 1k
Rld ld 0 1k
Csdo sdo 0 10f
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator at 20 mA
* vsense through a meter, so Mp1's current is the load and the divider less Mp2
XDUT vin 0 en vref ibias vout vsense rst_n sclk sdi ld sdo mustep
Vsense vout vsense 0
Iload vout 0 dc 20m

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) i(vsense) @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]
ac dec 20 100 100meg
let rejection = -db(v(vout)/v(vin))
wrdata psr.txt rejection
meas ac psr_10k_db find rejection at=10k
meas ac psr_1m_db find rejection at=1meg
meas ac psr_worst_db min rejection

* Mp1 at the low end of the supply range, where it carries most; the stability bench
* prints it at the corner's supply. The kit model reports a PMOS drain current as positive.
alter vsup dc = 1.75
alter ven dc = 1.75
op
let mp1_20ma_1p75v_ma = 1e3*(20m + i(vsense) - @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id])
echo "mp1_20ma_1p75v_ma = $&mp1_20ma_1p75v_ma"
.endc
.end
