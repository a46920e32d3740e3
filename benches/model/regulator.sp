Mustep model: the regulator on its transistors, for comparison
.include @root@/ip/mustep.spice

* supplies and references, as the stability bench
Vsup sup 0 dc @supply@ ac 0
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 @supply@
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
Vload vout load 0
Iload load 0 dc 0.1m

* warm start, as in the row decks (note on bench traps)
Awarm [sup] [warm] warm_bridge
.model warm_bridge adc_bridge

.control
set wr_singlescale
set wr_vecnames

* loop gain by double injection at each load
foreach load @loads@
  alter iload dc = $load
  op
  let output = v(vout)
  let gate = v(xdut.xanalog.xcore.g1)
  let gate2 = v(xdut.xanalog.g2)
  echo "operating load = $load vout = $&output g1 = $&gate g2 = $&gate2"
  destroy all

  alter vx acmag = 1
  ac dec 20 10 1g
  set vplot = $curplot
  let tv = -v(vout)/v(vsense)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  alter vx acmag = 0

  alter iinj acmag = 1
  ac dec 20 10 1g
  let ti = -i(vx)/i(vy)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  let tv_re = {$vplot}.tv_re
  let tv_im = {$vplot}.tv_im
  wrdata regulator_loop_{$load}.txt tv_re tv_im ti_re ti_im
  alter iinj acmag = 0
  destroy all
end

* line: the output at the lowest and highest supply
* The load is swept up from 0.1 mA at each supply, so every point starts from the last one. An
* operating point solved from scratch at 20 mA and 1.75 V falls back to source stepping on the
* extracted core.
foreach supply 1.75 1.95
  alter vsup dc = $supply
  alter ven dc = $supply
  dc iload 0.1m 20m 0.1m
  let last = length(v(vout)) - 1
  let light = v(vout)[0]
  let full = v(vout)[last]
  echo "line load = 0.1m supply = $supply vout = $&light"
  echo "line load = 20m supply = $supply vout = $&full"
  destroy all
end
alter vsup dc = @supply@
alter ven dc = @supply@

* rejection and noise at full load
alter iload dc = 20m
alter vsup acmag = 1
ac dec 20 1k 100meg
let rejection_re = real(v(vout)/v(vin))
let rejection_im = imag(v(vout)/v(vin))
wrdata regulator_rejection.txt rejection_re rejection_im
destroy all
noise v(vout) vsup dec 20 1k 100meg
setplot noise1
let density = onoise_spectrum
wrdata regulator_noise.txt density
.endc
.end
