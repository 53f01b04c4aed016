korsense ladder servo loop gain, loop broken at the servo input
.include cells/integrator2.spice
.options sparse reltol=1e-4

* supply and bench bias current through its source impedance
vdd vdd 0 {vdd}
ibias vdd ibias_pin 10u
rbias_source vdd ibias_pin 10meg

xbias ibias_pin vcm vocm1 vocm2 ib1 ib2 iref dacg daccas isink vdd 0 bias

* int2 drives V2 as in the chip; its inputs sit at VOCM1 through 10 kOhm
rv1p vocm1 v1p 10k
rv1n vocm1 v1n 10k
xintegrator2 v1p v1n v2p v2n vocm2 ib2 vdd 0 integrator2

* Bench DC servo for V2's differential, which the modulator loop sets in the chip. It acts
* below 1 Hz, far under the ladder loop's crossover.
eservo servo_in 0 v2p v2n 1
rservo servo_in servo 1meg
cservo servo 0 1
gservop v1p 0 servo 0 100u
gservon 0 v1n servo 0 100u

* ladder, loop broken between the centre tap and the servo input
xladder t0 t1 t2 t3 t4 t5 t6 t7 centre servoin v2p v2n iref vdd 0 ladder
vinj servoin centre dc 0 ac 0
iinj 0 servoin dc 0 ac 0

* comparators as in the flash, clock held low
xcmp0 v2p v2n t0 t7 0 th0 thb0 vdd 0 comparator
xcmp1 v2p v2n t1 t6 0 th1 thb1 vdd 0 comparator
xcmp2 v2p v2n t2 t5 0 th2 thb2 vdd 0 comparator
xcmp3 v2p v2n t3 t4 0 th3 thb3 vdd 0 comparator
xcmp4 v2p v2n t4 t3 0 th4 thb4 vdd 0 comparator
xcmp5 v2p v2n t5 t2 0 th5 thb5 vdd 0 comparator
xcmp6 v2p v2n t6 t1 0 th6 thb6 vdd 0 comparator
xcmp7 v2p v2n t7 t0 0 th7 thb7 vdd 0 comparator

* wire loads of the flash and the top level
cwv2p v2p 0 50f
cwv2n v2n 0 50f
cwt0 t0 0 3f
cwt1 t1 0 3f
cwt2 t2 0 3f
cwt3 t3 0 3f
cwt4 t4 0 3f
cwt5 t5 0 3f
cwt6 t6 0 3f
cwt7 t7 0 3f

.control
set num_threads=1
op
let v2_cm = (v(v2p) + v(v2n)) / 2
let centre_offset_mv = 1000 * (v(centre) - v2_cm)
let v2_cm_error_mv = 1000 * (v2_cm - v(vocm2))
let span_mv = 1000 * (v(t7) - v(t0))
let top_headroom_mv = 1000 * (v(vdd) - v(t7))
echo "centre_offset_mv = $&centre_offset_mv"
echo "v2_cm_error_mv = $&v2_cm_error_mv"
echo "span_mv = $&span_mv"
echo "top_headroom_mv = $&top_headroom_mv"

* voltage injection
alter @vinj[acmag] = 1
ac dec 50 1k 1g
let tv = -v(centre) / v(servoin)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 1g
let ireturn = i(vinj)
let ti = ireturn / (1 - ireturn)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * ph(loop)
meas ac fc when loopdb = 0 fall = 1
meas ac fclast when loopdb = 0 cross = last
meas ac phc find loopph at = fc
meas ac gain_low find loopdb at = 1e3
let pm_deg = 180 + phc
let fc_mhz = fc / 1e6
* One crossing only, and a lagging phase. A phase in (0, 180] at the crossing is a lag of more
* than 180 degrees or a lead, and either way no margin is printed.
if (phc > 0) | (abs(fclast - fc) > 1e-3 * fc)
  echo "loop crossing not unique or phase not lagging, no pm_deg"
else
  echo "pm_deg = $&pm_deg"
end
echo "crossover_mhz = $&fc_mhz"
echo "loop_gain_1k_db = $&gain_low"
.endc
.end
