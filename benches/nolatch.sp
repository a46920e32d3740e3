Mustep nolatch: the load ramped up to 20 mA and back down, outputs compared at equal loads
.include ip/mustep_core.spice
.include ip/mustep.spice

* supplies and references
Vsup sup 0 {vdd}
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 pwl(0 0 1u 0 1.01u {vdd})
Ren ensrc en 1k
* trim register held in reset, so the divider takes code 16; every pin through 1 kOhm
Rrst rst_n 0 1k
Rsclk sclk 0 1k
Rsdi sdi 0 1k
Rld ld 0 1k
Csdo sdo 0 10f
Iib 0 ibias 1u
Rib ibias 0 100meg

* regulator
XDUT vin 0 en vref ibias vout vout rst_n sclk sdi ld sdo mustep

* Twelve levels up and the same twelve down, 40 us each with 1 us edges. A dwell is long
* against the dynamic bias's filter, so each level is read settled, and the way down starts
* from the state that the way up left.
Iload vout 0 pwl(0 0 40u 0 41u 10u 80u 10u 81u 50u 120u 50u 121u 100u 160u 100u 161u 200u 200u 200u 201u 500u 240u 500u 241u 1m 280u 1m 281u 2m 320u 2m 321u 5m 360u 5m 361u 10m 400u 10m 401u 15m 440u 15m 441u 20m 480u 20m 481u 15m 520u 15m 521u 10m 560u 10m 561u 5m 600u 5m 601u 2m 640u 2m 641u 1m 680u 1m 681u 500u 720u 500u 721u 200u 760u 200u 761u 100u 800u 100u 801u 50u 840u 50u 841u 10u 880u 10u 881u 0)

.control
set xtrtol=7
save v(vout)
tran 20n 960u 0 100n
* level k ends its dwell at 40 + 40k us on the way up and at 920 - 40k us on the way down
let worst = 0
let k = 0
while k < 12
  let up_end = 40u + 40u*k
  let up_start = up_end - 5u
  let down_end = 920u - 40u*k
  let down_start = down_end - 5u
  meas tran up_v avg v(vout) from=$&up_start to=$&up_end
  meas tran down_v avg v(vout) from=$&down_start to=$&down_end
  let shift = 100*abs(up_v - down_v)/1.5
  if shift > worst
    let worst = shift
  end
  let k = k + 1
end
echo "latch_diff_pct = $&worst"
.endc
.end
