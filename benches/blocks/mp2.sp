Large pass device block bench
.include ip/mustep_mp2.spice

* On current at 150 mV drop, g2 at 0.2 V
Vin vin 0 {vdd}
Vgate g2 0 dc 0.2 ac 1
Vout vout 0 {vdd - 0.15}
Xmp2 vin g2 vout mustep_mp2

.control
op
let supply = v(vin)
set supply = $&supply
let ion_ma = i(vout) * 1e3
echo "ion_ma = $&ion_ma"

* Off leakage, g2 at vin and output at 1.5 V
alter vgate dc = $supply
alter vout dc = 1.5
op
let ileak_ua = i(vout) * 1e6
echo "ileak_ua = $&ileak_ua"

* Gate capacitance at 10 mA, output at 1.5 V
dc vgate 0 $supply 1m
meas dc gate_10ma find v(g2) when i(vout)=10m
set gate_10ma = $&gate_10ma
alter vgate dc = $gate_10ma
op
let bias_ma = i(vout) * 1e3
echo "bias_ma = $&bias_ma"
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cgate_pf = -imag(i(vgate)) / omega * 1e12
let cgd_pf = abs(imag(i(vout))) / omega * 1e12
let gm_ms = -real(i(vout)) * 1e3
echo "cgate_pf = $&cgate_pf"
echo "cgd_pf = $&cgd_pf"
echo "gm_ms = $&gm_ms"
.endc

.end
