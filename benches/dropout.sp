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
* trim code 16, the register's reset code: trim4 high from the supply, every pin through 1 kOhm
Rt4 sup trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator at 20 mA
XDUT vin 0 en vref ibias vout vout trim4 trim3 trim2 trim1 trim0 mustep
Iload vout 0 dc 20m

* warm start of the DC sweeps (note on bench traps)
Awarm [sup] [warm] warm_bridge
.model warm_bridge adc_bridge

.control
let supply = @vsup[dc]
* the core is simulated as its flat extraction, where the EA's tail is xea_tail
save v(vin) v(vout) v(xdut.xcore.xea_tail) v(xdut.xcore.xea_fb) v(xdut.xcore.xea_s4)
* a warm-started point stops within reltol of the last one, which moves a crossing
option reltol=1e-5
dc vsup 1.45 $&supply 1m
option reltol=1e-3
* the sweep ends at the corner's supply
let last = length(v(vout)) - 1
let nominal = v(vout)[last]
let limit = 0.99*nominal
let headroom = v(vin) - v(vout)
let tail_sd = v(vin) - v(xdut.xcore.xea_tail)
meas dc drop find headroom when v(vout)=$&limit cross=last
meas dc tail find tail_sd when v(vout)=$&limit cross=last
let sink_vds = v(xdut.xcore.xea_fb) - v(xdut.xcore.xea_s4)
meas dc sink find sink_vds when v(vout)=$&limit cross=last
let dropout = drop*1e3
let tail_mv = tail*1e3
echo "dropout_mv = $&dropout"
echo "tail_sd_mv = $&tail_mv"
let sink_vds_mv = sink*1e3
echo "sink_vds_mv = $&sink_vds_mv"
.endc
.end
