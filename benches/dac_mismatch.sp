* dac_mismatch: DAC unit currents at the operating point, outputs held at the first integrator's input level

* The unit current does not depend on which switch carries it, so one operating point gives all
* eight units without a transient: each unit's source line runs through its own 0 V probe into
* its switch cell. The cells, the sinks and the bias bank are the chip's own.

.param vsup={vdd}

vdd vdd 0 {vsup}
vss vss 0 0

* bias bank from the bench current, consumers as their own diodes
iibias vdd ibias 10u
ribias vdd ibias 10meg
xbias ibias vcm vocm1 vocm2 ib1 ib2 iref gate cas isink vdd vss bias
xload1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xload2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xload3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* clock held high through its driver resistance, so every master latch follows its select
vclk clksrc 0 {vsup}
rclk clksrc clk 100

* select pattern of mid code; the slave latches hold either state, which no figure depends on
vselhigh selhigh 0 {vsup}
vsellow sellow 0 0

xarray src0 src1 src2 src3 src4 src5 src6 src7 gate cas vdd dac_array

vprobe0 src0 cell0 0
vprobe1 src1 cell1 0
vprobe2 src2 cell2 0
vprobe3 src3 cell3 0
vprobe4 src4 cell4 0
vprobe5 src5 cell5 0
vprobe6 src6 cell6 0
vprobe7 src7 cell7 0

xcell0 selhigh clk cas idacp idacn cell0 vdd vss dac_cell
xcell1 selhigh clk cas idacp idacn cell1 vdd vss dac_cell
xcell2 selhigh clk cas idacp idacn cell2 vdd vss dac_cell
xcell3 selhigh clk cas idacp idacn cell3 vdd vss dac_cell
xcell4 sellow clk cas idacp idacn cell4 vdd vss dac_cell
xcell5 sellow clk cas idacp idacn cell5 vdd vss dac_cell
xcell6 sellow clk cas idacp idacn cell6 vdd vss dac_cell
xcell7 sellow clk cas idacp idacn cell7 vdd vss dac_cell

vprobesinkp idacp sinkp 0
vprobesinkn idacn sinkn 0
xsink sinkp sinkn isink vss dac_sink

* outputs held at 0.55 V, the VG1 common mode in the modulator
rholdp idacp holdp 100
rholdn idacn holdn 100
vholdp holdp 0 0.55
vholdn holdn 0 0.55

.control
set num_threads=1
op

* units, positive as sourced into the cells
let u0 = i(vprobe0)
let u1 = i(vprobe1)
let u2 = i(vprobe2)
let u3 = i(vprobe3)
let u4 = i(vprobe4)
let u5 = i(vprobe5)
let u6 = i(vprobe6)
let u7 = i(vprobe7)
let mean = (u0 + u1 + u2 + u3 + u4 + u5 + u6 + u7) / 8
let unit_deviation_pct = 100 * (u0 / mean - 1) * sqrt(8 / 7)
let unit_current_ua = 1e6 * mean

* sinks against four units and against each other
let sinkp = i(vprobesinkp)
let sinkn = i(vprobesinkn)
let sink_error_pct = 100 * (sinkp / (4 * mean) - 1)
let sink_mismatch_pct = 100 * (sinkp / sinkn - 1)
let gate_v = v(gate)

* headroom of the gate-line sink and the cascode-line sink, the tightest devices of the bank
let dac_reference_margin_v = v(gate) - v(xbias.sourcedac) - @m.xbias.xndac.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_reference_margin_v = v(cas) - v(xbias.sourcecas) - @m.xbias.xncas.msky130_fd_pr__nfet_01v8[vdsat]

echo "unit_deviation_pct = $&unit_deviation_pct"
echo "unit_current_ua = $&unit_current_ua"
echo "sink_error_pct = $&sink_error_pct"
echo "sink_mismatch_pct = $&sink_mismatch_pct"
echo "gate_v = $&gate_v"
echo "dac_reference_margin_v = $&dac_reference_margin_v"
echo "cascode_reference_margin_v = $&cascode_reference_margin_v"
.endc
.end
