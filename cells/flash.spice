* Nine-level flash: ladder and eight comparators

.subckt flash V2P V2N CLK TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 IREF VOCM VDD VSS

* The ladder centre follows the measured V2 common mode, so VOCM is not used inside. The pin
* stays so that the top level keeps its connection list.
* The servo input is a port of the ladder so that its loop bench can break the loop there.
XLADDER T0 T1 T2 T3 T4 T5 T6 T7 CENTRE CENTRE V2P V2N IREF VDD VSS ladder

* comparators
* Comparator i weighs V2P - V2N against Ti - T(7-i), so threshold i sits at (2i - 7)/7 of the
* ladder span T7 - T0. The span is the ladder's bias-bank current through res_high_po and
* follows the sheet resistance; the step is 125 mV at the design current and sheet resistance.
XCMP0 V2P V2N T0 T7 CLK TH0 THB0 VDD VSS comparator
XCMP1 V2P V2N T1 T6 CLK TH1 THB1 VDD VSS comparator
XCMP2 V2P V2N T2 T5 CLK TH2 THB2 VDD VSS comparator
XCMP3 V2P V2N T3 T4 CLK TH3 THB3 VDD VSS comparator
XCMP4 V2P V2N T4 T3 CLK TH4 THB4 VDD VSS comparator
XCMP5 V2P V2N T5 T2 CLK TH5 THB5 VDD VSS comparator
XCMP6 V2P V2N T6 T1 CLK TH6 THB6 VDD VSS comparator
XCMP7 V2P V2N T7 T0 CLK TH7 THB7 VDD VSS comparator

* estimated wire loads
* 20 fF per input line across the eight comparators, 10 fF on the clock spine, 3 fF per tap,
* 2 fF per output to the bridge. Every OUTB carries 4 fF, the same as TH with the bridge's
* input, because OL and OR can both dip before the StrongARM resolves and the lighter side
* of the output latch then wins (13 mV of offset at ff_cold with 1 fF).
CWV2P V2P VSS 20f
CWV2N V2N VSS 20f
CWCLK CLK VSS 10f
CWT0 T0 VSS 3f
CWT1 T1 VSS 3f
CWT2 T2 VSS 3f
CWT3 T3 VSS 3f
CWT4 T4 VSS 3f
CWT5 T5 VSS 3f
CWT6 T6 VSS 3f
CWT7 T7 VSS 3f
CWTH0 TH0 VSS 2f
CWTH1 TH1 VSS 2f
CWTH2 TH2 VSS 2f
CWTH3 TH3 VSS 2f
CWTH4 TH4 VSS 2f
CWTH5 TH5 VSS 2f
CWTH6 TH6 VSS 2f
CWTH7 TH7 VSS 2f
CWTHB0 THB0 VSS 4f
CWTHB1 THB1 VSS 4f
CWTHB2 THB2 VSS 4f
CWTHB3 THB3 VSS 4f
CWTHB4 THB4 VSS 4f
CWTHB5 THB5 VSS 4f
CWTHB6 THB6 VSS 4f
CWTHB7 THB7 VSS 4f

.ends flash
