korsense front-end noise, DAC frozen at mid code and at the code of +30 uA
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/dac.spice
.param dac_code = 4

* supply and bench bias current
vdd vdd 0 {vdd}
ibias vdd ibias_pin 10u
rbias_source vdd ibias_pin 10meg noisy=0

* sense input: the noise input source, with the replica's 1 MOhm and 1 pF per pin
iin iinn iinp dc 0 ac 1
rinp iinp 0 1meg noisy=0
rinn iinn 0 1meg noisy=0
cinp iinp 0 1p
cinn iinn 0 1p

xtermination iinp iinn vcm 0 termination
xintegrator1 iinp iinn vg1p vg1n v1p v1n vocm1 ib1 vdd 0 integrator1
xintegrator2 v1p v1n v2p v2n vocm2 ib2 vdd 0 integrator2
xbias ibias_pin vcm vocm1 vocm2 ib1 ib2 iref dacg daccas isink vdd 0 bias

* ladder current taken by a diode as the ladder would
xladder_load iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC frozen at dac_code, and DC servos in place of the modulator loop
.include benches/dac_freeze.inc
xservo1 v1p v1n vg1p vg1n dc_servo transconductance=1m
* The second servo drives int2's own virtual grounds. Driving V1 instead fought the first servo at
* codes away from mid scale and railed int2, which turned one of opamp1's output stages off.
xservo2 v2p v2n xintegrator2.vg2p xintegrator2.vg2n dc_servo transconductance=100u

.control
set num_threads=1

* Input current noise over the band, referred to volts on the specification's scale (10 kOhm,
* 0.5 V at 50 uA), at mid code and then at +30 uA with the DAC at code 6. Every figure is an
* estimate from .noise, because ngspice has no periodic noise analysis.
op
let vg1_cm = (v(vg1p) + v(vg1n)) / 2
echo "vg1_cm_v = $&vg1_cm"
let dac_reference_margin_v = v(dacg) - v(xbias.sourcedac) - @m.xbias.xndac.msky130_fd_pr__nfet_01v8[vdsat]
echo "dac_reference_margin_v = $&dac_reference_margin_v"
noise v(v1p, v1n) iin dec 40 1 40k
* density on the 10 kOhm scale for the datasheet's plot
setplot noise1
let density_10k = inoise_spectrum * 10e3
wrdata input_noise_density_mid.txt density_10k
setplot noise2
let mid = 1e6 * inoise_total * 10e3
echo "input_noise_mid_uv = $&mid"
set mid_uv = "$&mid"
noise v(v1p, v1n) iin lin 2 300 10k
setplot previous
let spot_mid = 1e9 * inoise_spectrum * 10e3
let spot = spot_mid[1]
let spot_low = spot_mid[0]
echo "density_mid_nv_10k = $&spot"
set mid_300_nv = "$&spot_low"
set mid_10k_nv = "$&spot"

alterparam dac_code = 6
reset
alter iin dc = 30u
op
let vg1_cm_30 = (v(vg1p) + v(vg1n)) / 2
echo "vg1_cm_30ua_v = $&vg1_cm_30"
noise v(v1p, v1n) iin dec 40 1 40k
let high = 1e6 * inoise_total * 10e3
echo "input_noise_30ua_uv = $&high"
set high_uv = "$&high"
noise v(v1p, v1n) iin lin 2 300 10k
setplot previous
let spot_30ua = 1e9 * inoise_spectrum * 10e3
let spot_high = spot_30ua[1]
echo "density_30ua_nv_10k = $&spot_high"

* the row takes the worse code, and the spot densities come from the same code
let input_noise = $mid_uv
let at_30ua = $high_uv
let density_300hz_nv = $mid_300_nv
let density_10khz_nv = $mid_10k_nv
if at_30ua > input_noise
  let input_noise = at_30ua
  let density_300hz_nv = spot_30ua[0]
  let density_10khz_nv = spot_30ua[1]
end
echo "input_noise_uv = $&input_noise"
echo "density_300hz_nv = $&density_300hz_nv"
echo "density_10khz_nv = $&density_10khz_nv"

* Flicker corner of a white-plus-1/f fit through the two spot densities. A spectrum that does not
* fall from 300 Hz to 10 kHz, or a corner above about 10 kHz, has no such fit, and then no figure
* is printed.
let ratio = (density_300hz_nv / density_10khz_nv)^2
let denominator = 1 / 300 - ratio / 10e3
if ratio > 1
  if denominator > 0
    let flicker_corner_hz = (ratio - 1) / denominator
    echo "flicker_corner_hz = $&flicker_corner_hz"
  end
end
.endc
.end
