Mustep enlevel: output against the enable pin's high level, vin at the corner's supply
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

XDUT vin 0 en vref ibias vout vout rst_n sclk sdi ld sdo mustep
Iload vout 0 1m

* warm start of the DC sweeps (note on bench traps)
Awarm [sup] [warm] warm_bridge
.model warm_bridge adc_bridge

.control
* The bridge would lower trtol from 7 to 1 for every transient.
set xtrtol=7
* Each level starts the regulator from the off state, so the wake-up detector and the
* holds come up as they do in use; the output is read once it has settled.
save v(vout) v(xdut.xanalog.enh)
let supply = @vsup[dc]
let levels = vector(4)
let levels[0] = 1.2
let levels[1] = 1.62
let levels[2] = 1.75
let levels[3] = supply
let worst = 0
foreach load 1m 20m
  alter iload dc = $load
  let errors = vector(4)
  let k = 0
  while k < 4
    let level = levels[k]
    alter @ven[pwl] = [ 0 0 1u 0 1.01u $&level ]
    tran 10n 40u 0 50n
    meas tran settled avg v(vout) from=30u to=40u
    let errors[k] = 100*(settled - 1.5)/1.5
    let k = k + 1
  end
  let k = 0
  foreach name 1p2v 1p62v 1p75v vin
    let value = errors[k]
    echo "error_en_{$name}_{$load}_pct = $&value"
    let shift = abs(errors[k] - errors[3])
    if shift > worst
      let worst = shift
    end
    let k = k + 1
  end
end
echo "en_level_shift_pct = $&worst"

* switching level of the enable buffer
alter iload dc = 1m
* a warm-started point stops within reltol of the last one, which moves a crossing
option reltol=1e-5
dc ven 0 1.2 5m
option reltol=1e-3
let half = supply/2
meas dc en_threshold when v(xdut.xanalog.enh)=$&half cross=1
echo "en_threshold_v = $&en_threshold"
.endc
.end
