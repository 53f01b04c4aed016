* DAC unit current array, eight units, four reference units and a ring of 24 dummies

.subckt dac_array SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRC6 SRC7 GATE CAS VDD

* Each unit is two 20/15 devices in series, so it acts as one 20/30 device.
* A one-device run gave 1.24 % sigma at L = 4 and 0.65 % at L = 8 for 1.8 uA, so about
* 0.2 % needs L near 30, which is beyond the 20 um model bin. W = 20 keeps the gate line
* above 0.2 V at ss_cold (gm/ID near 9, vdsat 0.15 to 0.2 V).

* reference units
xref0a ref0 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref0b refdrain GATE ref0 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref1a ref1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref1b refdrain GATE ref1 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref2a ref2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref2b refdrain GATE ref2 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref3a ref3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref3b refdrain GATE ref3 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The reference gets its own cascode at the units' current density, so the reference and the
* units see the same VDS. A plain diode reference had about 1 V more VDS and cost 1.5 % of
* unit current.
xrefcas GATE CAS refdrain VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* units
xunit0a mid0 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit0b SRC0 GATE mid0 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit1a mid1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit1b SRC1 GATE mid1 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit2a mid2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit2b SRC2 GATE mid2 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit3a mid3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit3b SRC3 GATE mid3 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit4a mid4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit4b SRC4 GATE mid4 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit5a mid5 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit5b SRC5 GATE mid5 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit6a mid6 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit6b SRC6 GATE mid6 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit7a mid7 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit7b SRC7 GATE mid7 VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Dummy ring: 24 halves around the core, each with drain, gate and source on VDD.
xdummy0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends dac_array
