Mustep model: EA input at balance against the g1 level
* The corner's temperature, or 27 C at the trim point. This line wins over the header's.
.temp @temperature@
* supply, bias and ports
Vin vin 0 @supply@
Venable en 0 @supply@
Ibias 0 ibias 1u
Rbias ibias 0 100meg
Vsense vsense 0 @vout@
Vreference vrefs 0 0.6
Vfeedback vfb 0 0.6
Vgate g1 0 0
Xea vin 0 en vrefs vfb vsense g1 ibias ithr vcas enh enb pbias mustep_ea
* dynamic bias, the replica on the EA's g1 and vcas
Xdyn vin 0 g1 vcas ibias pbias mustep_dynbias

* 1/1: the sense stage's threshold diode
XMthreshold ithr ithr vin vin sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* Bisect with single operating points: the EA pushes current into the held g1 when vfb is high.
foreach gate @gates@
  alter vgate dc = $gate
  set low = 0.55
  set high = 0.65
  repeat 36
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vfeedback dc = $middle
    op
    if i(vgate) > 0
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  echo "balance gate = $gate vfb = $middle"
end
.endc
.end
