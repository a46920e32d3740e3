Soft-start block bench
.include ip/mustep_softstart.spice
.include ip/mustep_cout.spice

* Supply, reference and enable
Vsupply supply 0 {vdd}
Rsupply supply vin 0.2
Vreference reference 0 0.6
Rreference reference vref 10k
* the core's enable buffer, both phases
Venable enable 0 pwl(0 0 2u 0 2.01u {vdd} 42u {vdd} 42.01u 0)
Renable enable enh 1k
Vdisable disable 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 42u 0 42.01u {vdd})
Rdisable disable enb 1k

Xsoftstart vin 0 enh enb vref vrefs vout mustep_softstart

* Output capacitor and pass-device leakage
* 10 kOhm from 1.5 V: 150 uA into a discharged output, twice the pass devices' leakage at ff, 105 C
Xcout vout 0 mustep_cout
Vleak leak 0 1.5
Rleak leak vout 10k

* EA input device as load
Vtail tail 0 1.2
Vfold fold 0 0.3
XMload fold vrefs tail tail sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=10 ad=15.95 as=19.14 pd=112.9 ps=135.48

.control
save v(vrefs) v(enh) i(vreference) v(vout) @m.xsoftstart.xmout.msky130_fd_pr__nfet_01v8[id]
tran 10n 46u 0 10n

* Settled level just before en falls
meas tran vrefs_final find v(vrefs) at=41.9u
let final_error_mv = (0.6 - vrefs_final) * 1000
let level10 = 0.1 * vrefs_final
let level90 = 0.9 * vrefs_final

* Rise after en at 2 us
meas tran time10 when v(vrefs)=$&level10 rise=1 td=2u
meas tran time90 when v(vrefs)=$&level90 rise=1 td=2u
meas tran vrefs_8us find v(vrefs) at=10u
let rise_us = (time90 - time10) * 1e6
let settled_8us_pct = vrefs_8us / vrefs_final * 100

* Output discharge off while enabled
meas tran switch_on find @m.xsoftstart.xmout.msky130_fd_pr__nfet_01v8[id] at=41.9u
let discharge_leak_na = switch_on * 1e9

* Discharge after en at 42 us
meas tran vrefs_off find v(vrefs) at=44u
meas tran vout_off find v(vout) at=44u
let vrefs_off_mv = vrefs_off * 1000
let vout_off_mv = vout_off * 1000

* Reference pin current while disabled, from the source's side
meas tran iref_off find i(vreference) at=45.9u
let vref_off_na = abs(iref_off) * 1e9

echo "rise_us = $&rise_us"
echo "settled_8us_pct = $&settled_8us_pct"
echo "final_error_mv = $&final_error_mv"
echo "vrefs_off_mv = $&vrefs_off_mv"
echo "discharge_leak_na = $&discharge_leak_na"
echo "vout_off_mv = $&vout_off_mv"
echo "vref_off_na = $&vref_off_na"
.endc

.end
