korsense sense-pin voltages at full-scale input
.include cells/integrator1.spice
.include cells/dac.spice

.param full_scale = 50u
.param dac_code = 7

vdd vdd 0 {vdd}
ibias vdd ibias_pin 10u
rbias_source vdd ibias_pin 10meg

* sense replica at +full scale, 1 MOhm and 1 pF per pin
iin iinn iinp dc {full_scale}
rinp iinp 0 1meg
rinn iinn 0 1meg
cinp iinp 0 1p
cinn iinn 0 1p

xtermination iinp iinn vcm 0 termination
xintegrator1 iinp iinn vg1p vg1n v1p v1n vocm1 ib1 vdd 0 integrator1
xbias ibias_pin vcm vocm1 vocm2 ib1 ib2 iref dacg daccas isink vdd 0 bias
xopamp2_load ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xladder_load iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC held at code 7, the code nearest the mean at +50 uA, and a DC servo for the fraction of a
* code that the modulator would average out
.include benches/dac_freeze.inc
xservo v1p v1n vg1p vg1n dc_servo transconductance=1m

.control
set num_threads=1
op
let low = min(v(iinp), v(iinn))
let high = max(v(iinp), v(iinn))
let vg1 = (v(vg1p) + v(vg1n)) / 2
echo "pin_low_v = $&low"
echo "pin_high_v = $&high"
echo "vg1_cm_v = $&vg1"
echo "vcm_v = $&v(vcm)"

* saturation margin of the common-mode sinks
let margin_p = @m.xdac.xsink.xsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xsink.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = @m.xdac.xsink.xsinkn.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xsink.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin = min(margin_p, margin_n)
echo "sink_margin_v = $&sink_margin"
.endc
.end
