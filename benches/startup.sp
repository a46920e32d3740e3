Mustep startup: enable edge at full and light load
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and references
Vsup sup 0 {vdd}
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 pwl(0 0 1u 0 1.01u {vdd})
Ren ensrc en 1k
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator, 75 Ohm (20 mA) then 15 kOhm (0.1 mA)
XDUT vin 0 en vref ibias vout vout mustep
Rload vout 0 75

.control
save v(vout)
foreach load 75 15k
  alter rload = $load
  tran 5n 40u 0 20n
* en crosses half the supply 5 ns into its 10 ns edge
  let band = abs(v(vout) - 1.5) - 0.03
  meas tran last_out when band=0 cross=last
  meas tran peak max v(vout)
  let settle = (last_out - 1.005e-6)*1e6
  echo "settle_us = $&settle"
  echo "peak_v = $&peak"
end
.endc
.end
