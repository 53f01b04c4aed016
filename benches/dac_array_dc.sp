* dac_array_dc: unit currents of the DAC unit array at its operating point, from the bias bank
.include cells/bias.spice

.param vsup={vdd}

vdd vdd 0 {vsup}
vss vss 0 0

* bench reference current and the bank's other consumers (each consumer's own diode)
iibias vdd ibias 10u
ribias vdd ibias 100meg
xbias ibias vcm vocm1 vocm2 ib1 ib2 iref gate cas isink vdd vss bias
xload1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xload2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xload3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xload4 isink isink vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

xarray src0 src1 src2 src3 src4 src5 src6 src7 gate cas vdd dac_array

* Each unit feeds the switch cell's cascode and its conducting switch, as sized in the cell,
* into an output held at 0.55 V; the switch cell's latch is left out because its operating
* point is bistable.
.subckt unit_load src out cas vdd
xcas tail cas src vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch out 0 tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends unit_load
xunit0 src0 out0 cas vdd unit_load
xunit1 src1 out1 cas vdd unit_load
xunit2 src2 out2 cas vdd unit_load
xunit3 src3 out3 cas vdd unit_load
xunit4 src4 out4 cas vdd unit_load
xunit5 src5 out5 cas vdd unit_load
xunit6 src6 out6 cas vdd unit_load
xunit7 src7 out7 cas vdd unit_load
rout0 out0 hold0 100
rout1 out1 hold1 100
rout2 out2 hold2 100
rout3 out3 hold3 100
rout4 out4 hold4 100
rout5 out5 hold5 100
rout6 out6 hold6 100
rout7 out7 hold7 100
vhold0 hold0 0 0.55
vhold1 hold1 0 0.55
vhold2 hold2 0 0.55
vhold3 hold3 0 0.55
vhold4 hold4 0 0.55
vhold5 hold5 0 0.55
vhold6 hold6 0 0.55
vhold7 hold7 0 0.55

.control
set num_threads=1
op
let u0 = i(vhold0)
let u1 = i(vhold1)
let u2 = i(vhold2)
let u3 = i(vhold3)
let u4 = i(vhold4)
let u5 = i(vhold5)
let u6 = i(vhold6)
let u7 = i(vhold7)
let units = vector(8)
let units[0] = u0
let units[1] = u1
let units[2] = u2
let units[3] = u3
let units[4] = u4
let units[5] = u5
let units[6] = u6
let units[7] = u7
let mean = mean(units)
let unit_spread_pct = 100*(vecmax(units) - vecmin(units))/mean
let unit_current_ua = 1e6*mean
let gate_v = v(gate)
echo "unit_spread_pct = $&unit_spread_pct"
echo "unit_current_ua = $&unit_current_ua"
echo "gate_v = $&gate_v"
.endc
.end
