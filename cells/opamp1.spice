* korsense opamp1
.subckt opamp1 VINP VINN VOUTP VOUTN VOCM IB VDD VSS

* bias mirrors
* NMOS mirror units at 0.83 uA/um and L = 8 (gm/ID 8 at tt), for the fold sinks' flicker noise
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmb1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmb2 pc IB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS mirror units at 0.5 uA/um, L = 1 (gm/ID 17 at ss_cold, so VDSAT is 0.1 V)
xmbp pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbp2 nc pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* narrow cascode gate diodes leave 0.3 V on the top sources and 0.4 V on the fold sinks. The PMOS
* one sets pc, which shares the headroom between its NMOS feed (xmb2) and the top sources: at
* ss_cold, W = 1.2 left xmb2 in triode, and W = 3 leaves 74 mV to xmb2 and 47 mV to xm7.
xmbpc pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbnc nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, 50 uA each
* Flicker noise sets the gate area: 200 um2 a side gives 2.2 uV each at the input (ss_hot, +30 uA),
* where the 300/0.15 pair gave 4.2. A standard pfet_01v8 any longer than 0.15 needs 0.1 V more VSG
* at ss_cold, which the tail does not have, so the pair is low-threshold, at 0.125 uA/um in weak
* inversion. The tail keeps 0.46 V at ss_cold. The bulk sits on the tail node to avoid body effect.
xmt tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xm1 foldp VINP tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58
xm2 foldn VINN tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58

* fold sinks, 52 uA fixed plus 20 uA from the CMFB
* The CMFB range of 0 to 40 uA covers the mirror errors at every corner, and the tail losing
* current at ss_cold with a 0.7 V input.
* Their flicker noise falls with gate area at a fixed W/L: 5.4 uV each at L = 4, 2.7 at L = 8 and
* 1.7 at L = 12 (at the input, ss_hot, +30 uA). W = 93.2 rather than 90 takes the 2 uA that the
* pair and top sources carry above their nominal at tt, so the CMFB pair splits its tail evenly
* there and the output common mode sits on VOCM1. Their ratio to the L = 8 units moves a little
* over the corners, which the CMFB takes up (the common mode stays within 12 mV).
xm3p foldp IB VSS VSS sky130_fd_pr__nfet_01v8 w=93.2 l=12 ad=27.028 as=27.028 pd=186.98 ps=186.98
xm3n foldn IB VSS VSS sky130_fd_pr__nfet_01v8 w=93.2 l=12 ad=27.028 as=27.028 pd=186.98 ps=186.98
* CMFB sinks, copies of the CMFB diodes below
xm4p foldp cmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
xm4n foldn cmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58

* cascodes, 25 uA, NMOS at 1 uA/um and PMOS at 1 uA/um
* The fold node is not a high impedance, so the NMOS cascodes' own flicker noise reaches the
* output. At 12/0.5 they gave 6.6 uV each at ff_cold, so they are 24/1. The PMOS ones stay at
* L = 0.5 for low capacitance at o1.
xm5p o1p nc foldp VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm5n o1n nc foldn VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6p o1p pc topp VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm6n o1n pc topn VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* top sources, 25 uA, PMOS mirror units
xm7p topp pb VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm7n topn pb VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* output stage, 100 uA each
* NMOS at 6 uA/um and L = 0.25 (gm/ID 15 at tt) for a high second pole
xm8p VOUTP o1p VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm8n VOUTN o1n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm9p VOUTP pb VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xm9n VOUTN pb VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* Miller compensation
* Cc = 1.82 pF sets 51 MHz loaded GBW at ss_hot. Rz of about 4 kOhm is well above 1/gm of
* the output stage and puts a left-half-plane zero near the loop crossover, which buys back the phase
* lost to the input capacitance in the integrator's feedback factor. With the 400/0.5 input pair
* the 1.27 pF and 3.3 kOhm of the 300/0.15 pair left 47.5 deg. ff_hot and ss, 105 C with the
* passives low are the tightest corners.
xccp o1p zp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn o1n zn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrzp zp VOUTP VSS sky130_fd_pr__res_high_po w=1 l=11
xrzn zn VOUTN VSS sky130_fd_pr__res_high_po w=1 l=11

* CMFB sense, about 100 kOhm and 200 fF per side, the capacitors well above the error pair gate
xrsp VOUTP cms VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrsn VOUTN cms VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcsp VOUTP cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn VOUTN cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CMFB amplifier, 20 uA a side
* A PMOS pair, because an NMOS pair has no headroom at a 0.6 V reference. The pair's sources sit
* one VSG above VOCM1, and its drains must stay a VDSAT above the diodes. A standard pfet_01v8 pair
* needs 0.93 V of VSG at ss_cold, which leaves the tail in triode, so the pair is low-threshold.
* The low-threshold VSG falls from 0.73 V at ss_cold to 0.33 V at ff_hot, and L = 0.7 keeps it
* there (0.15 V at L = 0.35 put the pair in triode), while the tail keeps 0.15 V of margin at ss_cold.
xmct cmt pb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmc1 cmc cms cmt cmt sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc2 cmd VOCM cmt cmt sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Low-threshold diodes at 0.55 uA/um need 0.49 V at ff_hot, where a 12/4 nfet_01v8 needs 0.73 V.
* L = 3 sets the sinks' flicker noise (1.5 uV each at the input, ss_hot at +30 uA), and the three
* gates on cmc still leave the CMFB loop 75 deg.
xmcd1 cmc cmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmcd2 cmd cmd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
.ends opamp1
