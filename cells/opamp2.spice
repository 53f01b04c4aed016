* korsense opamp2
.subckt opamp2 VINP VINN VOUTP VOUTN VOCM IB VDD VSS

* bias mirrors
* NMOS mirror units at 2 uA/um, L = 1 for matching and output resistance (gm/ID 14 at tt)
* The diode is two units of the 2.5 um copies, because a single 5 um device has a lower threshold
* and left xmb1 6 % short at ss_cold. Its drain sits 0.25 V under its gate (xrib), near the
* 0.2 to 0.45 V that its copies see, since in weak inversion DIBL alone moved them by 5 %.
xrib IB ibdrain VSS sky130_fd_pr__res_high_po w=0.35 l=25
xmb0 ibdrain IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xmb1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmb2 pc IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* PMOS mirror units at 0.25 uA/um, L = 1, so the tail keeps VDSAT under 0.1 V at ss_cold
* The diode's drain sits 0.5 V under its gate (xrpb), so its VSD of 0.4 to 0.7 V matches the
* tail's at ss_cold, where the tail has the least.
xrpb pbdrain pb VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmbp pbdrain pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbp2 nc pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode gate diodes at about 8x the cascode density leave about 0.25 V on the devices below.
* The PMOS one shares its headroom with its feed xmb2, which keeps 60 mV at ss_cold with W = 0.7.
xmbpc pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmbnc nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, 20 uA each
* The inputs sit at VOCM1, 0.64 V at ss_cold, where a standard pfet_01v8 pair needs 0.81 V of VSG
* and left the tail 0.175 V (33 of its 40 uA). Low-threshold devices at the shortest L they allow
* need 0.48 V, so the tail keeps 0.48 V there. W = 120 holds the gate area to about 40 um2, so
* the second integrator's feedback-factor pole stays above its crossover.
xmt tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm1 foldp VINP tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm2 foldn VINN tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58

* fold sinks, 30 uA
* Half the tail plus a top source at 10 uA, with W set so that the output common mode sits on
* VOCM2 at tt. The tail still moves from 38 to 44 uA over the corners, which the CMFB takes up.
xm3p foldp IB VSS VSS sky130_fd_pr__nfet_01v8 w=13.8 l=1 ad=4.002 as=4.002 pd=28.18 ps=28.18
xm3n foldn IB VSS VSS sky130_fd_pr__nfet_01v8 w=13.8 l=1 ad=4.002 as=4.002 pd=28.18 ps=28.18

* cascodes, 10 uA, L = 0.5 at 2 uA/um (NMOS) and 1 uA/um (PMOS) for low capacitance at o1
xm5p o1p nc foldp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5n o1n nc foldn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6p o1p pc topp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6n o1n pc topn VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top sources, 10 uA, set by the CMFB alone (2x mirror of its diode, 0.5 uA/um)
xm4p topp cmc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4n topn cmc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output stage, 40 uA each
* NMOS at 6 uA/um and L = 0.25 (gm/ID 15 at tt), loads are PMOS mirror units
xm8p VOUTP o1p VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38
xm8n VOUTN o1n VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38
xm9p VOUTP pb VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm9n VOUTN pb VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Miller compensation
* Cc = 0.98 pF gives at least 26 MHz of loaded GBW (37 MHz at ss_hot with the low-threshold pair),
* so int2's own loop stays five times its unity-gain frequency with RC 25 % low at ff_cold.
* Rz of about 2.3 kOhm nulls the right-half-plane zero.
xccp o1p zp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccn o1n zn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrzp zp VOUTP VSS sky130_fd_pr__res_high_po w=1 l=6
xrzn zn VOUTN VSS sky130_fd_pr__res_high_po w=1 l=6

* CMFB sense, about 100 kOhm and 100 fF per side
xrsp VOUTP cms VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrsn VOUTN cms VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcsp VOUTP cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn VOUTN cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMFB amplifier, 5 uA a side
* An NMOS pair at 0.5 uA/um (gm/ID 21 at tt) on a 0.9 to 1.0 V reference. Low-threshold pair
* and diodes, because at ss_cold the standard diodes need 1.23 V of VSG and left the pair 55 mV
* over VDSAT, and the standard pair left its tail in triode at ss_cold with the passives low.
* The low-threshold top sources match their diodes.
xmct cmt IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc1 cmc cms cmt VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 cmd VOCM cmt VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd1 cmc cmc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd2 cmd cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends opamp2
