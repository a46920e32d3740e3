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
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator at 20 mA
XDUT vin 0 en vref ibias vout vout mustep
Iload vout 0 dc 20m

.control
set wr_singlescale
set wr_vecnames
noise v(vout) vsup dec 20 10k 10meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let total = onoise_total*1e6
echo "noise_uvrms = $&total"
* the divider's own share, so a silent resistor model shows up
let divider = sqrt(onoise_total_r.xdut.xdiv.xr1.rbody^2 + onoise_total_r.xdut.xdiv.xr2.rbody^2 + onoise_total_r.xdut.xdiv.xr3.rbody^2 + onoise_total_r.xdut.xdiv.xr4.rbody^2 + onoise_total_r.xdut.xdiv.xr5.rbody^2)*1e6
echo "divider_noise_uvrms = $&divider"
* a silent resistor model would drop about 90 uV from the total, so the run is voided
if divider < 10
  echo "noise: the divider resistors make no noise"
  let void = silent_divider
end
.endc
.end
