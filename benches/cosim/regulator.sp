Mustep cosim: the regulator with its trim register in d_cosim, reset and three codes loaded
.include @root@/ip/mustep_analog.spice

* Plain Newton from the junction defaults never converges on the regulator, so noopiter goes
* straight to gmin stepping.
.option noopiter klu

* supplies and references
Vsup sup 0 @supply@
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 @supply@
Ren ensrc en 1k
Iib 0 ibias 1u
Rib ibias 0 100meg

* register pins, each through 1 kOhm onto its cells' input capacitance
@pins@

* trim register, its inputs at half the supply
Apins [rst_n sclk sdi ld] [rst_n_d sclk_d sdi_d ld_d] pins_in
.model pins_in adc_bridge in_low=@threshold@ in_high=@threshold@ rise_delay=@input_delay@ fall_delay=@input_delay@
Aregister [rst_n_d sclk_d sdi_d ld_d] [sdo_d trim4_d trim3_d trim2_d trim1_d trim0_d] register
.model register d_cosim simulation="ivlng" sim_args=["@register@"] delay=@register_delay@

* register outputs, each with the routed block's delay and edges
@outputs@

* regulator, vsense tied at the load, with the top cell's wire loads on the trim pins
XDUT vin 0 en vref ibias vout vout trim4 trim3 trim2 trim1 trim0 mustep_analog
Cw_trim4 trim4 0 5f
Cw_trim3 trim3 0 5f
Cw_trim2 trim2 0 5f
Cw_trim1 trim1 0 5f
Cw_trim0 trim0 0 5f
Iload vout 0 dc @load@
Csdo sdo 0 @sdo_load@

* temperature as the devices see it
Btemp celsius 0 v = temper

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The bridges lower trtol to 1 for every transient; the settling check covers the default 7.
set xtrtol=7
option reltol=@reltol@
save v(vout) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sdo) v(celsius)
tran @step@ @stop@
let vout_v = v(vout)
let trim4_v = v(trim4)
let trim3_v = v(trim3)
let trim2_v = v(trim2)
let trim1_v = v(trim1)
let trim0_v = v(trim0)
let sdo_v = v(sdo)
let temp_c = v(celsius)
wrdata cosim.txt vout_v trim4_v trim3_v trim2_v trim1_v trim0_v sdo_v temp_c
.endc
.end
