Mustep model: EA admittances at balance
* supply, bias and ports
Vin vin 0 dc @supply@ ac 0
Venable en 0 @supply@
Ibias 0 ibias 1u
Rbias ibias 0 100meg
Vsense vsense 0 dc @vout@ ac 0
Vreference vrefs 0 0.6
Vfeedback vfb 0 dc @vfb@ ac 0
Vgate g1 0 dc @gate@ ac 0
Xea vin 0 en vrefs vfb vsense g1 ibias ithr vcas enh enb pbias mustep_ea
* dynamic bias, the replica on the EA's g1 and vcas
Xdyn vin 0 g1 vcas ibias pbias mustep_dynbias
* Hold the filter's output with 1 F, so the sweep sees the amplifier at the bias its load sets,
* as the loop's band does. ngspice joins a top-level node named after a subcircuit's internal
* node to that node. The bench checks the hold's level against the filter's.
Chold xdyn.nslow 0 1

* 1/1: the sense stage's threshold diode
XMthreshold ithr ithr vin vin sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames

* device transconductances for the offset
op
@devices@

* amplifier reference, and the hold against the filter
let held = v(xdyn.nslow)
let filter = v(xdyn.nrep)
let reference = @m.xea.xmbp.msky130_fd_pr__pfet_01v8[id]
echo "bias held = $&held filter = $&filter reference = $&reference"
destroy all

* admittances with g1 held
foreach port vfeedback vsense vgate vin
  alter $port acmag = 1
  ac dec 20 10 1g
  let vfb_re = real(-i(vfeedback))
  let vfb_im = imag(-i(vfeedback))
  let vs_re = real(-i(vsense))
  let vs_im = imag(-i(vsense))
  let g1_re = real(-i(vgate))
  let g1_im = imag(-i(vgate))
  wrdata ea_y_@tag@_{$port}.txt vfb_re vfb_im vs_re vs_im g1_re g1_im
  alter $port acmag = 0
  destroy all
end
.endc
.end
