* Bias bank: mirrors from the bench current, VCM follower, VOCM references, DAC biases

.subckt bias IBIAS VCM VOCM1 VOCM2 IB1 IB2 IREF DACG DACCAS ISINK VDD VSS
.param degeneration = 10k

* NMOS mirrors in 2/8 fingers of 0.1 uA, with m for the ratios so that every finger has the
* same width (narrow-width threshold shifts skewed a wider 7.2 uA copy by several percent).
* mult repeats m because the kit scales its mismatch draw by mult only.
* Every mirror has a res_high_po source resistor scaled to its current, so all sources sit at
* 0.10 V at tt (0.085 to 0.12 V over the corners). The resistors set the DAC reference's noise:
* undegenerated, the shot-like channel noise of xndac and xnin moved the whole gate line and gave
* 31 uV at +30 uA. The drop is limited by xndac, whose drain is the gate line at 0.21 V at
* ss_cold. At 12 kOhm it kept 24 mV over VDSAT there and lost 3 % of unit current at 1.58 V;
* at 10 kOhm it keeps 45 mV and loses 1.6 %. Twice the fingers in every mirror would lower VDSAT
* by 10 mV, but IBIAS would carry twice the gate capacitance and the gate line would settle 2.5 us
* later at power-up.
xnin IBIAS IBIAS sourcein VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=100 mult=100
xnmaster pmaster IBIAS sourcemaster VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=100 mult=100
* xndac sinks the current of twelve reference units (21.6 uA), the array's four and eight here
xndac DACG IBIAS sourcedac VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=216 mult=216
xncas DACCAS IBIAS sourcecas VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=48 mult=48
* The tail only needs to be near 25 uA. Its 4/4 fingers have a third of the old 8/8 gate area,
* because the degenerated diode charges IBIAS more slowly at power-up.
xntail VCM IBIAS sourcetail VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=67 mult=67

* source resistors, w = 1, 325 Ohm/sq and 380 Ohm of heads
xrsourcein sourcein VSS VSS sky130_fd_pr__res_high_po w=1 l={(degeneration - 380) / 325}
* The master's resistor also carries the boost sink. It is 0.7 % short of the ratio, so pmaster
* carries 10.06 to 10.2 uA, near the 10.0 to 10.3 uA that DIBL gave the undegenerated master,
* and VCM and VOCM2 stay within 11 mV of their tuned values at every corner.
xrsourcemaster sourcemaster VSS VSS sky130_fd_pr__res_high_po w=1 l={(degeneration * 100 / 102.7 - 380) / 325}
xrsourcedac sourcedac VSS VSS sky130_fd_pr__res_high_po w=1 l={(degeneration * 100 / 216 - 380) / 325}
xrsourcecas sourcecas VSS VSS sky130_fd_pr__res_high_po w=1 l={(degeneration * 100 / 48 - 380) / 325}
xrsourcetail sourcetail VSS VSS sky130_fd_pr__res_high_po w=1 l={(degeneration * 100 / 260 - 380) / 325}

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

* gate-line reference units
* The gate line's noise at codes away from mid scale is mostly the relative noise of the current
* that xndac sinks, which falls as that current grows. Eight unit copies here, in parallel with the
* array's four reference units and cascoded the same way, triple it without touching the array.
* They carry a systematic offset to the array's reference in layout, which moves every unit alike
* (a gain error), not one unit against another.
xbankrefa bankref0 DACG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 mult=8
xbankrefb bankref1 DACG bankref0 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 mult=8
xbankrefcas DACG DACCAS bankref1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8

* gate line start-up boost
* The gate line carries some 85 pF of unit gates, the array's and the reference units above, and
* the 21.6 uA reference alone would need several microseconds to pull it down after power-up.
* A 2/15 replica of a unit half senses the line against 0.2 uA; while the replica is off, the
* inverter turns on a strong pull-down. The replica could carry
* about 0.36 uA at the operating point, so the boost lets go above it, and the reference settles
* the rest. In operation the pull-down sits at zero gate voltage and only leaks.
* The sink is two fingers on the master's source, so it needs no resistor of its own (one
* finger alone would need 1.2 MOhm). At 0.1 uA the boost let go further from the operating
* point while IBIAS was still rising, and the line settled 0.2 us later.
xboostsense boostsense DACG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostsink boostsense IBIAS sourcemaster VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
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
