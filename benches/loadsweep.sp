Mustep loadsweep: output error from 0.1 to 20 mA
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and references
Vsup sup 0 {vdd}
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

* regulator, vsense tied at the load
XDUT vin 0 en vref ibias vout vout rst_n sclk sdi ld sdo mustep
Iload vout 0 dc 0.1m

* warm start of the DC sweeps (note on bench traps)
Awarm [sup] [warm] warm_bridge
.model warm_bridge adc_bridge

.control
save v(vout)
dc iload 0.1m 20m 0.1m
let error = 100*abs(v(vout) - 1.5)/1.5
meas dc error_pct max error
let vmin = vecmin(v(vout))
let vmax = vecmax(v(vout))
echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
.endc
.end
