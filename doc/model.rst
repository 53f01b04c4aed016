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
sense_source            model/sense_source.sv              DC, sine and noise current for each step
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

Integration
-----------

Each integrator has four nodes: VG, the voltage across C, the op-amp's first-stage output and the
output's lag behind that stage across the second pole. A step is the fourth-order exponential
Runge-Kutta scheme of Cox and Matthews, in which each node's own decay is taken exactly, so the
node equations are written without it. The second pole (up to several GHz) and VG with a small cp
decay far within a step, and explicit RK4 at 64 steps a clock is unstable for them. Carrying the
output as its lag keeps the second pole's node driven by the slow first stage, which made the
scheme a hundred times more accurate at a 2 GHz pole than with the output itself as the node. The
op-amp's own loop is left explicit, so the model refuses to run when 2 pi GBW times the step
exceeds 2 (208 MHz at 64 steps a clock), and a node beyond 1 kV at a CLK edge stops the run.

The second integrator takes the first one's output at the same four points of the step. Every node
holds both integrators side by side (node[VG][0] is the first integrator's VG), so the two go
through the same arithmetic, which the compiler turns into paired (SIMD) operations.

The error of the flash input against loop.Circuit's exact discretization, along the model's own
codes, stays below 0.005 codes at 64 steps and 0.001 codes at 256 over the corners the tests
cover (design op-amps; 2 GHz poles with 5 fF; 200 MHz poles; 100 MHz GBW with 2 GHz poles and
2 pF). With the design values it is 3e-5 codes. A moving input costs more with a small cp, because
VG then settles within a step and the scheme's first guess of it at mid-step trails the source.
For a 30 uA sine with 2 GHz poles, 64 and 256 steps differ by at most 0.003 codes with 150 fF and
0.02 codes with 20 fF, while the code histories agree; with the design values the difference is
1e-4 codes.

Noise
-----

The input noise is a current of density noise_v_rthz / 10 kOhm added to the sense current, held
over each step at a Gaussian sample of sigma = density sqrt(f_step / 2). A SplitMix64 sequence
seeded from the command line feeds a Box-Muller transform. korsense.model.noise_samples gives the
same samples in Python, which lets a test hand one noise realization to both the model and
korsense/loop.py. The samples for the steps up to the next CLK edge are drawn before those steps
are integrated, so that the generator's library calls stay out of the integration loop.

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
=====================  ================================================================

Every plusarg but the last is required. A failure exits with status 1 and a line starting with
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
vectorized). The noise generator's share is about a third, and without noise a record takes 0.29 s.
At 256 steps a record takes 1.5 to 1.7 s. A clean build takes about 19 s of CPU (make model), and
tests/test_model.py about 10 s.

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
