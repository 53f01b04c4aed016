Real-number model
=================

The real-number model runs the modulator's loop in Verilator, fast enough for spectra of 65536
clocks over many mismatch seeds and corners. The analog part is modelled per side in SystemVerilog
reals, and the chip's own logic (korsense_logic with oes_pointer and oes_rotator, unchanged) picks
the DAC elements, so the model's element selection is exactly the chip's. ``make model`` builds it
into build/model/korsense_model, and korsense/model.py writes its parameter file, runs it and
reads the codes back.

Structure
---------

======================  =================================  ===============================================
module                  file                               role
======================  =================================  ===============================================
korsense_model          model/korsense_model.sv            top: reads the parameter file and plusargs,
                                                           makes CLK, holds the flash, the chip's logic,
                                                           the DAC and the record
analog_loop             model/analog_loop.sv               integrates the loop filter up to each CLK edge
loop_filter             model/loop_filter.sv               both integrators per side: node equations, step
sense_source            model/sense_source.sv              DC, sine and shaped noise current for each step
gaussian_noise          model/gaussian_noise.sv            seeded Gaussian samples
flash_adc               model/flash_adc.sv                 eight comparators, deciding on the rising edge
current_dac             model/current_dac.sv               eight units, SEL latched on the falling edge
korsense_logic          rtl/korsense_logic.sv              the chip's thermometer count, pointer, rotator
model_parameters        model/model_parameters.sv          package: strict reader of file and plusargs
(harness)               model/korsense_model_main.cpp      reset, then a tick for every CLK edge
======================  =================================  ===============================================

Operation
---------

The harness resets the model once the parameter file has been read and then gives a tick for
every edge of CLK. On each tick the analog loop integrates up to that edge in steps of Ts / steps,
with the DAC current as it stood over that time, and only then does CLK change. The flash therefore
samples V2 exactly at the rising edge, and the DAC takes SEL exactly delay_clocks later (rounded to
a whole step; the model prints the delay it applied). The loop starts at rest on the first rising
edge, with the DAC latches holding elements 0 to 3.

Per side, the termination and the sense current are a source of I R_T / 2 behind R_T / 2 + R1 into
VG1, which gives the Norton current of the parameter file's convention. The DAC subtracts half the
signed sum of its units at VG1, and the flash compares twice the per-side V2 with its thresholds.
The code of a clock is the chip's CODE register, which the falling edge loads. The record holds
the decisions settle_clocks to settle_clocks + record_points - 1, and the input's time zero is the
first recorded decision, so a sine of input_cycles cycles is coherent in the record.

The chip's pointer steps on the rising edge that brings the new decision, so the element that
starts decision n is n + 1 (mod 8), one ahead of loop.Pointer in korsense/loop.py. A comparison
with loop.simulate_circuit and unequal units must shift the unit errors by one element.

Op-amps
-------

Each loaded op-amp is modelled as

    A(s) = A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2) (1 + s/wp3))

with wp1 = 2 pi GBW / A0. The parameter file carries A0, GBW, the zero and the two further poles
(amp1_gain, amp1_gbw_hz, amp1_zero_hz, amp1_pole2_hz, amp1_pole3_hz, and the same for amp2). The
block runs take A0 from the 0 Hz point of the injection run and fit the rest to a second sweep
from 1 to 300 MHz at 20 points a decade. The fit works on the logarithm of the ratio of fitted to
measured gain, so a neper of magnitude and a radian of phase weigh alike, and it starts a
Levenberg-Marquardt search from the best point of a coarse grid.

Each point's error is weighted by the magnitude of T / (1 + T), where T is the measured op-amp
times the integrator's own feedback factor (Rz and C against the input resistor and cp). This is the share by
which an error of the op-amp reaches the integrator's output, about 1 up to the loop's crossover
and falling past it. Unweighted, the fit of opamp2 at ff_hot chased a notch near 300 MHz, 36 dB
down, and ran its third pole off to 1e45 Hz. Every fitted frequency is also held between 100 kHz
and 3 GHz, ten times the end of the sweep, because the sweep says nothing reliable beyond that
and a zero and a pole that nearly cancel far out leave the model a lead it integrates poorly.

opamp1's Miller zero (Rz about 2.6 kOhm) sits at 49 to 144 MHz over the corners, near the first
integrator's crossover, and its two further poles come out at 320 to 690 MHz, mostly as a pair.
Two poles and no zero cannot hold its phase above -90 degrees at 100 MHz, which is why the former
fit fell back to a 1 GHz pole and gave margins 10 to 20 degrees below the transistors'.

model_spectrum prints each fit's largest weighted error over the band (amp1_fit_error_db and
_deg), the unweighted one (amp1_band_error_db and _deg) and the phase error at the integrator's
loop crossover (amp1_crossover_phase_error_deg). A fit whose phase misses the measured phase there
by more than 3 degrees fails the bench. The model's first-integrator phase margin is computed from
its own parameters (korsense.model.phase_margin: the fitted op-amp times the feedback factor, 0 dB
crossing by bisection) and printed beside the opamp1_loop deck's pm_deg, which the bench runs at
the same corner. The row model_pm_agreement bounds their difference at 3 degrees, the most the
op-amp fit is allowed to miss at the crossover.

Results of the clean-clone sign-off run of commit 9fdbb60 (model, with parameters from schematic
block runs and the extracted DAC array, against the opamp1_loop deck on the schematic):

========  ==========  ==========  ==========  ===============  ===============  ===============
Corner    Model PM    Bench PM    Difference  Crossover phase  Noise fit        Crossover
          (deg)       (deg)       (deg)       error (deg)      error (dB)       (MHz)
========  ==========  ==========  ==========  ===============  ===============  ===============
tt        72.89       72.92       0.03        0.23             0.25             47.7
ss_cold   73.65       74.22       0.56        0.38             0.29             59.4
ss_hot    73.99       73.97       0.02        0.27             0.34             39.9
ff_cold   69.06       69.55       0.49        0.10             0.17             56.0
ff_hot    67.53       67.20       0.33        0.14             0.24             37.1
========  ==========  ==========  ==========  ===============  ===============  ===============

Integration
-----------

Each integrator has five nodes: VG, the voltage across C, the op-amp's first-stage output, and two
lags, the first stage taken through the second pole and through the second and third poles, each
less the first stage. A step is the fourth-order exponential Runge-Kutta scheme of Cox and
Matthews, in which each node's own decay is taken exactly, so the node equations are written
without it. The poles (up to several GHz) and VG with a small cp decay far within a step, and
explicit RK4 at 64 steps a clock is unstable for them. Carrying the pole nodes as lags keeps them
driven by the slow first stage, which made the scheme a hundred times more accurate at a 2 GHz
pole than with the output itself as the node. The op-amp's own loop is left explicit, so the model
refuses to run when 2 pi GBW times the step exceeds 2 (208 MHz at 64 steps a clock), and a node
beyond 1 kV at a CLK edge stops the run.

The zero needs no node. With Y1 the stage through the second pole and Y2 through the third as well,
Y1 (1 + s/wz) / (1 + s/wp3) = Y2 + (wp3/wz) (Y1 - Y2), so the output is a weighted sum of the
nodes. A zero equal to the third pole cancels it and leaves the former two-pole op-amp, which is
how korsense.model.design_parameters keeps the loop design's op-amps.

The second integrator takes the first one's output at the same four points of the step. Every node
holds both integrators side by side (node[VG][0] is the first integrator's VG), so the two go
through the same arithmetic, which the compiler turns into paired (SIMD) operations.

The error of the flash input against loop.Circuit's exact discretization, along the model's own
codes, stays below 0.005 codes at 64 steps and 0.001 codes at 256 over the corners the tests
cover (design op-amps; 2 GHz poles with 5 fF; 200 MHz poles; 100 MHz GBW with 2 GHz poles and
2 pF; the fitted op-amps of ff_cold and of ff_hot, whose opamp1 has a gain of 447). With the
design values it is 3e-5 codes, and with the fitted op-amps 4e-4 codes. loop.Circuit carries the
zero and the third pole the same way. A moving input costs more with a small cp, because VG then
settles within a step and the scheme's first guess of it at mid-step trails the source. For a
30 uA sine with 2 GHz poles, 64 and 256 steps differ by at most 0.003 codes with 150 fF and 0.02
codes with 20 fF, while the code histories agree; with the design values the difference is 1e-4
codes.

Noise
-----

The input noise is a current added to the sense current, on the specification's scale of 10 kOhm
(a density of 1 V/Hz^0.5 there is 100 uA/Hz^0.5). It is white plus five first-order sections,
whose summed density is

    S(f) = W^2 + sum over k of L_k^2 / (1 + (f / f_k)^2)

with the corners f_k at 31.6 Hz, 316 Hz, 3.16 kHz, 31.6 kHz and 316 kHz, one a decade
(noise_v_rthz is W, flicker0_v_rthz to flicker4_v_rthz and flicker0_hz to flicker4_hz are L_k and
f_k). The block runs take the input noise spectrum of .noise from 1 Hz to 1 MHz at mid code and
at the code of +30 uA (units 4 and 5 on, the DC servos balancing the integrators, as in the noise
bench), choose the one with the larger rms over the band, and fit W and L_k to it from 100 Hz to
1 MHz. The fit is a non-negative least-squares fit of the relative error in power, reweighted
towards its largest errors until it is close to minimax. model_spectrum prints its largest error
(noise_fit_error_db), which is 0.27 to 0.44 dB over the corners, and fails on more than 1 dB. It
also prints the densities of .noise and of the model at 312.5 Hz, 781 Hz, 3.1 kHz, 10 kHz and
100 kHz. The code of +30 uA is the worse at every corner (19.5 to 27.4 uV against 16.3 to
23.3 uV at mid code).

The white part is held over each step at a Gaussian sample of sigma = W / 10 kOhm sqrt(f_step / 2).
Each section is a first-order (Ornstein-Uhlenbeck) process of spread L_k / 10 kOhm sqrt(pi f_k / 2),
which moves once a stretch between CLK edges, exactly as such a process moves over that time, and
is held over the stretch. Its corner lies far below the stretch rate, so the hold changes its
density by under 0.2 dB up to 1 MHz. The sections start from their stationary spread, so the record
needs no settling for them. A SplitMix64 sequence seeded from the command line feeds a Box-Muller
transform for the white samples. The sections draw from a second sequence, whose seed is the run's
with its top bit set, so the white samples are the same with or without them.

korsense.model.noise_current gives the model's noise current at every step in Python, and
flicker_current the sections' held sum for each stretch. A test hands the twin's sections to
loop.Circuit's exact discretization, where a current held over each half clock is exact, and the
model's flash input follows it within 1e-5 codes. All the samples for the steps up to the next CLK
edge are drawn before those steps are integrated, so that the generators' library calls stay out
of the integration loop.

With the noise shaped, the largest three-bin "spur" of the worst record at tt, ss_hot, ff_cold and
ff_hot is the flicker noise at 313 to 625 Hz, in bins 2 to 4. The design notes (Real-number
model) give the SFDR at each corner.

Step comparison
---------------

The model_step bench compares the model's dynamics with the transistors' directly. The flash is
held and the DAC's selection is forced: units 0 to 3 on, and unit 4 as well for one clock from
the third falling edge. On transistors the front end (termination, both integrators, the DAC with
its latches clocked, the flash with its clock low, the bias bank and the block benches' DC servos)
runs a transient of about 560 ns from its operating point. The model takes the same selection from
a file (+select) and writes both integrators' outputs at every step (+waveform). It runs without
noise, because the transient has none, and at 256 steps a clock, because at 64 its V1 trails and
overshoots at the DAC edges by up to 2 % of the excursion with the fitted opamp1 at ff_cold. Both outputs are
compared over three clocks from the step, each from its value at the edge, and the bench prints
the largest difference in percent of the transistors' largest excursion (step_v1_error_pct,
step_v2_error_pct, and their larger, step_error_pct).

The transistors' DAC switches later than the model's, which takes exactly half a clock. The bench
finds that delay as the shift of the transistors' V1 that fits the model's best, prints it
(step_dac_delay_ns, 0.6 ns at tt) and compares the waves with it lined up. Unaligned, the delay
alone gives 5.2 % on V1 at tt, which would hide everything else.

Results of the same run as the margin table above (model against the schematic front end):

========  ==========  ===========  =========  =========
Corner    DAC delay   V1 error,    V1 error   V2 error
          (ns)        unaligned
========  ==========  ===========  =========  =========
tt        0.60        5.20 %       0.67 %     0.79 %
ss_cold   0.75        9.26 %       1.18 %     1.20 %
ss_hot    0.75        6.87 %       1.02 %     1.32 %
ff_cold   0.50        4.02 %       0.56 %     0.47 %
ff_hot    0.60        3.35 %       0.57 %     0.52 %
========  ==========  ===========  =========  =========

The row model_step_agreement holds step_error_pct at 2 %, which leaves 0.7 % over the worst corner
(ss_hot, 1.32 %). The bound is set so that each of these changes of the tt model fails it, with the
errors they gave on V1 and V2 against the tt transient of commit fd67efb, before the op-amps and
the bias bank changed:

=========================================  ==========  =========  =========
Change of the model                        Model PM    V1 error   V2 error
=========================================  ==========  =========  =========
none (as fitted)                           68.8 deg    0.82 %     0.81 %
opamp1 as the former fit (1 GHz, no zero)  48.4 deg    6.4 %      1.4 %
opamp1's zero twice as high                55.5 deg    3.7 %      1.1 %
opamp1's GBW halved                        77.6 deg    7.3 %      2.3 %
cp1 doubled                                55.2 deg    4.5 %      1.3 %
C1 5 % high                                68.7 deg    3.4 %      4.3 %
Rz1 10 % high                              67.4 deg    4.0 %      3.2 %
Rz2 10 % high                              68.8 deg    0.8 %      4.9 %
opamp2's GBW halved                        68.8 deg    0.8 %      10.4 %
=========================================  ==========  =========  =========

Running it
----------

=====================  ================================================================
plusarg                meaning
=====================  ================================================================
+parameters=FILE       parameter file, read strictly (missing, repeated, unknown, garbled
                       or non-finite values stop the run)
+input_dc_a=           DC part of the sense current, A
+input_amplitude_a=    sine amplitude, A
+input_cycles=         whole sine cycles in the record
+record_points=        recorded clocks
+settle_clocks=        clocks before the record
+noise_seed=           seed of the noise generator
+steps_per_clock=      integration steps a clock, 64 to 4096
+codes=FILE            output: one code a line
+quantizer_input=FILE  optional: differential V2 at every recorded decision, V
+waveform=FILE         optional: time, differential V1 and V2 after every step
+select=FILE           optional: the DAC's selection for each falling edge, one hex byte a
                       line (the last holds once the file ends); the flash and the logic
                       then no longer reach the DAC
=====================  ================================================================

Every plusarg but the last four is required. A failure exits with status 1 and a line starting with
``model:``. In Python::

    from korsense import model
    parameters = model.design_parameters()
    run = model.run(parameters, model.Stimulus(0.0, 25e-6, 61), "build/model/run", seed=1)
    run.codes, run.cpu_s

run raises ModelError on a non-zero exit and on missing, short or out-of-range output.
design_parameters has the loop table's tt op-amps; ideal_parameters has 200 MHz op-amps with a
gain of 10^6 and 20 fF virtual grounds.

Cost
----

On this machine a record of 65536 clocks after 512 settling clocks takes 0.40 to 0.56 s of CPU at
64 steps a clock, depending on the load of other jobs (0.87 to 1.2 s before the loop filter was
vectorized). With the third pole's node and the shaped noise, a record took 0.56 s with the noise,
0.52 s with white noise only and 0.31 s without noise, measured side by side under the same load,
so the sections cost under a tenth of a record. At 256 steps a record takes 1.5 to 1.7 s. A clean
build takes about 19 s of CPU (make model), and tests/test_model.py about 10 s.

model_spectrum prints its CPU (cpu_s): 45.8 to 94.6 s a corner in the clean-clone run of 9fdbb60
(49.2 to 55.0 s in the run of commit fd67efb, of which the block runs with the trip-point search
took 27 to 31 s, the opamp1_loop deck 5.5 to 8 s and the thirty records the rest). model_step
takes 32.1 to 61.8 s a corner in the run of 9fdbb60, 21 to 22 s of it the front-end transient at its
0.25 ns step cap.

Notes
-----

Verilator 5.046 stopped with an internal error (V3Number, data type STRING) on unrolled reads of a
string-keyed array in its reloop pass. The parameter file is therefore read into a struct through a
case statement on the name.

Most of a run is the loop filter's step, and its speed rests on GCC pairing the two integrators'
arithmetic into SIMD operations (mulpd and addpd in the disassembly of nba_sequent). The pairing
needs the nodes to go through memory on every step. A library call inside the loop or GCC's
partial redundancy elimination keeps them in registers, and the pairing is then lost, which costs
a factor of 1.4. The noise is therefore drawn ahead and the model is built with -fno-tree-pre. The
node equations leave out each node's own decay instead of subtracting it again, which changes the
flash input by up to 2e-12 V against the first version and changed no code in the records compared.

A first version advanced one step on every toggle of a step clock from the harness. Each
evaluation of the Verilated model costs about 60 ns on its own, and with two evaluations a step a
record took 2.5 s. The loop now integrates whole stretches between CLK edges on one tick, and the
harness toggles tick once for every edge.
