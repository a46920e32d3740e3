Mustep core block bench: regulation at 0.1 mA
.include ip/mustep_core.spice

* Supplies, enable and reference
Vsup sup 0 {vdd}
Rsup sup vin 0.2
Ven ensrc 0 pwl(0 0 1u 0 1.01u {vdd})
Ren ensrc en 1k
Vref vrefs 0 0.6
Iib 0 ibias 1u
Rib ibias 0 100meg

Xcore vin 0 en vrefs vfb vout vout g2 ibias enh enb mustep_core

* Next stages: Mp2 on g2, the divider's 8.6 uA from vout, the output capacitor and a 0.1 mA load
XMp2 vout g2 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=100 ad=145 as=148 pd=1029 ps=1049.6
Rtop vout vfb 105k
Rbottom vfb 0 70k
Cout vout 0 100p
Iload vout 0 0.1m

.control
save v(vout) i(vsup) v(ibias)
tran 10n 60u 0 50n
meas tran isup avg i(vsup) from=40u to=60u
meas tran vbias avg v(ibias) from=40u to=60u
meas tran vout_v avg v(vout) from=40u to=60u
* the core's own current: the supply less the load, the divider and what ibias returns
let core_iq = (-isup - 0.1e-3 - vout_v/175e3 + 1e-6 - vbias/100e6)*1e6
let core_vout = vout_v
echo "core_vout_v = $&core_vout"
echo "core_iq_ua = $&core_iq"
.endc
.end
