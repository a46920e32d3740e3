Dynamic bias block bench
.include ip/mustep_dynbias.spice
.include ip/mustep_mp2.spice

* Supply, with the replica on its own meter
Vin vin 0 {vdd}
Vmeter vin vin_replica 0
Vout vout 0 1.5

* Sense mirror output as the drive
Idrive g2 0 dc 0

Xdynbias vin_replica g2 mustep_dynbias
Xmp2 vin g2 vout mustep_mp2

.control
save v(g2) i(vout) i(vmeter)
dc idrive 0 40u 20n
meas dc replica_1ma find i(vmeter) when i(vout)=1m
meas dc replica_20ma find i(vmeter) when i(vout)=20m
let ratio_1ma = 1m / replica_1ma
let ratio_20ma = 20m / replica_20ma
echo "ratio_1ma = $&ratio_1ma"
echo "ratio_20ma = $&ratio_20ma"
.endc

.end
