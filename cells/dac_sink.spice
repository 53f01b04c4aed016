* Common-mode sinks of 4 I_u at the first integrator inputs

.subckt dac_sink IOUTP IOUTN ISINK VSS

* Each sink carries 7.2 uA through a 40 kOhm res_high_po source resistor (0.29 V at tt). With
* gm R near 2.5 the device's own thermal and flicker noise falls by about 12 in power, and the
* resistor's noise is below what an undegenerated sink made, because a sink's noise reaches the
* input through R_T + 2 R1. The 24/6 devices keep a sink over 0.1 V out of triode with +50 uA in
* (20/20 left 4 mV at ss_hot). Larger gate areas cut the flicker part further but load VG1 through
* the channel charge: 40/20 cost opamp1 8 degrees of phase margin at tt. The diode side is
* degenerated the same way.
xdiode ISINK ISINK sd VSS sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsinkp IOUTP ISINK sp VSS sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsinkn IOUTN ISINK sn VSS sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrd sd VSS VSS sky130_fd_pr__res_high_po w=1 l=122
xrp sp VSS VSS sky130_fd_pr__res_high_po w=1 l=122
xrn sn VSS VSS sky130_fd_pr__res_high_po w=1 l=122

.ends dac_sink
