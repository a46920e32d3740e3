Mustep stability: loop gain at the vsense pin and ring-down after a load kick
.include ip/mustep_core.spice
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

* regulator, loop broken between vout and vsense
XDUT vin 0 en vref ibias vout vsense rst_n sclk sdi ld sdo mustep
Vx vout junction dc 0 ac 0
Vy junction vsense dc 0
Iinj 0 junction dc 0 ac 0

* load and kick
Vload vout load 0
Iload load 0 dc 0.1m
Ikick vout 0 dc 0 pulse(0 50u 100n 5n 5n 1 2)

* warm start of the DC sweeps (note on bench traps)
Awarm [sup] [warm] warm_bridge
.model warm_bridge adc_bridge

.control
set wr_singlescale
set wr_vecnames
* The bridge above would lower trtol from 7 to 1 for every transient; xtrtol keeps the default.
set xtrtol=7
* The first AC run at each load keeps its operating point as a plot, and the kick is read from it
* rather than from an op of its own.
option keepopinfo

* switchover current: the load where Mp2 carries a tenth of it
* the core is simulated as its flat extraction, where the EA's nets are xea_fb and xea_s4
save v(vout) v(vsense) i(vx) i(vy) i(vload) @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id] v(xdut.xanalog.xcore.xea_fb) v(xdut.xanalog.xcore.xea_s4)
* A point that starts from the last one stops within reltol of it, which at the default moves the
* crossing by 0.02%; 1e-5 gives the same crossing as a solve from scratch at a few more iterations.
option reltol=1e-5
dc iload 0.2m 4m 20u
option reltol=1e-3
* the kit model reports a PMOS drain current as positive
let mp2 = @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]
let share = mp2/i(vload)
meas dc switch_a when share=0.1 cross=1
let switch_ma = switch_a*1e3
echo "switch_ma = $&switch_ma"
set switch = $&switch_a

* Mp1 current at 20 mA
alter iload dc = 20m
op
let mp1_20 = i(vload) + i(vx) - @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]
let mp1_20ma_ma = mp1_20*1e3
echo "mp1_20ma_ma = $&mp1_20ma_ma"
let sink_vds_20ma_mv = 1e3*(v(xdut.xanalog.xcore.xea_fb) - v(xdut.xanalog.xcore.xea_s4))
echo "sink_vds_20ma_mv = $&sink_vds_20ma_mv"

* loads around the switchover, and 1 mA
let s1 = 0.7*$switch
let s2 = 0.85*$switch
let s3 = 1.0*$switch
let s4 = 1.2*$switch
let s5 = 1.5*$switch
let s6 = 2.0*$switch
let s7 = 2.5*$switch
* no load has no row, but its margin is the lowest, so it is printed as a figure of our own
set loads = ( 0.1m 2m 20m $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 1m 0 )
set tags = ( "0p1ma" "2ma" "20ma" "sw1" "sw2" "sw3" "sw4" "sw5" "sw6" "sw7" "1ma" "0ma" )
set k = 1
foreach tag $tags
  set load = $loads[$k]
  alter iload dc = $load

* voltage injection
  alter vx acmag = 1
  alter iinj acmag = 0
  set before = $curplot
  ac dec 20 10 1g
  set vplot = $curplot
  let tv = -v(vout)/v(vsense)
  let tv_re = real(tv)
  let tv_im = imag(tv)

* The kick is at most a tenth of Mp1's current, so the ring-down stays small-signal;
* at no load Mp1 carries only the divider current.
  setplot previous
  strcmp same $curplot $before
  if $same = 0
    echo "error: the AC run at $tag kept no operating point"
    quit 1
  end
  let mp1 = i(vload) + i(vx) - @m.xdut.xanalog.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]
  let kick = 0.1*mp1
  if kick > 50u
    let kick = 50u
  end
  let kick_ua = kick*1e6
  echo "kick_{$tag}_ua = $&kick_ua"
  alter @ikick[pulse] = [ 0 $&kick 100n 5n 5n 1 2 ]
  destroy $curplot
  setplot $vplot

* current injection
  alter vx acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 1g
  set iplot = $curplot
  setplot previous
  destroy $curplot
  setplot $iplot
  let ti = -i(vx)/i(vy)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  let tv_re = {$vplot}.tv_re
  let tv_im = {$vplot}.tv_im
  wrdata loop_{$tag}.txt tv_re tv_im ti_re ti_im
  alter iinj acmag = 0

* ring-down
  tran 1n 6.1u 90n 1n
  let vout = v(vout)
  wrdata kick_{$tag}.txt vout
  let next = $k + 1
  set k = $&next
end
.endc
.end
