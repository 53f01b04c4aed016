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
  prints no figure. This is still open.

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

Layout
------

The DAC unit array (cell dac_array) is drawn by layout/dac_array.tcl, a Magic script that places
the kit's pfet_01v8 through Magic's device generator for sky130 and draws every strap as a plain
rectangle. ``make layout`` writes build/layout/dac_array.gds from the script, the kit's magicrc and
nothing else, and ``make check`` builds it before sign-off. The half's W and L are set once at the
top of the script, and the pitches follow them.

Each unit is two series halves of W = 20 um and L = 15 um. The core is four rows of six halves, and
a unit's b half sits at the point reflection of its a half through the array centre, so all eight
units and the reference share one centroid. The reference halves fill the middle, and the reference
cascode (W = 2 um, four fingers) sits at the centre itself, in a channel between rows 1 and 2. Row 0
is at the bottom:

======  ======  ======  ======  ======  ======  ======
Row     Col 0   Col 1   Col 2   Col 3   Col 4   Col 5
======  ======  ======  ======  ======  ======  ======
3       5b      4b      3b      2b      1b      0b
2       7a      R3b     R2b     R1b     R0b     6b
1       6a      R0a     R1a     R2a     R3a     7b
0       0a      1a      2a      3a      4a      5a
======  ======  ======  ======  ======  ======  ======

A ring of 24 dummy halves surrounds the core. Each dummy has drain, gate and source on VDD in metal1
and appears in the schematic as a separate device. One n-well covers the array, with an n-tap ring
and a local-interconnect tap strip in every column gap.

Every source and drain net of a row gets its own metal2 track across the devices. Metal3 trunks in
the side channels join the rows (mid0 to mid7 on the left, ref0 to ref3 and GATE on the right), and
a metal1 strap along each core row's gate contacts carries GATE. Ports are labelled in the top cell:

===========  =======  ===========================================
Port         Layer    Place
===========  =======  ===========================================
SRC0..SRC7   metal2   right edge, at the end of each unit's track
GATE         metal2   right edge, row 1 gate track
CAS          metal2   right edge, centre channel
VDD          metal1   tap ring, left side
===========  =======  ===========================================

Results of ``signoff run -j 2 signoff/dac_array.toml`` (extracted netlist):

=============================  ==========================================================
Check or figure                Result
=============================  ==========================================================
DRC, kit KLayout deck, Magic   0 errors (antenna and density rules not run)
LVS, Magic and netgen          match: 24 unit and reference halves, 24 dummies, cascode
Area                           22,031 um2 (155.1 um by 142.0 um)
unit_spread, no mismatch       below 1e-8 % at tt, ss_cold and ff_cold
Unit current                   1.789 uA at tt, 1.741 uA at ss_cold, 1.797 uA at ff_cold
Gate line                      0.471 V at tt, 0.213 V at ss_cold, 0.589 V at ff_cold
Planted fault                  dac_unit6_strap_to_unit7 caught by LVS
=============================  ==========================================================

The models configuration simulates the extracted array in every bench. ``signoff sim -j 2
signoff/korsense.toml dac_mismatch --corner tt --samples 2`` ran on it and gave a unit sigma of
0.143 % over those two samples only, not over the row's 30.

.. figure:: dac_array_layout.png

   The drawn array, from the GDS of ``make layout``, pictured by ``make layout-png``
   (layout/plot_layout.py with KLayout).

Magic reached no layout at all from the first script.
  A Tcl procedure named snap replaced Magic's own snap command, so ``snap internal`` failed before
  anything was drawn. The rounding procedure is now grid_round.

Magic's rules found p-diffusion too far from a well tap.
  With taps only in the outer ring, 89 places in the core lay more than 15 um from an n-tap (LU.3,
  first ``signoff run signoff/dac_array.toml``). A tap strip in local interconnect now runs down
  every column gap. It stays off metal1 because the gate straps cross it, and the middle strip
  stops short of the reference cascode.

An area row alone could not sign the array off.
  The spec check failed with no binding row measured by a bench. The configuration now has a DC
  deck (dac_array_dc) that feeds the array from the bias bank and loads each unit with the switch
  cell's cascode and conducting switch, and its row bounds the spread of the eight unit currents.

Open points. Magic extracts capacitance only, so the array's wire resistance is not simulated. The
array has no VSS port, so the capacitance that Magic finds to the substrate (17 fF of it on GATE)
ends on a floating node of the extracted netlist. The gate and cascode lines keep their estimated
wire loads in the DAC, because they run on to the bias bank and the switch cells, which are not
drawn.
