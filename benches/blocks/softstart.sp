Soft-start block bench
.include ip/mustep_softstart.spice

* Supply, reference and enable
Vsupply supply 0 {vdd}
Rsupply supply vin 0.2
Vreference reference 0 0.6
Rreference reference vref 10k
Venable enable 0 pwl(0 0 2u 0 2.01u {vdd} 42u {vdd} 42.01u 0)
Renable enable en 1k

Xsoftstart vin 0 en vref vrefs mustep_softstart

* EA input device as load
Vtail tail 0 1.2
Vfold fold 0 0.3
XMload fold vrefs tail tail sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=10 ad=15.95 as=19.14 pd=112.9 ps=135.48

.control
save v(vrefs) v(en)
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

* Discharge after en at 42 us
meas tran vrefs_off find v(vrefs) at=44u
let vrefs_off_mv = vrefs_off * 1000

echo "rise_us = $&rise_us"
echo "settled_8us_pct = $&settled_8us_pct"
echo "final_error_mv = $&final_error_mv"
echo "vrefs_off_mv = $&vrefs_off_mv"
.endc

.end
