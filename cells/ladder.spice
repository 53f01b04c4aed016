* Current-fed reference ladder, centre servoed to the measured V2 common mode

.subckt ladder T0 T1 T2 T3 T4 T5 T6 T7 CENTRE SERVOIN V2P V2N IREF VDD VSS

* V2 common-mode averager
* 250 kOhm per side and 2 pF, a 0.6 MHz pole. It has resistors of its own because a tap on
* opamp2's CMFB sense would load that loop. W 1 keeps their ratio error small, because that
* error turns V2's differential swing into a common-mode error.
XRAVGP V2P CMSENSE VSS sky130_fd_pr__res_high_po w=1 l=768
XRAVGN V2N CMSENSE VSS sky130_fd_pr__res_high_po w=1 l=768
XCAVG CMSENSE VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* bias input and mirrors
* L 4 NMOS at 0.6 uA/um for mirror accuracy, because the tail's drain sits at only 0.15 to
* 0.41 V over the corners
XMDIODE IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPFEED PGATE IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* top current source, three times IREF
* L 4 PMOS for mirror accuracy. A top unit gives 0.9 % less than its diode at ss_cold, where
* their VSD differ by 0.8 V.
XMPDIODE PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMTOP1 T7 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMTOP2 T7 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMTOP3 T7 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* resistor string
* Two units per 62.5 mV step, 1.08 kOhm each (w 1.41, l 3.5) at the top current, so the
* centre sits between two matched units. The span follows the sheet resistance, as the loop
* expects.
XR0A T0 N0 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR0B N0 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR1A T1 N1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR1B N1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR2A T2 N2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR2B N2 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR3A T3 CENTRE VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR3B CENTRE T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR4A T4 N4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR4B N4 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR5A T5 N5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR5B N5 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR6A T6 N6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XR6B N6 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.5

* centre servo
* The sense device of the pair is the ladder's bottom sink, and the tail is six times IREF, so
* the pair balances when it sinks the top current. A mirror between the pair and the sink
* gave several mV of centre error for every percent of copy error.
XMSENSE T0 SERVOIN TAIL VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMREF REFSIDE CMSENSE TAIL VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* reference side load
* A low-threshold follower on the sensed common mode holds the reference drain 0.25 to 0.36 V
* below the bottom tap at every corner, so the pair's VDS difference hardly moves. A resistor
* load to VDD let that difference swing by 0.5 V and gave 9 mV of centre error at ff_cold.
XMFOLLOW VDD CMSENSE REFSIDE VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58

* tail, six units of IREF
* W 15.6 against the diode's 16 balances the servo at the real top current, 28.9 uA at ss_cold
* (3 % under three units of IREF), where the centre error is then -0.9 mV. The reference
* device, with its lower drain, carries 1.4 uA less than the sense device there.
XMTAIL1 TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=4 ad=4.524 as=4.524 pd=31.78 ps=31.78
XMTAIL2 TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=4 ad=4.524 as=4.524 pd=31.78 ps=31.78
XMTAIL3 TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=4 ad=4.524 as=4.524 pd=31.78 ps=31.78
XMTAIL4 TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=4 ad=4.524 as=4.524 pd=31.78 ps=31.78
XMTAIL5 TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=4 ad=4.524 as=4.524 pd=31.78 ps=31.78
XMTAIL6 TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=4 ad=4.524 as=4.524 pd=31.78 ps=31.78

* tap decoupling
* About 0.8 pF per tap, so the comparators' kickback (a few fC per edge) moves no tap by more
* than a few mV and the span holds in operation.
XCT0 T0 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends ladder
