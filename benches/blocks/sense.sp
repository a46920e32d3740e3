Sense stage block bench
.include ip/mustep_sense.spice
.include ip/mustep_mp2.spice

* Supply, enable and output
Vin vin 0 {vdd}
Venable en 0 {vdd}
Vsense vsense 0 1.5
Vout vout 0 1.5

* Threshold branch of the EA and sense current from the Ms cascode
Ithreshold ithr 0 0.5u
Isense vin isense dc 0

Xsense vin 0 en isense ithr vsense g2 mustep_sense
Xmp2 vin g2 vout mustep_mp2

.control
save v(vin) v(g2) i(vout)

* Mp2 off at zero sense current
op
let g2_off_v = v(g2)
let g2_off_drop_mv = (v(vin) - v(g2)) * 1000
echo "g2_off_v = $&g2_off_v"
echo "g2_off_drop_mv = $&g2_off_drop_mv"

* Sense current sweep
dc isense 0 60u 0.1u
meas dc threshold when i(vout)=100u
meas dc mp2_40ua find i(vout) at=40u
let threshold_ua = threshold * 1e6
let mp2_ma_at_40ua = mp2_40ua * 1e3
echo "threshold_ua = $&threshold_ua"
echo "mp2_ma_at_40ua = $&mp2_ma_at_40ua"
.endc

.end
