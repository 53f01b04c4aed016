* Bias bank: mirrors from the bench current, VCM follower, VOCM references, DAC biases

.subckt bias IBIAS VCM VOCM1 VOCM2 IB1 IB2 IREF DACG DACCAS ISINK VDD VSS

* NMOS mirrors in 2/8 fingers of 0.1 uA, with m for the ratios so that every finger has the
* same width (narrow-width threshold shifts skewed a wider 7.2 uA copy by several percent).
* mult repeats m because the kit scales its mismatch draw by mult only. The DAC reference
* sink works with its drain on the gate line, near 0.2 V at ss_cold, and loses about 2.5 %
* there to DIBL even at L = 8 (7 % at L = 2). It keeps the nominal 72 fingers, so the unit
* current is 0.6 % low at tt and 3 % low at ss_cold. With 73 the tt gain error of the whole
* modulator reached 2 %.
xnin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=100 mult=100
xnmaster pmaster IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=100 mult=100
xndac DACG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=72 mult=72
xncas DACCAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=48 mult=48
* the tail only needs to be near 20 uA, so it uses wider fingers
xntail VCM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=50 mult=50

* PMOS master and sourced outputs in 2/1 fingers of 0.4 uA (vdsat near 0.12 V, so the
* outputs comply up to VDD - 0.3 V)
xpmaster pmaster pmaster VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25
xpib1 IB1 pmaster VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25
xpib2 IB2 pmaster VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25
xpiref IREF pmaster VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25
xpisink ISINK pmaster VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18 mult=18
xpfollow follow pmaster VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25
xpocm VOCM2 pmaster VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25

* VCM follower. The replica runs at the follower's current density on 55 kOhm, so VCM
* follows 10 uA times that resistor. A 20 uA tail lets it sink the DAC and sink mismatch.
xreplica follow follow vcmref VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrvcm vcmref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55.2
xfollower VDD follow VCM VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2

* VOCM references, 10 uA down a res_high_po string (35 k over 60 k)
xrocm2 VOCM2 VOCM1 VSS sky130_fd_pr__res_high_po w=0.35 l=34.3
xrocm1 VOCM1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=59.5

* Cascode gate: 0.38 V of resistor drop below VDD sets the unit VDS, and a replica of the
* cascode at its own current density adds the cascode VSG.
xrcas VDD casref VSS sky130_fd_pr__res_high_po w=0.35 l=78.7
xcasreplica DACCAS DACCAS casref VDD sky130_fd_pr__pfet_01v8 w=5.33 l=0.15 ad=1.5457 as=1.5457 pd=11.24 ps=11.24

* gate line start-up boost
* The gate line carries some 50 pF of unit gates and the 7.2 uA reference needs about 10 us to
* pull it down after power-up. A 2/15 replica of a unit half senses the line against a 0.1 uA
* finger; while the replica is off, the inverter turns on a strong pull-down. The replica carries
* about 0.36 uA at the operating point, so the boost lets go well above it, and the reference
* settles the rest. In operation the pull-down sits at zero gate voltage and only leaks.
xboostsense boostsense DACG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostsink boostsense IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostinvp boostgate boostsense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xboostinvn boostgate boostsense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xboost DACG boostgate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
xcgate DACG VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccas DACCAS VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcocm1 VOCM1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcocm2 VOCM2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends bias
