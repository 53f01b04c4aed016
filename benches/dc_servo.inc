* DC servo round an integrator for block benches

* The servo stands in for the modulator loop, which sets an integrator's DC through the quantizer.
* It acts below 1 mHz, so it leaves the band alone, and it makes no noise of its own.
.subckt dc_servo SENSEP SENSEN DRIVEP DRIVEN transconductance=1m
esense in 0 SENSEP SENSEN 1
rfilter in filtered 1meg noisy=0
cfilter filtered 0 1000
gdrivep DRIVEP 0 filtered 0 {transconductance}
gdriven 0 DRIVEN filtered 0 {transconductance}
.ends dc_servo
