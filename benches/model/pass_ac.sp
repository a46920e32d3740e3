Mustep model: output stage admittances at one operating point
* supply and ports, g2 held where the stage puts it
Vin vin 0 dc @supply@ ac 0
Venable en 0 @supply@
Vgate g1 0 dc @gate@ ac 0
Vg2 g2 0 dc @g2@ ac 0
Vout vout 0 dc @vout@ ac 0
Vsense vsense 0 dc @vout@ ac 0
Vreplica replica 0 dc @vout@ ac 0

* bias branches of the EA
* 0.5/0.25: the EA's vcas diode
XMcascode vcas vcas replica vin sky130_fd_pr__pfet_01v8 W=0.5 L=0.25 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
Icascode vcas 0 0.5u
Ithreshold ithr 0 0.5u

* output stage
Xmp1 vin g1 vout vcas isense mustep_mp1
Xsense vin 0 en isense ithr vsense g2 mustep_sense
Xmp2 vin g2 vout mustep_mp2

.control
set wr_singlescale
set wr_vecnames
op
let mp1_a = i(vout) - @m.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]
let mp2_a = @m.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]
echo "operating mp1_a = $&mp1_a"
echo "operating mp2_a = $&mp2_a"
destroy all
foreach port vgate vg2 vout vsense vreplica vin
  alter $port acmag = 1
  ac dec 20 10 1g
  let g1_re = real(-i(vgate))
  let g1_im = imag(-i(vgate))
  let g2_re = real(-i(vg2))
  let g2_im = imag(-i(vg2))
  let out_re = real(-i(vout))
  let out_im = imag(-i(vout))
  let vs_re = real(-i(vsense))
  let vs_im = imag(-i(vsense))
  wrdata pass_y_@tag@_{$port}.txt g1_re g1_im g2_re g2_im out_re out_im vs_re vs_im
  alter $port acmag = 0
  destroy all
end
.endc
.end
