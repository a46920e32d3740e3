Mustep dropout: supply sweep at 20 mA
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

* regulator at 20 mA
XDUT vin 0 en vref ibias vout vout rst_n sclk sdi ld sdo mustep
Iload vout 0 dc 20m

* warm start of the DC sweeps (note on bench traps)
Awarm [sup] [warm] warm_bridge
.model warm_bridge adc_bridge

.control
let supply = @vsup[dc]
* the core is simulated as its flat extraction, where the EA's tail is xea_tail
save v(vin) v(vout) v(xdut.xanalog.xcore.xea_tail) v(xdut.xanalog.xcore.xea_fb) v(xdut.xanalog.xcore.xea_s4)
* a warm-started point stops within reltol of the last one, which moves a crossing
option reltol=1e-5
dc vsup 1.45 $&supply 1m
option reltol=1e-3
* the sweep ends at the corner's supply
let last = length(v(vout)) - 1
let nominal = v(vout)[last]
let limit = 0.99*nominal
let headroom = v(vin) - v(vout)
let tail_sd = v(vin) - v(xdut.xanalog.xcore.xea_tail)
meas dc drop find headroom when v(vout)=$&limit cross=last
meas dc tail find tail_sd when v(vout)=$&limit cross=last
let sink_vds = v(xdut.xanalog.xcore.xea_fb) - v(xdut.xanalog.xcore.xea_s4)
meas dc sink find sink_vds when v(vout)=$&limit cross=last
let dropout = drop*1e3
let tail_mv = tail*1e3
echo "dropout_mv = $&dropout"
echo "tail_sd_mv = $&tail_mv"
let sink_vds_mv = sink*1e3
echo "sink_vds_mv = $&sink_vds_mv"
.endc
.end
