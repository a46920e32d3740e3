Mustep biasloop: gain round the dynamic-bias loop with the outer loop held
* The regulator is built from its blocks, so that the replica's gate can be taken off g1.
.include ip/mustep_ea.spice
.include ip/mustep_dynbias.spice
.include ip/mustep_sense.spice
.include ip/mustep_mp1.spice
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

* core from its blocks, the replica's gate on gr
Xea vin 0 en vrefs vfb vsense g1 ibias ithr vcas enh enb pbias mustep_ea
Xdyn vin 0 gr vcas ibias pbias mustep_dynbias
Xsense vin 0 enh isense ithr vsense g2 mustep_sense
Xmp1 vin g1 vout vcas isense mustep_mp1
Xmp2 vin g2 vout mustep_mp2
Xdiv vsense vfb 0 vin trim4 trim3 trim2 trim1 trim0 mustep_divider
Xss vin 0 enh enb vref vrefs vout mustep_softstart
Xcout vout 0 mustep_cout
Xtrim ld rst_n sclk sdi sdo trim0 trim1 trim2 trim3 trim4 0 vin mustep_trim

* The outer loop is closed at DC and held above a few mHz: vsense sees vout through 1 TH
* and sits on 1 kF, so at 1 Hz it moves 4e-14 of vout.
Lhold vout vsense 1e12
Chold vsense 0 1e3

* the replica's gate follows g1 at DC, with the test signal in series
Vbreak gr g1 dc 0 ac 1

Iload vout 0 dc 0

.control
save v(g1) v(gr) @m.xea.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xea.xmbp.msky130_fd_pr__pfet_01v8[id]
+ @m.xea.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xea.xm4.msky130_fd_pr__nfet_01v8[vdsat]
set loads = ( 0 0.1m 0.3m 1m 2m 20m )
set tags = ( "0ma" "0p1ma" "0p3ma" "1ma" "2ma" "20ma" )
set k = 1
foreach tag $tags
  alter iload dc = $loads[$k]
  ac lin 1 1 1
  let gain = real(v(g1)/v(gr))
  echo "bias_loop_gain_{$tag} = $&gain"
  echo "bias_loop_gain = $&gain"
  op
  let tail_ua = @m.xea.xmtail.msky130_fd_pr__pfet_01v8[id]*1e6
  let ref_ua = @m.xea.xmbp.msky130_fd_pr__pfet_01v8[id]*1e6
  echo "tail_{$tag}_ua = $&tail_ua"
  echo "ea_ref_{$tag}_ua = $&ref_ua"
  let headroom_mv = 1e3*(@m.xea.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xea.xm4.msky130_fd_pr__nfet_01v8[vdsat])
  echo "sink_headroom_{$tag}_mv = $&headroom_mv"
  destroy all
  let next = $k + 1
  set k = $&next
end
.endc
.end
