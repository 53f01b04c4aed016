* Feedback DAC frozen at a code, and a DC servo for block benches

* Units below dac_code steer to vg1n, the rest to vg1p, with the clock stopped low. With the clock
* stopped each flip-flop's master latch is bistable and the operating point search drops a
* .nodeset, so each master node is held through 10 kOhm from its select level.
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 0 vg1n vg1p dacg daccas isink vdd 0 dac
vsel0 sel0 0 {dac_code > 0 ? vdd : 0}
vsel1 sel1 0 {dac_code > 1 ? vdd : 0}
vsel2 sel2 0 {dac_code > 2 ? vdd : 0}
vsel3 sel3 0 {dac_code > 3 ? vdd : 0}
vsel4 sel4 0 {dac_code > 4 ? vdd : 0}
vsel5 sel5 0 {dac_code > 5 ? vdd : 0}
vsel6 sel6 0 {dac_code > 6 ? vdd : 0}
vsel7 sel7 0 {dac_code > 7 ? vdd : 0}
rhold0 sel0 xdac.xcell0.m1 10k noisy=0
rhold1 sel1 xdac.xcell1.m1 10k noisy=0
rhold2 sel2 xdac.xcell2.m1 10k noisy=0
rhold3 sel3 xdac.xcell3.m1 10k noisy=0
rhold4 sel4 xdac.xcell4.m1 10k noisy=0
rhold5 sel5 xdac.xcell5.m1 10k noisy=0
rhold6 sel6 xdac.xcell6.m1 10k noisy=0
rhold7 sel7 xdac.xcell7.m1 10k noisy=0

* The servo stands in for the modulator loop, which sets an integrator's DC through the quantizer.
* It acts below 1 mHz, so it leaves the band alone, and it makes no noise of its own.
.subckt dc_servo SENSEP SENSEN DRIVEP DRIVEN transconductance=1m
esense in 0 SENSEP SENSEN 1
rfilter in filtered 1meg noisy=0
cfilter filtered 0 1000
gdrivep DRIVEP 0 filtered 0 {transconductance}
gdriven 0 DRIVEN filtered 0 {transconductance}
.ends dc_servo
