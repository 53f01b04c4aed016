korsense opamp2 loop gain in the second integrator
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/dac.spice
.include cells/flash.spice
.options sparse reltol=1e-4
.param dac_code = 4

* supply, opamp2 on its own source for its current
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}

* bench reference current through its source resistance, into the bias bank
ibias vdd ibias_pin 10u
rbias_source vdd ibias_pin 10meg
xbias ibias_pin vcm ocm1 ocm2 ib1 ib2 iref dacg daccas isink vdd 0 bias

* sense input at zero current, replica's 1 MOhm and 1 pF per pin
rinp iinp 0 1meg
rinn iinn 0 1meg
cinp iinp 0 1p
cinn iinn 0 1p
xterm iinp iinn vcm 0 termination

* DAC at mid code with its clock stopped, and its NMOS sinks
.include benches/dac_freeze.inc

* first integrator drives
xint1 iinp iinn vg1p vg1n v1p v1n ocm1 ib1 vdd 0 integrator1

* second integrator, loop broken at the op-amp inputs
xrc2 v1p v1n vg2p vg2n v2p v2n 0 integrator2_rc
vinjp inp vg2p dc 0 ac 0
vinjn inn vg2n dc 0 ac 0
iinjp 0 inp dc 0 ac 0
iinjn 0 inn dc 0 ac 0
xop2 inp inn v2p v2n ocm2x ib2 vdd2 0 opamp2

* CMFB reference from the bank, with the bench's AC injection in series
vocm2 ocm2x ocm2 dc 0 ac 0

* the flash, clock held low through its driver's resistance
xflash v2p v2n clk th0 th1 th2 th3 th4 th5 th6 th7 iref ocm2 vdd 0 flash
rclk clk 0 1k

* wire loads between blocks, as at the top level
cw_vcm vcm 0 20f
cw_vg1p vg1p 0 15f
cw_vg1n vg1n 0 15f
cw_v1p v1p 0 15f
cw_v1n v1n 0 15f
cw_v2p v2p 0 30f
cw_v2n v2n 0 30f
cw_clk clk 0 50f
cth0 th0 0 2f
cth1 th1 0 2f
cth2 th2 0 2f
cth3 th3 0 2f
cth4 th4 0 2f
cth5 th5 0 2f
cth6 th6 0 2f
cth7 th7 0 2f

.control
set num_threads=1
op
let cm_error_mv = 1000 * ((v(v2p) + v(v2n)) / 2 - v(ocm2))
let supply_ua = -1e6 * i(vdd2)
let vocm2_v = v(ocm2)
let vg2_cm_v = (v(vg2p) + v(vg2n)) / 2
let cmfb_tail_vds = v(xop2.cmt)
let tail_vsd = v(vdd2) - v(xop2.tail)
echo "cm_error_mv = $&cm_error_mv"
echo "supply_ua = $&supply_ua"
echo "vocm2_v = $&vocm2_v"
echo "vg2_cm_v = $&vg2_cm_v"
echo "cmfb_tail_vds_v = $&cmfb_tail_vds"
echo "tail_vsd_v = $&tail_vsd"
let tail_ua = 1e6 * @m.xop2.xmt.msky130_fd_pr__pfet_01v8[id]
echo "tail_ua = $&tail_ua"

* saturation margins (VDS - VDSAT) of every device that is not a diode
let m_xmb1 = @m.xop2.xmb1.msky130_fd_pr__nfet_01v8[vds] - @m.xop2.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
let m_xmb2 = @m.xop2.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xop2.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
let m_xmbp2 = @m.xop2.xmbp2.msky130_fd_pr__pfet_01v8[vds] - @m.xop2.xmbp2.msky130_fd_pr__pfet_01v8[vdsat]
let m_xmt = @m.xop2.xmt.msky130_fd_pr__pfet_01v8[vds] - @m.xop2.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let m_xm1 = @m.xop2.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xop2.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xm2 = @m.xop2.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xop2.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xm3p = @m.xop2.xm3p.msky130_fd_pr__nfet_01v8[vds] - @m.xop2.xm3p.msky130_fd_pr__nfet_01v8[vdsat]
let m_xm3n = @m.xop2.xm3n.msky130_fd_pr__nfet_01v8[vds] - @m.xop2.xm3n.msky130_fd_pr__nfet_01v8[vdsat]
let m_xm4p = @m.xop2.xm4p.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xop2.xm4p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xm4n = @m.xop2.xm4n.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xop2.xm4n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xm5p = @m.xop2.xm5p.msky130_fd_pr__nfet_01v8[vds] - @m.xop2.xm5p.msky130_fd_pr__nfet_01v8[vdsat]
let m_xm5n = @m.xop2.xm5n.msky130_fd_pr__nfet_01v8[vds] - @m.xop2.xm5n.msky130_fd_pr__nfet_01v8[vdsat]
let m_xm6p = @m.xop2.xm6p.msky130_fd_pr__pfet_01v8[vds] - @m.xop2.xm6p.msky130_fd_pr__pfet_01v8[vdsat]
let m_xm6n = @m.xop2.xm6n.msky130_fd_pr__pfet_01v8[vds] - @m.xop2.xm6n.msky130_fd_pr__pfet_01v8[vdsat]
let m_xm8p = @m.xop2.xm8p.msky130_fd_pr__nfet_01v8[vds] - @m.xop2.xm8p.msky130_fd_pr__nfet_01v8[vdsat]
let m_xm8n = @m.xop2.xm8n.msky130_fd_pr__nfet_01v8[vds] - @m.xop2.xm8n.msky130_fd_pr__nfet_01v8[vdsat]
let m_xm9p = @m.xop2.xm9p.msky130_fd_pr__pfet_01v8[vds] - @m.xop2.xm9p.msky130_fd_pr__pfet_01v8[vdsat]
let m_xm9n = @m.xop2.xm9n.msky130_fd_pr__pfet_01v8[vds] - @m.xop2.xm9n.msky130_fd_pr__pfet_01v8[vdsat]
let m_xmct = @m.xop2.xmct.msky130_fd_pr__nfet_01v8[vds] - @m.xop2.xmct.msky130_fd_pr__nfet_01v8[vdsat]
let m_xmc1 = @m.xop2.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xop2.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_xmc2 = @m.xop2.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xop2.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cmfb_pair_margin = m_xmc1
if m_xmc2 < cmfb_pair_margin
  let cmfb_pair_margin = m_xmc2
end
echo "tail_margin_v = $&m_xmt"
echo "cmfb_pair_margin_v = $&cmfb_pair_margin"
echo "cmfb_tail_margin_v = $&m_xmct"
let tightest_margin = 10
set tightest_device = none
foreach device xmb1 xmb2 xmbp2 xmt xm1 xm2 xm3p xm3n xm4p xm4n xm5p xm5n xm6p xm6n xm8p xm8n xm9p xm9n xmct xmc1 xmc2
  let margin = m_$device
  if margin < tightest_margin
    let tightest_margin = margin
    set tightest_device = $device
  end
end
echo "tightest_margin_v = $&tightest_margin"
echo "tightest device: $tightest_device"

* voltage injection, differential
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 50 10k 3g
let tv = -(v(vg2p) - v(vg2n)) / (v(inp) - v(inn))
let gain = db((v(v2p) - v(v2n)) / (v(inp) - v(inn)))
let phase = 180 / pi * ph((v(v2p) - v(v2n)) / (v(inp) - v(inn)))
* GBW as gain times frequency at 5 MHz, where the gain falls at 20 dB/decade;
* the unity-gain crossing is printed too, but the Miller zero pushes it out.
meas ac gain5 find gain at = 5e6
let gbw_mhz = 5 * 10 ^ (gain5 / 20)
echo "gbw_mhz = $&gbw_mhz"
meas ac funity when gain = 0 fall = 1
let unity_gain_mhz = funity / 1e6
echo "unity_gain_mhz = $&unity_gain_mhz"
* second pole of a two-pole equivalent, from the open-loop phase at 100 MHz, near the loop
* crossovers; a phase search can run off the sweep where the Miller zero holds the phase up
meas ac phase100 find phase at = 100e6
let lag = -phase100 - 90
if lag > 0
  let pole2_mhz = 100 / tan(lag * pi / 180)
  echo "pole2_mhz = $&pole2_mhz"
else
  echo "open-loop phase above -90 degrees at 100 MHz, no pole2_mhz"
end

* current injection, differential
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 50 10k 3g
let ireturn = (i(vinjp) - i(vinjn)) / 2
let ti = ireturn / (1 - ireturn)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * ph(loop)
meas ac fc when loopdb = 0 fall = 1
meas ac fclast when loopdb = 0 cross = last
meas ac phc find loopph at = fc
let pm_deg = 180 + phc
let fc_mhz = fc / 1e6
* One crossing only, and a lagging phase. A phase in (0, 180] at the crossing is a lag of more
* than 180 degrees or a lead, and either way no margin is printed.
if (phc > 0) | (abs(fclast - fc) > 1e-3 * fc)
  echo "loop crossing not unique or phase not lagging, no pm_deg"
else
  echo "pm_deg = $&pm_deg"
end
echo "loop_crossover_mhz = $&fc_mhz"

* common-mode loop, injected in series with the CMFB reference gate
* With a differential error amplifier this equals series injection at the sense gate.
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vocm2[acmag] = 1
ac dec 50 10k 3g
let cmloop = v(xop2.cms) / (v(ocm2x) - v(xop2.cms))
let cmdb = db(cmloop)
let cmph = 180 / pi * ph(cmloop)
meas ac cmfc when cmdb = 0 fall = 1
meas ac cmfclast when cmdb = 0 cross = last
meas ac cmphc find cmph at = cmfc
let cm_pm_deg = 180 + cmphc
let cm_fc_mhz = cmfc / 1e6
if (cmphc > 0) | (abs(cmfclast - cmfc) > 1e-3 * cmfc)
  echo "common-mode crossing not unique or phase not lagging, no cm_pm_deg"
else
  echo "cm_pm_deg = $&cm_pm_deg"
end
echo "cm_crossover_mhz = $&cm_fc_mhz"
.endc
.end
