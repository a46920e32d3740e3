Mustep noise: output noise at 20 mA, 10 kHz to 10 MHz
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and references
Vsup sup 0 dc {vdd} ac 1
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

* regulator at 20 mA
XDUT vin 0 en vref ibias vout vout rst_n sclk sdi ld sdo mustep
Iload vout 0 dc 20m

* lone divider unit, so that a silent resistor model voids the run
* The divider is drawn and extracted, so its devices have no fixed names to read their share by.
XRcheck check 0 0 sky130_fd_pr__res_high_po w=1.41 l=155.9
Icheck 0 check dc 1u
Btemp temp 0 v=temper

.control
set wr_singlescale
set wr_vecnames
noise v(vout) vsup dec 20 10k 10meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let total = onoise_total*1e6
echo "noise_uvrms = $&total"

* resistor check, 4kTR over the same band
op
let expected = sqrt(4 * 1.380649e-23 * (v(temp) + 273.15) * v(check) / 1u * (10e6 - 10e3))
set opplot = $curplot
noise v(check) vsup dec 20 10k 10meg 1
setplot noise4
let resistor_noise_ratio = onoise_total / {$opplot}.expected
echo "resistor_noise_ratio = $&resistor_noise_ratio"
if resistor_noise_ratio < 0.5
  echo "noise: the poly resistor makes no noise"
  let void = silent_resistor
end
.endc
.end
