* Mustep core: EA, dynamic bias, sense stage, Mp1
.subckt mustep_core vin vss en vrefs vfb vsense vout g2 ibias enh enb

Xea vin vss en vrefs vfb vsense g1 ibias ithr vcas enh enb pbias mustep_ea
Xdyn vin vss g1 vcas ibias pbias mustep_dynbias
Xsense vin vss enh isense ithr vsense g2 mustep_sense
Xmp1 vin g1 vout vcas isense mustep_mp1

.ends mustep_core
