Error amplifier block bench
.include ip/mustep_ea.spice
.include ip/mustep_mp1.spice
.include ip/mustep_dynbias.spice

* Supply, enable and bias
Vin vin 0 {vdd}
Vmeter vin vin_ea 0
Venable en 0 {vdd}
Ibias 0 ibias 1u
Rbias ibias 0 100meg
Vsense vsense 0 1.5

* Inputs
Vreference reference 0 0.6
Rreference reference vrefs 10k
Vfeedback feedback 0 dc 0.6 ac 1
Rfeedback feedback vfb 10k

Xea vin_ea 0 en vrefs vfb vsense g1 ibias ithr vcas enh enb pbias mustep_ea
* its dynamic bias, the replica's gate on the same g1
Xdyn vin_ea 0 g1 vcas ibias pbias mustep_dynbias

* Mp1 with its sense path as the load
Vout vout 0 1.5
Xmp1 vin g1 vout vcas isense mustep_mp1
* 4/1 in 2 fingers: the sense stage's mirror diode
XMsense isense isense 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 1/1: the sense stage's threshold diode
XMthreshold ithr ithr vin vin sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Core wire loads
Cg1 g1 0 20f
Cvcas vcas 0 10f
Cisense isense 0 10f

.control
save v(g1) v(vfb) i(vout) i(vmeter)

* Output range, Mp1 on g1
dc vfeedback 0.3 0.9 10m
meas dc g1_top max v(g1)
meas dc g1_bottom min v(g1)
meas dc coarse when i(vout)=1m
let g1_max_v = g1_top
let g1_min_v = g1_bottom
echo "g1_max_v = $&g1_max_v"
echo "g1_min_v = $&g1_min_v"

* Balance: vfb where Mp1 carries 1 mA
* Bisect with single operating points, because a fine dc sweep of vfb needs gmin
* stepping at most points and runs ten times longer.
let low = coarse - 10m
let high = coarse + 10m
set low = $&low
set high = $&high
repeat 30
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vfeedback dc = $middle
  op
  if i(vout) > 1m
    set low = $middle
  else
    set high = $middle
  end
  destroy $curplot
end
op
let ea_offset_mv = (v(vfb) - 0.6) * 1000
let ea_iq_ua = i(vmeter) * 1e6
let mp1_ma = i(vout) * 1e3
echo "ea_offset_mv = $&ea_offset_mv"
echo "ea_iq_ua = $&ea_iq_ua"
echo "mp1_ma = $&mp1_ma"

* Open-loop response at balance
ac dec 20 10 1g
let gain_db = db(v(g1) / v(vfb))
meas ac gain_10hz find gain_db at=10
meas ac unity when gain_db=0 cross=1
let ea_gain_db = gain_10hz
let ea_ugf_mhz = unity / 1e6
echo "ea_gain_db = $&ea_gain_db"
echo "ea_ugf_mhz = $&ea_ugf_mhz"
.endc

.end
