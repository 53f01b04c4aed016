* Feedback DAC frozen at a code, and the DC servo of the block benches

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

.include dc_servo.inc
