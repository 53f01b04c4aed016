Design notes
============

Each entry is a design failure met while building the modulator, with its cause and its fix. The
block notes come from the block designers' own runs, named with the bench and corner.

Loop and measurement
--------------------

The ideal-circuit loop started railed.
  The input path of the loop simulation is solved in closed form, and that particular solution
  starts far from zero (the first integrator's part is A/omega, several hundred codes for a 4.5 kHz
  tone). Starting the DAC path at zero put the loop into overload for the whole record (SNDR 37 dB).
  The DAC path now starts at the negative of the particular solution, so the loop starts at rest.

A clean tone showed a spur at -106 dBc.
  numpy's hanning() is the symmetric window, which leaks a coherent tone into its neighbours. The
  spectrum code uses the periodic Hann window, with which a coherent tone falls exactly in three bins.

Logic co-simulation
-------------------

d_cosim took the vector bits in the opposite order.
  A d_cosim port vector maps its first node to the most significant bit of the Verilog vector. The
  top level lists RST_N, CLK and THERM7 down to THERM0, and CODE3 down to SEL0, in that order.

d_cosim could not find the compiled logic.
  ngspice neither expands environment variables in a .model string nor keeps its case, so
  sim_args cannot name $ROOT. The whole-modulator benches are command benches that run ngspice from
  the project root with a relative path. Where the file is missing, d_cosim prints "Unable to open"
  and ngspice goes on with the logic's outputs at zero, so the bench script fails on that message.

A command bench saw only one block.
  A command bench's netlist holds the cells its `cell` key names. The whole-modulator benches list
  every leaf.

Noise
-----

The first noise estimate read 219 uV.
  With the DAC clock stopped, each DAC flip-flop's master latch is bistable. The operating point
  search fell back to gmin stepping, lost the .nodeset values, and left all eight units on one side,
  so the DAC gate line's flicker noise reached the output differentially. The noise bench now holds
  each master node through 10 kOhm from a bench source.

The noise estimate is still over the specification's 30 uV (34.3 uV at ss_hot in the CI run of the
noise bench). Over 100 Hz to 40 kHz the two common-mode sinks gave about half of the output noise and
opamp1's folding sinks most of the rest, so both need lower gm/ID or longer devices.

Op-amps and integrators
-----------------------

The first integrator had positive feedback.
  The input pair drove the wrong folding node. The pair's drains were swapped (found by reading the
  netlist before the first run).

The top current sources starved.
  A wide PMOS cascode-bias diode left about 0.1 V across the top sources, which gave opamp1 a 52 mV
  output common-mode error and railed opamp2 at VDD. Narrow L = 1 bias diodes now leave 0.25 to
  0.4 V.

The output common mode settled off target.
  With a diode-loaded error amplifier the static error is the current imbalance over its
  transconductance, and L = 0.5 PMOS mirrors lost about 10 % at low VSD. The sources are now L = 1
  and the folding sinks were trimmed.

opamp2's CMFB ran out of range.
  Fixed top sources plus a CMFB share could not cover the imbalance, so the CMFB now sets the whole
  top current through a 2x mirror.

The PMOS input pairs had no headroom at ss_cold.
  pfet_01v8 has a threshold near 1.1 V there, so opamp2's tail collapsed and its pair gained
  common-mode gain. Both op-amps use L = 0.15 input pairs in weak inversion with low-density tails.

Phase margin fell below 60 degrees with the RC values 30 % high.
  Rz1 with the op-amp input capacitance adds a pole to the feedback factor (58.9 degrees at ff_cold).
  The Miller nulling resistor was raised to about 2.6 kOhm, which puts a left-half-plane zero near
  the crossover, with Cc = 1.27 pF. opamp2 got a smaller input pair (W = 120, L = 0.15) for the same
  reason.

opamp1 flicker noise was twice its budget.
  L = 1 NMOS folding sinks gave 32.6 uV at the op-amp input. L = 4 at gm/ID 8 brought it to 16.3 uV,
  still above the plan's 8 uV.

Loop phase unwrapping jumped by 360 degrees.
  The continuous-phase function of ngspice wraps in places, so the loop benches use the wrapped phase
  and require a lagging phase with a single crossing.

DAC and bias
------------

A unit sigma of 0.2 % needs about 30 um of channel length.
  At 1.8 uA the one-device sigma was 1.24 % at L = 4 and 0.65 % at L = 8, and in strong inversion it
  falls only with L. Each unit is two W = 20, L = 15 devices in series, because the model bins stop at
  L = 20.

The DAC gate line sat at 0.2 V at ss_cold.
  The pfet_01v8 threshold is 1.0 to 1.15 V, so the units use W = 20 for a low overdrive and the bias
  bank's NMOS mirrors run in weak inversion to work at VDS = 0.2 V.

A single wide mirror device gave 9 % too much unit current.
  Narrow-width threshold shift made one W = 11.5 device differ from the 4 um fingers it copied.
  Every mirror now uses equal fingers.

The DAC reference sink read 7 % low at ss_cold.
  DIBL at L = 2 with the drain at 0.2 V against 0.66 V on the diode. The sink now uses L = 8
  fingers. A plain diode reference also cost 1.5 % of unit current through the VDS difference to the
  units, so the reference unit got its own cascode.

The DAC switch was in triode at ss_hot.
  The switch L went from 0.15 to 0.18 um, which leaves a positive margin at every corner.

Mirrors with m drew a single mismatch sample.
  Instances with m share one draw, which inflated the spread of I_u to 3.4 %. The bias devices set
  mult equal to m, and the spread is now 0.37 %.

Flash
-----

A clocked comparator tail kicked the signal lines.
  Forming the input channels at CLK rising pulled about 130 mV of common mode and 90 mV of
  differential signal onto V2P and V2N through int2's output impedance, while the decoupled ladder
  taps saw nothing, so decisions were wrong at 10 mV of overdrive. A weak tail and 290 fF MIM caps
  on every input were tried first, which balanced the kick but loaded each of V2P and V2N with about
  2.8 pF. The comparator now has no tail: the input devices sit on VSS and conduct in both phases,
  and the lines move by less than 10 mV.

The ladder span moved in operation.
  The current-fed string has high-impedance ends, so the kick shifted its span at the sampling edge
  (0.505 V against 0.437 V at tt). Every tap now carries 0.8 pF of MIM decoupling.

A NAND output latch gave the comparator hysteresis.
  Its on NMOS gates loaded OL and OR with a charge that followed the stored state, about 35 mV of
  scatter. The output latch is ratioed, with PMOS set and reset devices that are off in reset.

The latch kept its old state with long input devices.
  At W = 0.5, L = 8 the inputs carried about 1 uA and the latch could not pull its winning side
  down. The inputs are W = 1, L = 4.

Unequal output loads gave an offset.
  OL and OR can both dip before the latch resolves, so the lighter output wins. OUTB carries the
  same 4 fF as OUT with the logic input.

A small latch NMOS spread the trip points.
  With W = 0.84, L = 0.15, 3 of the first 6 ss_cold samples had a trip point beyond 36 mV. The latch
  NMOS are W = 2, L = 0.5, which slows the decision (up to 34 ns at ss_cold).

The outer thresholds follow the input common mode.
  At ss_cold the low input of an outer comparator sits near the NMOS threshold, so the comparator
  works almost single-ended and its threshold moves by up to twice the common-mode error. With the
  common mode 50 mV off VOCM2 the outer trip points leave the bench's search window and the bench
  prints no figure. In the chip the signal sits about 23 mV above a ladder centred on VOCM2 at
  ss_cold, from opamp2's CMFB error and the ladder servo's own imbalance. The ladder centre now
  follows the V2 common mode itself, averaged by two 250 kOhm res_high_po arms and a 2 pF MIM
  capacitor of the ladder's own, because a tap on opamp2's CMFB sense would load that loop. The
  threshold bench drives the flash from integrator2 with its own CMFB, so the forced common-mode
  passes are gone.

The ladder servo spread the centre by over 10 mV under mismatch.
  The servo pair had PMOS diode loads, and its sense current was copied twice (PMOS, then a
  one-to-six NMOS sink) before it reached the ladder. Every percent of copy error moved the centre
  by several mV, and in 10 samples at ss_cold the centre sat -9.4 to +12.7 mV off the V2 common
  mode (ladder_loop, schematic). The diode loads also left the pair 49 mV of VDS at ss_cold, where
  the common mode is near 1.03 V and a PMOS diode needs 1.25 V. The sense device of the pair is
  now the ladder's bottom sink, and its tail is six units of IREF, so no copy sits between the
  pair and the ladder. In 10 samples at ss_cold the centre error is now -5.1 to -1.4 mV.

The servo pair was unbalanced by its drain voltages.
  With the sense drain on the bottom tap and the reference drain on a 30 kOhm load, the two drains
  sat up to 0.5 V apart, which gave -5.9 mV of centre error at ss_hot and +9.0 mV at ff_cold. NMOS
  cascodes gated by the sensed common mode pushed the pair into triode and made it worse (8 to
  38 mV). A wide low-threshold follower on the sensed common mode now holds the reference drain
  0.25 to 0.36 V below the bottom tap, so the difference hardly moves over the corners. The top
  mirror gives 28.9 uA at ss_cold, 3 % under three units of IREF, and the tail units are W 15.6
  against the diode's 16, so the servo balances at that real top current. The centre error is -0.9 mV at ss_cold, -0.7 mV at ss_hot, 2.2 mV at tt and 5.5 mV at
  ff_cold (ladder_loop, schematic).

The threshold search cost 230 CPU seconds a sample.
  A linear ramp of 33 steps for each comparator and pass took 822 clocks. The bench now searches
  each trip point with five decisions in eight clocks, 68 clocks in all. Each decision
  narrows a bracket of measured V2 values, taken at the rising edge, and a bench servo on int2's
  input steers V2 to the middle of the bracket. The bracket uses what V2 really was, so a servo
  that has not fully settled costs resolution but never a wrong side.

The bench servo left a slow tail.
  A proportional servo behind a 1 MHz pole left V2 several mV short of its target for many
  clocks, because int2's own zero (Rz2 C2) made a slow doublet, and the bracket then stalled.
  The servo filter pole now sits on that zero, so the loop is a plain integrator crossing at
  4.6 MHz with about 60 degrees of margin (clock held, tt and ss_cold).

One decision a clock read V2 while it still moved.
  With one clock a decision, V2 was still settling at the sampling edge, and the comparator
  resolves over several ns after it. Moving the bracket update by 2 ns changed single trip
  points by up to 4 mV at ss_cold (nominal run), more than the bracket allowed, so the decisions
  did not follow the sampled V2 alone. The first three decisions, whose steps are large, now get
  two clocks each, which leaves V2 within about 8 % of its step and nearly still at the edge,
  and the last two small steps one clock each.

The bracket rang at its own update.
  The next bracket edge was computed from the bracket capacitor that the write switch was
  charging, and that loop overshot by several mV within one time step (-5.95 mV written where
  0.61 mV was sampled). The next edge is now computed from buffered copies taken while the
  clock is low.

Sampling windows doubled the time points.
  Separate pulse windows for V2, the span and the decision held about 179 time points a clock.
  The V2 and span samplers now track while the clock is low and hold from its rising edge,
  which adds no breakpoints, and the bracket update sits just before the falling clock edge, so
  it shares that edge's short steps. Loosened tolerances (reltol 2e-3, vntol 10 uV) saved no
  time and moved trip points by up to 2.9 mV, and a 10 ns step limit saved 6 %, so the
  defaults and the 5 ns limit stay.

The comparator offset was above the 7 mV design sigma.
  With the bench above, 20 samples at ss_cold gave 7.1 to 9.5 mV of sigma per trip point (outer
  ones highest) and a worst sample of 27.2 mV. Input devices of twice the area (W 1.4, L 5.6)
  changed nothing (6.4 to 9.9 mV), so the regenerative latch dominates. Its NMOS went from
  W 2 to W 6 at L 0.5, with the PMOS scaled alike, which gave 5.3 to 7.3 mV of sigma and a worst
  sample of 24.3 mV (flash_thresholds, ss_cold, 20 samples, schematic, one decision a clock).
  The slowest decision in the nominal ss_cold run of the bench is now 30 ns after the rising
  edge (22 ns with the latch at W 4), inside the 48.8 ns before the DAC latches sample.

Whole modulator
---------------

The first DC runs read the loop before it had started.
  The DAC gate line carries some 50 pF of unit gate capacitance (24 gates of 300 um2) and is charged
  by the 7.3 uA reference, so the DAC takes several microseconds to reach its current after power-up.
  With the clock starting 1 us after the supply and 30 clocks of settling after reset, the first 20
  to 34 recorded codes at ss_cold, ss_hot and tt sat at 0 or 8, and the mean codes read up to 3.6 %
  of full scale off (signoff run, dc_transfer). The DC and sine benches now hold the clock off for
  6 us after the supply ramp, which costs few timepoints, and give the loop 60 clocks after reset.
  The start-up row covers the power-up time itself. A start-up boost for the gate line would
  shorten it.

The whole modulator cost far more than the plan's 0.85 s a clock.
  It has about 540 transistors, and ngspice spends about 16 ms on each timepoint. With ngspice's
  default tolerances and a 0.2 ns print step, which also caps the time step, a clock took 490
  timepoints and 12 s (a 4 us run of the modulator at tt). Most timepoints sit at the clock edges,
  where the comparators and the DAC flip-flops switch; slower 300 ps clock edges did not change the
  count. The fallback keeps every transistor and loosens the solver: a 2 ns step cap, trapezoidal
  integration with reltol = 2e-3, abstol = 1e-10, vntol = 1e-4 and chgtol = 1e-14, and the KLU
  solver. That takes 125 timepoints a clock. In the clean-clone CI run the DC runs cost 1.45 to
  1.51 s a clock at tt and 1.48 to 1.60 s at ss_cold (cpu_s_per_clock, wall time over simulated
  clocks, twelve runs sharing eight cores), still above the plan.
  Accuracy check: dc_transfer at tt and +5 uA was run again with ngspice's default tolerances
  (trapezoidal, reltol = 1e-3, abstol = 1e-12, vntol = 1e-6, chgtol = 1e-14, sparse solver, same
  netlist). It read a mean code of 4.3000 against 4.3050 with the loosened tolerances, one code in
  the 200, or 0.08 % of full scale against the 2 % row, at 5.0 s a clock.
  The spec check of that clean-clone CI run took 2611 s on eight cores (the signoff log), with the
  twelve DC runs, four start-up runs, 30 DAC mismatch samples and 20 flash samples as the bulk. On a
  two-core machine the same run would take about four times as long, which is past CI's limit, so
  the next step is cheaper whole-modulator runs (fewer DAC flip-flop transistors, a shorter flash
  search).
