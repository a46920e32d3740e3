Mustep twin: two regulators on one reference, one of them switched off and on again
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and one shared reference
Vsup sup 0 {vdd}
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Iiba 0 ibiasa 1u
Riba ibiasa 0 100meg
Iibb 0 ibiasb 1u
Ribb ibiasb 0 100meg

* lane A stays on at full load; lane B goes off at 60 us and on again at 120 us
Vena ensrca 0 pwl(0 0 1u 0 1.01u {vdd})
Rena ensrca ena 1k
Venb ensrcb 0 pwl(0 0 1u 0 1.01u {vdd} 60u {vdd} 60.01u 0 120u 0 120.01u {vdd})
Renb ensrcb enb 1k
* trim register held in reset, so the divider takes code 16; every pin through 1 kOhm
Rrst rst_n 0 1k
Rsclk sclk 0 1k
Rsdi sdi 0 1k
Rld ld 0 1k
Csdoa sdoa 0 10f
Csdob sdob 0 10f

XA vin 0 ena vref ibiasa vouta vouta rst_n sclk sdi ld sdoa mustep
XB vin 0 enb vref ibiasb voutb voutb rst_n sclk sdi ld sdob mustep
Iloada vouta 0 20m
Iloadb voutb 0 20m

.control
save v(vouta) v(voutb) v(vref)
tran 10n 180u 0 50n

* lane A settled with B on, B off, and B on again
meas tran on_before avg v(vouta) from=50u to=59u
meas tran off avg v(vouta) from=110u to=119u
meas tran on_after avg v(vouta) from=170u to=179u
meas tran vref_on avg v(vref) from=50u to=59u
meas tran vref_off avg v(vref) from=110u to=119u

let shift_off = 100*abs(off - on_before)/1.5
let shift_on = 100*abs(on_after - on_before)/1.5
let twin_shift = shift_off
if shift_on > shift_off
  let twin_shift = shift_on
end
let vref_step_mv = (vref_off - vref_on)*1e3
let error_on = 100*(on_before - 1.5)/1.5
let error_off = 100*(off - 1.5)/1.5
echo "lane_a_error_b_on_pct = $&error_on"
echo "lane_a_error_b_off_pct = $&error_off"
echo "vref_step_mv = $&vref_step_mv"
echo "twin_shift_pct = $&twin_shift"
.endc
.end
