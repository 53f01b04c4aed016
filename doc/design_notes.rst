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

The loop script's RC spread overloaded a sound loop.
  The first circuit model of the loop scaled every resistor and every capacitor by the RC factor,
  so x0.75 moved each time constant by 0.56, and it kept the ladder step fixed. Gain 2.0 then
  overloaded at RC x0.75 at +50 uA: the quantizer input reached 10 codes with 1 GHz op-amps and
  over 500 codes with opamp2's own bandwidth. With each element moved by the square root of the
  factor and the ladder step following the resistors, the model reproduces the ideal loop's codes
  at x0.8 (tests/test_loop.py), and the same case with the ff_cold op-amps peaks at 4.7 codes.

The swing limit cannot hold at 110 % of full scale.
  At 3.4 codes a DC input of 110 % sits at 3.74 codes, and the shaped quantization error adds up
  to about a code at the quantizer input. Every candidate between gain 2.0 and 2.5 and 3.3 to
  3.5 codes peaks above the flash's 4 codes there (make loop). The chosen loop, gain 2.0 at 3.3
  codes, peaks at 4.3 codes at full scale and RC x1.0, and at ff_cold with RC x0.75 at 5.3 codes
  at full scale and 6.5 codes at 110 %. The mean code still follows the input there, in the model
  and on transistors: dc_transfer at ff_cold (schematic, `--at iin_ua=50` and 55) reads -0.45 % FS
  at +50 uA and -0.68 % FS at +55 uA, with at most six clocks in a row at code 8. V2 itself is not
  saved by that bench, so int2's swing on transistors is not measured yet. Gain 2.0 at 3.4 codes
  reached 7.8 codes at 110 % in the model, one reason for 3.3. This is still open.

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

The ff_cold runs stopped on a d_cosim message.
  In the first clean-clone run of the new loop, dc_transfer at ff_cold and +5 uA and startup at
  ff_cold ended with "time reversal (21.31761 us -> 21.31759807 us) in Icarus Shim VPI", printed
  when ngspice rejects an analog step after the logic has already moved to the later time. Both
  simulations had run to their end, and the reversals were 12 ps and 2 ps, but the bench treated
  every line that starts with "Error" as a failure. The benches now read these lines, print
  cosim_reversals and cosim_reversal_max_ps, and fail only above 100 ps, well under the 150 ps
  bridge edges and the 48.8 ns between a decision and the DAC latches. Any other error line still
  fails the run.

Noise
-----

The first noise estimate read 219 uV.
  With the DAC clock stopped, each DAC flip-flop's master latch is bistable. The operating point
  search fell back to gmin stepping, lost the .nodeset values, and left all eight units on one side,
  so the DAC gate line's flicker noise reached the output differentially. The noise bench now holds
  each master node through 10 kOhm from a bench source.

The noise bench read 11 % low.
  It referred the input current noise to the termination loaded by both R1 (8.89 kOhm), where the
  specification's scale is 10 kOhm (0.5 V at 50 uA). It now multiplies by 10 kOhm, and runs with
  the DAC frozen at mid code and at code 6 with +30 uA in, because the DAC gate line's noise
  cancels only at mid code. The row takes the worse of the two.

The common-mode sinks gave 31.5 uV on their own.
  Undegenerated 6/12 sinks at gm/ID 5.5 (ss_hot, mid code, R1 = 35.85 kOhm). Each sink now has a
  40 kOhm res_high_po source resistor (0.29 V at tt), which brings the pair to 10.0 uV, resistors
  included (10.4 uV at R1 = 37.09 kOhm). A 40/20 sink cut that to 8.3 uV but its channel charge at VG1 cost opamp1 8 degrees
  of phase margin at tt (opamp1_loop), and a 20/20 sink kept only 4 mV out of triode at ss_hot
  with +50 uA (input_range), so the sinks are 24/6.

opamp1's folding sinks were the amplifier's largest source.
  At L = 4 each gave 5.4 uV. L = 8 at the same W/L gives 2.7 uV (noise, ss_hot).

The DAC reference dominated at +30 uA.
  With six units on one side, noise on the DAC gate line reaches the output as four units' worth,
  and 31.1 uV of the 37.6 uV total came from the bias bank's DAC reference mirror: 23.5 uV from
  the sink xndac and 20.3 uV from its diode xnin, each 60 % thermal and 40 % flicker (noise at
  ss_hot with ngspice's noise summary at code 6). Both run near weak inversion (gm/ID 17 at
  ss_hot), so their channel noise is close to shot noise, and more gate area or a filter on
  xndac's gate alone could not remove the thermal part. The IBIAS path beyond xnin gave under
  1 uV. Every NMOS mirror in the bank now has a res_high_po source resistor scaled to its current,
  0.12 V at tt (12 kOhm at 10 uA). This divides the devices' noise by about 3.5 at ss_hot and adds
  the resistors' smaller thermal noise, so the reference fell to 11.8 uV and the total at +30 uA
  to 24.3 uV. Mid code stayed at 19.6 uV.

A larger source drop starved the DAC reference sink at ss_cold.
  The sink's drain is the gate line, at 0.21 V at ss_cold. With 16 kOhm at 10 uA the unit current
  fell to 1.727 uA there, 4.1 % low (dac_mismatch, ss_cold); 13 kOhm gave 1.767 uA and 10 kOhm
  1.780 uA, for 24.2 and 25.0 uV at +30 uA. At 12 kOhm the sink keeps 81 mV of VDS against 57 mV
  of VDSAT, and the unit current is 1.774 uA, closer to 1.8 uA than the 1.756 uA of the
  undegenerated sink.

The degenerated diode slowed the gate line's start-up.
  IBIAS now settles at 0.80 V instead of 0.63 V at ss_cold, and the source resistor divides the
  diode's transconductance by about 4 there. IBIAS took 2.9 us instead of 0.8 us to settle after
  the end of a 1 us supply ramp, the boost let go while xndac was still weak, and the gate line
  came within 1 mV of its final value 4.5 us after the ramp against 3.9 us before (transient of the
  bias bank and the DAC, ss_cold, run by hand from the dac_mismatch deck). The VCM tail, 16 pF of
  the 43 pF on IBIAS, now uses 4/4 fingers with a third of the gate area, and the boost senses
  against 0.2 uA instead of 0.1 uA, so it lets go nearer the operating point. The line now
  settles 3.8 us after the ramp at ss_cold, 3.7 us at tt, 4.5 us at ss_hot and 2.7 us at ff_cold,
  against 3.9, 4.0, 4.8 and 3.0 us before. The whole modulator's startup bench reads 13.0 us at
  ss_cold with either bank (signoff sim startup --corner ss_cold).

Degeneration moved VCM and the VOCM references.
  The undegenerated master xnmaster carried up to 2 % more than the diode through DIBL, and the
  8/8 tail fingers carried 25 to 34 % more than their ratio through the narrow-width shift. With
  plain resistor ratios both excesses went, and VCM fell by up to 11 mV and VOCM2 by up to 15 mV
  (input_range at the four corners, with the bias nodes printed from the same decks). The
  master's resistor is now 0.7 % short of its ratio and the tail has 67 fingers on a 1/2.6
  resistor, which keeps VCM within 8 mV and VOCM1 and VOCM2 within 11 mV of their earlier values
  at every corner. opamp1_loop and opamp2_loop still meet their rows at the four corners, and the
  tightest headroom figures moved by under 9 mV.

The noise bench at code 6 railed int2.
  Its first DC servo holds V1's differential at the small residual of +30 uA against six units,
  with a loop gain near 1e5, while the second servo, which drove V1 to hold V2, needed V1 near
  zero. int2 railed (V2 at -0.98 V at tt), the second servo saturated near 100 uA, and one of
  opamp1's output stages took all of it and the other turned off, so the amplifier's common-mode
  bias noise reached the differential output. The bench read 233 uV at tt, 24.3 uV at ss_hot
  (where the starved stage kept 9 uA) and 21.8 mV at a crossed corner. The second servo now drives
  int2's own virtual grounds, and the code-6 figure reads 24.2 uV at tt, 24.0 uV at ss_hot and
  21.9 uV at ff_cold_rchigh (signoff sim noise at tt and ss_hot, and the crossed configuration at
  ff_cold_rchigh). Mid code was not affected.

A low-pass on the DAC reference sink's gate added more noise than it removed.
  The idea was a first-order RC between IBIAS and xndac's gate, with its corner well below
  40 kHz and a switch across it during start-up, to keep the diode side (xnin and its source
  resistor) off the gate line. Below its corner the filter hands xndac's gate the thermal noise
  of its own resistor instead, and over the band that integrates to kT/C whatever the resistor.
  The degenerated diode behaves like a source of some 20 kOhm, so the filter only pays once its
  kT/C is well under the diode side's own share, which takes several hundred picofarads. We
  tried it on the noise deck at ss_hot at the code of +30 uA, with the filter added by hand to
  the bias bank of commit 7e47642 (21.95 uV without a filter):

  ==========================================  =======  =====================  ==============
  Filter (nominal values)                     Corner   Filter resistor alone  Total, +30 uA
  ==========================================  =======  =====================  ==============
  3.2 MOhm, 10 pF MIM (4,900 um2)             5 kHz    23.3 uV                31.2 uV
  320 kOhm, 82 pF nfet gate (12,000 um2)      6 kHz    10.5 uV                23.3 uV
  100 kOhm, the same 82 pF                    19 kHz   9.2 uV                 23.1 uV
  32 kOhm, the same 82 pF                     61 kHz   6.9 uV                 22.6 uV
  ==========================================  =======  =====================  ==============

  Every filter is worse than none. A real gain needs about 700 pF, some 100,000 um2 of gate and
  four times the DAC array, so no filter and no start-up bypass are built. The earlier estimate
  in this section, 23 uV at best for 10 pF and 3.2 MOhm, had left out the filter resistor's noise.

The gate-line reference is now set by the mirror's current and source drop.
  Each half of a degenerated mirror adds a relative current noise near 4kT / (I V_R), where V_R
  is its source drop, and the reference PMOS diode adds its own. The headroom repair below cut
  V_R from 0.12 to 0.10 V at tt, which raised the gate-line reference at +30 uA from 13.5 to
  14.4 uV and the total from 23.47 to 23.98 uV (ss_hot). Eight more reference units in the bank,
  in parallel with the array's four, now let xndac sink 21.6 uA instead of 7.2 uA. xndac's share
  and the reference PMOS share fall by the square root of three, and the reference is 10.6 uV,
  the total 21.95 uV (``signoff sim signoff/korsense.toml noise --corner ss_hot``). The diode
  side, 8.0 uV, cannot follow, because IBIAS is fixed at 10 uA and xnin's drop must equal
  xndac's for the ratio to hold. The 2 uV that the budget gives the reference would need every
  part of it about 28 times smaller in power, so that figure is out of reach in this bank.

The contributors below come from ``signoff sim signoff/korsense.toml noise --corner ss_hot`` on
commit 7e47642 (schematic with the DAC array extracted, an estimate from .noise), with
per-device shares from the same deck with ngspice's noise summary. Each figure is input-referred
over 1 Hz to 40 kHz on the 10 kOhm scale, and the groups add in power. The array's reference
units, which earlier tables counted with the DAC units, belong to the gate-line reference. The
column before the bank's repair is the same run on commit 5454873.

=========================================  ========  ==============  =======  =============
Contributor                                Mid code  +30 uA, before  +30 uA   Flicker share
=========================================  ========  ==============  =======  =============
Gate-line reference                        0         13.5 uV         10.6 uV
  sink xndac                                         5.8 uV          3.8 uV   40 %
  xndac source resistor                              6.4 uV          3.9 uV   none (poly)
  diode xnin                                         5.0 uV          5.7 uV   41 %
  xnin source resistor                               5.4 uV          5.7 uV   none (poly)
  reference units in the bank, eight                 none            3.5 uV   7 %
  the array's reference units, four                  7.3 uV          2.5 uV   7 %
Rest of the bias bank                      0         0.1 uV          0.1 uV
DAC units with their switch cells          10.5 uV   10.5 uV         10.5 uV  7 %
Common-mode sinks with resistors           10.0 uV   10.0 uV         10.0 uV
  sink devices, each                       5.3 uV    5.3 uV          5.3 uV   72 %
  40 kOhm source resistors, each           4.7 uV    4.7 uV          4.7 uV   none (poly)
opamp1                                     9.8 uV    9.8 uV          9.8 uV   93 %
  input pair, each                         4.2 uV    4.2 uV          4.2 uV   96 %
  CMFB folding sinks xm4, each             3.3 uV    3.3 uV          3.3 uV   94 %
  folding sinks xm3, each                  2.8 uV    2.8 uV          2.8 uV   80 %
  top sources xm7, each                    2.6 uV    2.6 uV          2.6 uV   92 %
  cascodes xm5, each                       2.3 uV    2.3 uV          2.3 uV   99 %
R1, 35.85 kOhm res_high_po, both           7.4 uV    7.4 uV          7.4 uV   none (poly)
Termination, 10 kOhm res_high_po           2.7 uV    2.7 uV          2.7 uV   none (poly)
Rz1, opamp2 and int2 resistors             0.2 uV    0.2 uV          0.2 uV
Total                                      19.2 uV   23.5 uV         22.0 uV
=========================================  ========  ==============  =======  =============

The poly resistors make noise in .noise: R1, the termination and the sink resistors are all in the
table with their thermal noise.

The noise bench also prints the input-referred density on the 10 kOhm scale at 300 Hz and 10 kHz,
at the code that gives the row, and the corner of a white-plus-1/f fit through the two points.
They are estimates from .noise like the row. ``signoff sim signoff/korsense.toml noise`` at the
five corners gave, on commit 7e47642:

==========  ========  =======  ===============  ===============  ==============
Corner      Mid code  +30 uA   300 Hz, nV/rtHz  10 kHz, nV/rtHz  Flicker corner
==========  ========  =======  ===============  ===============  ==============
tt          19.7 uV   22.3 uV  256              98               2.2 kHz
ss_cold     16.7 uV   18.9 uV  212              84               2.0 kHz
ss_hot      19.2 uV   21.9 uV  232              99               1.6 kHz
ff_cold     21.2 uV   23.6 uV  302              101              3.2 kHz
ff_hot      23.7 uV   26.5 uV  323              116              2.7 kHz
==========  ========  =======  ===============  ===============  ==============

The flicker corner misses the 1 kHz target at every corner. At ff_cold and 300 Hz (code of +30 uA,
noise summary of the same deck) the largest sources are opamp1 (234 nV/rtHz, all flicker), the
common-mode sink devices (138), the diode xnin (77), the DAC units (66) and xndac (52). The bank's
repair lowered the 300 Hz figure at ff_cold from 308 to 302 nV/rtHz, and the fit's corner rose
only because the white floor fell further. At ff_hot the +30 uA figure sits 4.5 uV above ss_hot.
opamp1's output common mode is some 0.45 V under VOCM1 at that corner in the startup bench, with
the bank of commit 5454873 as well (DAC and bias), so that figure says more about opamp1's bias
than about its noise. The row does not run there.

Against the 15 uV design target, scaling the DAC to I_u = 4.0 uA with R1 = 13.4 kOhm (3.4 codes at
50 uA as today) on top of this bank gives about 17.5 uV at +30 uA and 14.8 uV at mid code at
ss_hot, from the table above. DAC-side noise referred to the input goes as 1/sqrt(I_u) at a fixed
scaling (units, sinks, xndac and the reference units, whose current grows with I_u), R1's as
sqrt(R1), and opamp1, the termination and the diode side do not move. The terms at +30 uA would be
opamp1 9.8, the gate-line reference 9.3 (of which the diode side 8.0), DAC units 7.0, sinks 6.7,
R1 4.5 and the termination 2.7 uV. With opamp1 at the budget's 6 uV the total would be 15.7 uV,
and the diode side is then the largest term left.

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

opamp1's CMFB tail was in triode at ss_cold.
  With the bias bank's own VOCM1 (0.633 V at ss_cold) the standard-threshold CMFB pair needed
  0.93 V of VSG and left the tail 71 mV against 102 mV of VDSAT (29 of 40 uA). The pair is now
  pfet_01v8_lvt, W = 40, L = 0.35, and the tail keeps 0.30 V of margin (opamp1_loop, ss_cold).

opamp1's cascode-bias feed was in triode at ss_cold.
  The W = 1.2 PMOS diode put pc at 0.13 V, under the 0.16 V VDSAT of its NMOS feed xmb2. Widening
  the diode raises pc but takes the same headroom from the top sources. W = 3 leaves 74 mV to xmb2
  and 47 mV to the top sources at ss_cold (opamp1_loop).

The second-pole search ran off the sweep.
  The loop benches first found the op-amp's second pole where the open-loop phase passed -135
  degrees. The Miller zero holds opamp2's phase above that up to 3 GHz at ff_cold, so the measure
  failed and the bench printed nothing. The benches now take the phase at 100 MHz, near the loop
  crossovers, and print pole2_mhz only where it lags by more than 90 degrees.

int2 was too slow for out-of-band gain 2.0 with C1 = 10 pF.
  R2 C2 shrinks as k2 grows, to 0.52 Ts, and int2's own loop (opamp2 at 21 MHz at ss_hot, feedback
  factor R2 / (R2 + Rz2) = 0.23) reached only 1.5 times its unity-gain frequency. C1 is now 5 pF, which
  doubles R2 C2, and opamp2's Cc is 0.98 pF (26.9 MHz at ss_hot). The lowest ratio over the corners
  is 8.4 (make loop).

Loop phase unwrapping jumped by 360 degrees.
  The continuous-phase function of ngspice wraps in places, so the loop benches use the wrapped phase
  and require a lagging phase with a single crossing.

opamp1's CMFB pair went into triode when the devices were fast and hot.
  The pair's sources sit one VSG above VOCM1, and the low-threshold pair at L = 0.35 needs only
  0.15 V of VSG at ff_hot, where its threshold is 0.08 V. Its sources sat at 0.77 V while the 12/4
  nfet_01v8 diode loads needed 0.71 to 0.76 V, so the pair kept 9 and 57 mV of VSD. The output
  common mode sat 477 mV under VOCM1 with 14.6 deg of CMFB margin (`signoff sim
  signoff/korsense.toml opamp1_loop --corner ff_hot`, schematic), and 277 mV with 20 deg at ff,
  105 C, 1.62 V with the passives low (ff_hot_low of signoff/crossed/korsense_crossed.toml). The pair
  is now L = 0.7, which needs 0.33 V at ff_hot and 0.73 V at ss_cold, where its tail keeps 0.15 V
  of margin. The diodes and their sink copies are nfet_01v8_lvt, which need 0.49 V at ff_hot. The
  pair keeps at least 0.24 V over VDSAT at every corner of both configurations, and the bench now
  prints it as cmfb_pair_margin_v.

opamp1's output common mode sat 18.6 mV under VOCM1 at tt.
  The input pair and the top sources carried about 2 uA over their nominal, which the CMFB took
  from its own pair, so the pair split 21.6 and 17.6 uA. The fold sinks were widened by that ratio,
  which leaves -0.3 mV at tt and -11.6 to +10.5 mV over the five corners (opamp1_loop).

The first integrator kept 59.9 deg at ss, 105 C with the passives low.
  With low resistance the Miller zero of the 2.6 kOhm Rz sat too far above the crossover
  (ss_hot_rclow of the crossed configuration). Rz is now about 4 kOhm, together with the larger Cc
  of the next note. The crossed corner keeps 66.1 deg, and the Miller-cap fault (Cc at a quarter of
  its area) still falls to 16.6 to 31.9 deg over the five corners.

opamp1 gave 10.5 uV of the input noise at the code of +30 uA.
  Its flicker noise came from small gates: the 300/0.15 input pair (4.2 uV each at ss_hot), the
  CMFB sinks (3.2), the fold sinks (2.7), the top sources (2.6) and the 12/0.5 NMOS cascodes. The
  cascodes gave 2.3 uV each at ss_hot but 6.6 uV each at ff_cold, because the fold node under
  them is not a high impedance. The per-device figures come from the noise deck at +30 uA with
  ngspice's noise summary, integrated over 1 Hz to 40 kHz on the 10 kOhm scale at 20 points a
  decade, which reads about 5 % under the bench's own total. The margin column is the lowest
  opamp1_pm over tt, ss_cold, ss_hot, ff_cold, ff_hot and ss_hot_rclow. We tried, in order:

  ====================================================  ==============  ==============  ==========
  opamp1 variant                                        ss_hot          ff_cold         worst loop
                                                                                        margin
  ====================================================  ==============  ==============  ==========
  after the CMFB repair and Rz of 3.3 kOhm              9.3 uV          13.3 uV         66.3 deg
  cascodes 24/1                                         8.9 uV          10.6 uV         63.4 deg
  pfet_01v8 pair 600/0.3, cascodes 24/1                 6.3 uV          7.4 uV          39.6 deg
  pfet_01v8_lvt pair 300/0.35, cascodes 24/1            7.0 uV          8.8 uV          62.3 deg
  lvt pair 400/0.5, fold sinks 94/12, CMFB sinks 36/3   5.4 uV          6.7 uV          47.5 deg
  the same with Cc 1.82 pF and Rz 4 kOhm                5.4 uV          6.7 uV          66.1 deg
  ====================================================  ==============  ==============  ==========

  The standard-threshold pair at L = 0.3 also needs 0.1 V more VSG at ss_cold, which put the tail
  in triode there. The low-threshold pair leaves the tail 0.46 V at ss_cold. The larger pair raised
  the GBW at ss_hot from 56 to 71 MHz and loaded the virtual ground, so Cc went from 1.27 to 1.82 pF
  (50.5 MHz at ss_hot) and Rz from 3.3 to 4 kOhm. The last row is the landed design. The noise
  bench's input_noise_uv went from 23.3 to 22.0 uV at ss_hot and from 24.6 to 21.7 uV at ff_cold
  (`signoff sim signoff/korsense.toml noise --corner ss_hot,ff_cold`, schematic with the DAC array
  extracted). The top sources (2.0 uV each at ss_hot, 2.4 at ff_cold) are now next to the pair.
  They share their gate with the L = 1 mirrors, so they can only grow in area together with all of
  them. A chopped first stage was not tried.

opamp2's tail was starved at ss_cold.
  opamp2's inputs sit at VOCM1, 0.64 V at ss_cold, where the standard 120/0.15 pair needs 0.81 V of
  VSG. The tail kept 0.175 V and carried 33.2 of its 40 uA, and the GBW fell to 38 MHz (opamp2_loop
  at ss_cold). A low-threshold pair, 120/0.35, needs 0.48 V there, and the tail now keeps 0.48 V.
  Two mirror errors were found on the way, both worst at ss_cold because the bias devices run in
  weak inversion. The 5 um NMOS diode has a lower threshold than its 2.5 um copies, which left xmb1
  6 % short, so the diode is now two 2.5 um units. DIBL moved the copies by about 5 % between the
  diodes' VDS and their own, so each bias diode now has a resistor in its drain that brings its VDS
  into its copies' range (0.25 V for the NMOS diode, 0.5 V for the PMOS one). The tail carries
  37.8 uA at ss_cold and 41.3 uA at tt, and the GBW is 46 MHz at ss_cold and 37 at ss_hot.

opamp2's CMFB pair kept 55 mV at ss_cold.
  The standard PMOS diode loads need 1.23 V of VSG at ss_cold. They and the top sources they feed
  are now pfet_01v8_lvt, and the pair is nfet_01v8_lvt, because with the passives low at ss_cold
  the standard pair left its own tail 2 mV in triode. The pair keeps at least 0.38 V over VDSAT,
  and its tail 0.17 V, at the five corners (opamp2_loop). The output common mode still moves from
  +29 mV at ss_cold to -28 mV at ff_hot (+34 mV at ss_cold with the passives low, crossed
  configuration), because the tail current moves from 38 to 44 uA and the CMFB takes up the
  difference with a pair in weak inversion.

The op-amp benches' operating points became slow to find.
  After these changes ngspice needs dynamic gmin stepping with 9,000 to 10,000 iterations for the
  operating point of opamp2_loop at tt, ss_cold and ff_cold, against 1,000 to 2,800 before, and
  each of the bench's four analyses solves it afresh. opamp2_loop takes 55 CPU-seconds at tt, 51 at
  ff_cold and 34 at ss_cold (10 at ss_hot and ff_hot), where it took 10 at tt before, and the
  front-end block deck of the whole-modulator benches takes 17.7 against 7.7 CPU-seconds at tt.
  The iteration count jumps between neighbouring sizings (850 and 4,700 at tt for fold sinks 13.2
  and 13.8 um wide). More gmin steps, source stepping, a nodeset on the CMFB nodes and an operating
  point by transient (optran, which failed at ff_cold) each helped at some corners and not at
  others, so the sizing was kept and the cost is open.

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

The DAC reference sink had 24 mV of margin at ss_cold.
  xndac's drain is the gate line, which the array's reference units put at 0.21 V at ss_cold and
  1.62 V. With 0.13 V across its source resistor it kept 81 mV of VDS against 57 mV of VDSAT, and
  the unit current fell by 3 % for a 40 mV supply droop. A lower density is expensive: xndac's
  fingers must keep xnin's density for the ratio, so every mirror on IBIAS would need more
  fingers, and wider fingers moved the unit current by 3 % through the narrow-width shift. With
  twice the fingers in every mirror, VDSAT fell from 57 to 46 mV, but IBIAS carried twice the
  gate capacitance and the gate line settled 5.4 us after the supply ramp at ss_cold instead of
  2.9 us (four times the fingers: 39 mV and 9.8 us). So the room came from the source drop. Every
  NMOS mirror of the bank now has 10 kOhm at 10 uA instead of 12 kOhm, a drop of 0.10 V at tt,
  so the ratios stay resistor ratios. The cost in noise is paid back by the bank's reference
  units (Noise). ``signoff sim signoff/korsense.toml dac_mismatch --corner ss_cold --samples 0
  --at vdd=1.58,1.60,1.62`` gave the figures below. The bench printed no margin before, so the
  earlier margins come from the same deck run by hand.

  ======  ==========================  ==========================
  VDD     Before (commit 5454873)     Now (commit 7e47642)
  ======  ==========================  ==========================
  1.62 V  1.774 uA, margin 24 mV      1.779 uA, margin 45 mV
  1.60 V  1.755 uA, margin 6 mV       1.770 uA, margin 26 mV
  1.58 V  1.720 uA, margin -10 mV     1.750 uA, margin 8 mV
  ======  ==========================  ==========================

  The margin is VDS minus VDSAT, printed by dac_mismatch and noise as dac_reference_margin_v.
  The unit current now falls by 1.6 % from 1.62 to 1.58 V. xndac is still the bank's tightest
  device at ss_cold; the next is the cascode-line sink xncas with 61 mV, which dac_mismatch
  prints as cascode_reference_margin_v. VCM, VOCM1 and VOCM2 moved by under 1 mV at the five
  corners (dac_mismatch deck with the bias nodes printed, run by hand). dc_transfer at ss_cold
  reads mean codes of 1.255, 4.340 and 6.055 at -40, +5 and +30 uA (0.37 % FS at most) with the
  model within 0.15 % FS (``signoff sim signoff/korsense.toml dc_transfer --corner ss_cold -j 2``,
  commit 7e47642). model_spectrum reads 86.3 dB at ss_hot and 85.7 dB at ff_cold, against 87.0
  and 85.1 dB with the bank of commit 5454873 (``signoff sim signoff/korsense.toml
  model_spectrum --corner ss_hot,ff_cold -j 2``, commit 8967648 and commit 847ab2b with the older
  bank). The model's noise is still the mid-code density, which the bank does not change, so
  these moves come from small shifts of other block parameters, such as the unit currents (up to
  0.2 %), and lie within the scatter of the ten draws.

The bank's reference units slow nothing that matters at power-up.
  xndac now carries 21.6 uA into a gate line of about 85 pF, against 7.2 uA into 50 pF, and its
  216 fingers add about 15 pF to IBIAS. In a transient of the bias bank and the DAC from a 1 us
  supply ramp (the dac_mismatch deck, run by hand), the gate line comes within 1 mV of its final
  value 2.2, 2.9, 2.8, 1.7 and 2.2 us after the ramp at tt, ss_cold, ss_hot, ff_cold and ff_hot,
  against 2.1, 2.7, 2.9, 1.4 and 0.5 us with the bank of commit 5454873. The whole modulator's
  startup bench reads 12.5 us at ss_cold (``signoff sim signoff/korsense.toml startup --corner
  ss_cold -j 1``), as it does on commit 847ab2b with the bias bank of commit 5454873. At ff_hot it
  fails with either bank, because opamp1's output common mode sits about 0.45 V under VOCM1 for
  the whole record, far outside the row's 50 mV (``--corner ff_hot`` on commit 7e47642, and on
  commit 847ab2b with the bias bank of commit 5454873). That is the CMFB fault of opamp1 at fast
  and hot corners, not the bank.

  The units and xndac's extra fingers add about 7,100 um2 of gate (4,800 um2 in the units), some
  9,000 um2 drawn by estimate, and 26 uW at tt. dc_transfer at tt reads 1.572 mW against
  1.546 mW on commit 847ab2b, with mean codes of 1.300, 4.335 and 6.025 at -40, +5 and +30 uA
  (0.29 % FS at most) and the model within 0.15 % FS (``signoff sim signoff/korsense.toml
  dc_transfer --corner tt -j 2``, commit 7e47642). Their mismatch moves every unit alike:
  dac_mismatch at tt with 30 samples reads a unit-current spread (the gain) of 0.46 % sigma
  against 0.39 % on commit 847ab2b, and a unit sigma of 0.163 % (the row's limit is 0.3 %).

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
  by the 7.2 uA reference, so without help the DAC takes about 10 us to reach its current after
  power-up (4 us to reach 60 % at ss_cold). With the clock starting 1 us after the supply and 30
  clocks of settling after reset, the first 20 to 34 recorded codes at ss_cold, ss_hot and tt sat
  at 0 or 8, and the mean codes read up to 3.6 % of full scale off (signoff run, dc_transfer). The
  benches then held the clock off for 6 us, which cost few timepoints. The bias bank now has a
  start-up boost on the gate line (a small replica of a unit half turns on a strong pull-down
  until the line is near its operating point), which brings the line within a millivolt of its
  final value 4 us after power-up at ss_cold, against 8 us without it (transient of the bias bank
  and the DAC from a 1 us supply ramp, ss_cold, run by hand from the dac_mismatch deck).

With the clock stopped, the loop started railed.
  With the boost the DAC reached its full current while the clock was still off, so its power-up
  state drove both integrators into the rails for several microseconds. After reset the code sat at
  0 for about 35 clocks at -40 uA (signoff sim dc_transfer at tt, 30 settling clocks), because the
  first integrator recovers at only (1.53 I_u) / C1 once the DAC is at code 0, and the recorded
  mean read 1.2 % FS off. The DC and sine benches now run the clock from 1 us after the supply, with
  reset released half a microsecond later, so the loop is closed while the gate line comes up.
  With C1 at 10 pF the 200-code window mean at -40 uA was steady from about 45 clocks after reset
  at tt and ss_cold (signoff sim dc_transfer --corner tt,ss_cold). With C1 at 5 pF after the loop
  re-plan it is steady from about 25 clocks after reset at every corner and input, within 0.005
  of a code (signoff sim dc_transfer at the four corners, window starts from 20 to 60 clocks), so
  the record starts 30 clocks after reset, 4.5 us after power-up.

The whole modulator cost far more than the plan's 0.85 s a clock.
  It has about 540 transistors, and ngspice spent about 12 ms of CPU on each timepoint, 70 % of it
  in device evaluation. With ngspice's default tolerances and a 0.2 ns print step, which also caps
  the time step, a clock took 490 timepoints. The first fallback kept every transistor and
  loosened the solver (2 ns step cap, trapezoidal integration with reltol = 2e-3, abstol = 1e-10,
  vntol = 1e-4, chgtol = 1e-14, KLU), which took 123 timepoints a clock, and the clean-clone run
  used about 14,300 CPU-seconds, over the 7,200 allowed for one CI run.
  A timepoint histogram over the clock (12 us profile at tt, +5 uA, ngspice ``rusage all``)
  showed about 50 timepoints a clock at the two clock edges and the rest spread at the step cap.
  The step cap went to 5 ns and reltol to 5e-3, which gives 71 timepoints a clock. A 10 ns cap
  saved only 6 % more of the clocked part and was not taken.
  Accuracy check of the change: dc_transfer at tt, with the clock stopped for the first 6 us and
  30 settling clocks, read 1.555, 4.310 and 5.835 at -40, +5 and +30 uA, against 1.550, 4.305 and
  5.830 with the first fallback (signoff sim dc_transfer at tt, both). The step from default
  tolerances to the first fallback had moved the +5 uA mean by 0.005. The sine record at tt read a
  gain error of 0.6495 % against 0.65 %.
  The first clean-clone run of the re-planned loop, with the new flash and bias bank, used
  7,044 CPU-seconds (``time bash .ci/run``: 116 min 18 s user and 1 min 6 s system), too close to
  the 7,200 allowed. The whole-modulator runs took 85 timepoints a clock by then. reltol went to
  1e-2, which cut a 6 us profile at tt from 4,626 to 4,037 timepoints and 50 s to 42 s of analysis.
  Accuracy check on the netlists of that run at tt: 1.385, 4.325 and 5.960 at -40, +5 and +30 uA,
  against 1.380, 4.325 and 5.965 with reltol = 5e-3, one code of the 200 at most.
  The sine record at tt read a gain error of 0.778 % against 0.781 % with reltol = 5e-3. The
  clean-clone run of commit 21d3331 then used 6,476 CPU-seconds (``time bash .ci/run``: 106 min
  53 s user and 1 min 4 s system, 19 min 34 s on eight cores). The whole-modulator runs took
  5,418 of them (dc_transfer 3,944, startup 918, sine 556, from their cpu_s figures), and the
  block benches, faults, tests and the array's own configuration the rest.
  Device bypass (``bypass=1``), which skips the evaluation of devices whose terminal voltages have
  not moved, cut the CPU of the profile by 15 % at equal load (38 s against 45 s), but it was not
  kept. On the same netlist at tt its 200-code means read 1.573 against 1.553 at -40 uA and 5.827
  against 5.833 at +30 uA, steady over window starts from 45 to 61 clocks after reset, so it pulls
  the gain down by about 0.5 %, which the model agreement row (0.5 % FS) cannot afford.

The model benches and the logic flow took the CPU over the budget again.
  The first clean-clone run with model_spectrum, the model agreement in dc_transfer, the wide-unit
  fault and logic_flow used 7,992 CPU-seconds (``time bash .ci/run``: 131 min 20 s user and 1 min
  52 s system, 28 min 45 s, commit 1cfd7f7). The new parts took about 1,000 of them: model_spectrum
  280 at the four corners and as much again under the fault, the block deck inside dc_transfer 188,
  logic_flow 185, the model's build and tests about 50. The whole-modulator runs took 5,776, against
  5,418 before, although they had not changed but for R1: sign-off ran eight jobs at once, and the
  same dc_transfer run at tt took 343 s there and 279 s with four jobs on the machine. Solver
  settings were tried on dc_transfer at tt and +5 uA, one at a time against 279 s and a mean of
  4.330: trtol = 15 took 357 s, gear integration 397 s, a 10 ns step cap 314 s against 317 s (a
  slower reference run), chgtol = 1e-13 changed nothing, 500 ps logic bridge edges 275 s and
  300 ps clock edges 278 s, and reltol = 2e-2 took 257 s and moved the mean by one code of 200. None
  was taken. Sign-off now runs four jobs at most, the model records take half the CPU
  (doc/model.rst), the flash search's print step sits at its 5 ns step cap, which gave the same
  trip points, and the start-up record ends 22 us after the ramp instead of 24. The clean-clone
  run of commit 4af3558 then used 6,908 CPU-seconds (``time bash .ci/run``: 113 min 31 s user and
  1 min 37 s system, 35 min 10 s on eight cores), with the same figures in every row but the
  start-up times, which stayed at 12.5 to 13.1 us. The whole-modulator benches took 4,965 of them
  (dc_transfer 3,425 with its block deck, startup 914, sine 627), model_spectrum 288 and
  logic_flow 192. The margin under 7,200 is about 4 %. The next clean-clone run, of commit
  410f771, which changed only tests, documents and two readers, used 7,101 CPU-seconds (116 min
  40 s user and 1 min 42 s system, 36 min 9 s) with the same figures in every row, so the CPU of
  a whole run varies by about 3 % between runs. The run of commit 8176bb9, with three jobs at most
  and nothing else changed, then used 7,659 CPU-seconds (125 min 39 s user and 2 min 1 s system,
  46 min 55 s), again with the same figures: each whole-modulator run took 5 to 25 % more CPU than
  in the run of 4af3558. The CPU of a run thus varies by about 10 % with the machine's own state,
  and the 7,200 s budget is not reliably met. It stands in signoff/pending. Sign-off runs four
  jobs at most again, for the wall time. The next cuts that keep every figure are few; reltol =
  2e-2 would save about 8 % of the whole-modulator CPU but moves the mean codes by one to two codes
  of 200 and needs its own accuracy check.

The CPU budget is now counted in whole-modulator clocks, and the five corners do not fit it.
  A budget in CPU-seconds judged the machine, so .ci/run now prints the run's CPU (bash's times
  after make check) over the median cpu_s_per_clock of the dc_transfer runs at tt in the same run
  (scripts/ci_cost.py). The clean-clone run of commit 9fdbb60 used 4,957 CPU-seconds (81 min 33 s
  user and 1 min 4 s system, 24 min 36 s on eight cores) at 0.528 CPU-s a clock, which is 9,388
  clocks against the budget of 8,000. Split by bench in clocks of that run: dc_transfer 4,448 (its
  fifteen transistor runs 3,917, their block decks 530), startup 1,010, model_spectrum 593, sine
  552, model_step 378, logic_flow 211, and 2,197 for the block benches' decks, the faults'
  reruns (the wide unit reruns model_spectrum at five corners, about 600), the builds, the tests
  and the array's own configuration. The run of commit 3e30557, with fixed gmin stepping (see
  Real-number model), used 4,456 CPU-seconds, 9,924 clocks at its 0.449 CPU-s a clock, so the
  ratio moves by about 5 % between runs. The clean-clone run of commit cae5ba2, which changed only
  documents, the crossed target and the wire loads' place in the Python decks, used 5,205 CPU-seconds
  (85 min 39 s user and 1 min 6 s system, 26 min 17 s) at 0.543 CPU-s a clock, 9,585 clocks, and
  ended SIGNOFF PASS on both configurations with the same figures in every row. The whole-modulator runs alone take about 6,500 clocks
  at five corners (each dc_transfer run simulates about 262 clocks from power-up), which leaves
  about 1,500 for everything else. The fifth corner added about 2,000 clocks against the 1,100
  planned, model_step 378 and the larger model_spectrum about 250 twice over; the block deck
  inside every model bench grew by the second noise run and the longer AC sweeps, and the new
  op-amps' operating points take 9,000 to 10,000 gmin iterations at some corners. The budget
  stands in signoff/pending. The next cuts are the block deck inside dc_transfer (it measures
  the noise spectrum at two codes three times a corner, for a mean code that does not depend on
  it) and the operating points.

Real-number model
-----------------

The model runs the spectra, and its parameters come from block runs at the same corner
(korsense/blocks.py). One ngspice run holds the op-amp loop benches' front end with both op-amps
behind injection sources, and beside it the termination and both RC networks on their own. It
gives the resistors and capacitors, both loaded op-amps with their zero and two further poles, the
virtual-ground capacitances, the eight unit currents of the extracted array, the ladder taps and
the input noise spectrum at mid code and at +30 uA in 16 to 20 s of CPU. The flash's trip-point
search (the flash_thresholds deck without mismatch) adds about 10 s, and model_spectrum runs the
opamp1_loop deck as well (6 to 9 s) for the transistors' phase margin. The document Real-number
model describes the op-amp fit, the shaped noise and the step comparison.

The model's SFDR missed at the slow corners.
  With 3.3 codes at 50 uA the worst of thirty records was 87.7 dB at tt, 84.6 dB at ss_cold, 84.2
  dB at ss_hot and 86.7 dB at ff_cold (attempt 1, signoff sim model_spectrum at the four corners).
  At ss_hot the same runs with equal units gave 92.5 dB, and with the drawn units but no noise
  87.4 dB, so the floor is the unshaped unit mismatch of one-element shifting with the thermal
  noise on top, and the loop's own quantization noise (90 to 95 dB SQNR there) is far below it.
  Neither the 0.3 % unit sigma of the draws nor the specification's -6 dBFS tone is ours to move,
  so the signal had to grow against the floor. The input is now scaled to 3.4 codes at 50 uA
  (R1 35.85 kOhm), which gives about 0.26 dB more signal in codes and lowers the DAC-side noise
  referred to the input by the ratio of R_T + 2 R1. The model with the other block parameters
  unchanged read 85.3 dB worst at 3.4 codes and 85.6 dB at 3.5 codes, within the 1.5 dB scatter of
  ten draws; 3.5 codes also takes the quantizer input to 10.9 codes at 110 % of full scale in the
  loop table, against 7.8 at 3.4, so 3.4 was built. After the change the bench read 87.4, 88.4,
  86.4 and 86.3 dB (attempt 2, the same command), and 74.2 dB worst SNDR at ff_cold. The 2 dB
  gained at the worst corner is more than the signal's 0.26 dB and the lower noise explain, and
  lies within the scatter of the draws, so the margin of 1.3 dB is thin.

The planted DAC fault crashed the block deck.
  With unit 3 drawn 2 % wide the front-end deck's operating point railed both integrators, since
  a differential DC current at VG1 has no path round an integrator, and opamp1's phase at 100 MHz
  fitted no two-pole amplifier, so model_spectrum failed instead of printing a figure (signoff sim
  model_spectrum at tt and ss_hot on a patched copy). The deck now has DC servos round both
  integrators, as the noise bench does. Every parameter stayed the same at tt except opamp1's DC
  gain, which now includes R2's load into int2's held virtual ground (15,000 against 22,000). With
  the fault the bench reads unit 3 at 1.843 uA against 1.808 uA and a worst SFDR of 83.4 dB at tt
  and 82.0 dB at ss_hot, against 87.9 dB at tt without it.

The DC-transfer bench takes the ladder taps instead of the trip search.
  dc_transfer runs the block deck at each of its twelve inputs and corners, and the search would
  add about 360 s of CPU to a run. The mean code does not depend on the thresholds, because the
  loop shapes their error. With the taps or the searched trip points the model read the same mean
  codes at -40 and +30 uA and one code of 200 apart at +5 uA (tt parameters of attempt 2; the taps
  sit up to 14 mV from the trip points at the top comparator).

ngspice's own band integral of the noise read 2.5 % high.
  At 40 points a decade the integral of .noise over 1 Hz to 40 kHz converges only to within about
  2.5 %; a dense grid gives 19.54 uV at tt where the noise bench prints 20.02. The block runs
  integrate a 10-point-a-decade spectrum themselves, piecewise as power laws, which holds within
  0.1 % of the dense grid. The noise bench's row figure is ngspice's and errs on the high side.

The model's noise was the mid-code density, white.
  The block deck took the input noise at mid code and spread it white over the band, 103 nV/Hz^0.5
  at ff_cold where .noise reads 279 nV/Hz^0.5 at 312 Hz and 193 at 781 Hz, so the flicker noise
  that sets the worst records' largest "spur" was missing. The noise is now shaped as the .noise
  spectrum of the worse of mid code and +30 uA (white plus five first-order sections), fitted
  within 0.27 to 0.44 dB from 100 Hz to 1 MHz. The code of +30 uA is the worse at every corner.

The model's first-integrator margin was 43 to 55 deg against the transistors' 65 to 72.
  opamp1's Miller zero holds its phase above -90 deg at 100 MHz, so the two-pole fit from one phase
  point fell back to a 1 GHz second pole at every corner, and the model had no zero. The op-amps
  are now fitted with a zero and two more poles over 1 to 300 MHz, and the model's margin lies
  within 0.03 to 0.56 deg of opamp1_loop's pm_deg at the five corners (signoff sim
  signoff/korsense.toml model_spectrum --corner tt,ss_cold,ss_hot,ff_cold,ff_hot, model against
  schematic).

The op-amp fit ran off at ff_hot and the model diverged.
  The first run of the fitted model at the five corners (the same command, commit 8220df1) stopped
  at ff_hot with integrator 2's nodes at NaN. opamp2 there has a notch near 300 MHz, 36 dB down,
  which no zero and two poles follow, and the unweighted fit sent its third pole to 1.7e45 Hz
  against a zero at 700 MHz. The fit is now weighted by the magnitude of T / (1 + T) of the
  integrator's loop and holds every frequency between 100 kHz and 3 GHz. opamp2's phase error at
  int2's crossover is then 0.06 deg at ff_hot, while the unweighted error over the band stays at 11
  dB and 47 deg, all of it past 150 MHz. opamp1 at ff_hot then had a DC gain of only 447 (its CMFB,
  see Crossed corners), which the model takes as it is.

The model's SFDR misses at ff_cold and ff_hot with the shaped noise.
  With the shaped noise and the fitted op-amps the worst of thirty records is 85.23 dB at tt, 87.10
  dB at ss_cold, 86.04 dB at ss_hot, 84.40 dB at ff_cold and 83.41 dB at ff_hot (model, the same
  command, the same figures at commits 4841fa7 and fd67efb). The worst SNDR is 73.27 dB at ff_cold.
  At tt, ss_hot, ff_cold and ff_hot the worst record's largest three-bin sum is the flicker noise at
  313 to 625 Hz (bins 2 to 4), not a tone of the DAC mismatch, as the design review found at
  ff_cold. The model was not adjusted. The miss is the front end's flicker noise at +30 uA against
  the DAC's unit mismatch under one-element shifting, and it held until the front end's noise was
  cut (model_sfdr after the front end's noise was cut, below).

The planted wide DAC unit moves the model's SFDR below 85 dB, and unbalances the loop deck.
  With unit 3 drawn 2 % wide the worst record reads 82.33 dB at tt, 82.71 dB at ss_cold, 82.50 dB at
  ss_hot, 82.16 dB at ff_cold and 81.80 dB at ff_hot (signoff sim signoff/korsense.toml
  model_spectrum at the five corners on a patched copy of commits 516f09b and fd67efb). Without the
  fault the model then missed at ff_cold and ff_hot (above), so the fault showed only at tt, ss_cold
  and ss_hot; since the noise cut it shows at every corner. The opamp1_loop deck, which the bench
  now runs for the transistors' margin, has no DC path round the integrator, so the wide unit's 36
  nA drives opamp1 off its operating point there, and it reads 80.6 to 87.4 deg at tt, ss_cold,
  ss_hot and ff_cold against 64.6 to 71.8 without the fault. model_pm_agreement then fails at those
  corners under the fault as well. At ff_hot the deck's common-mode loop never crossed 0 dB under
  the fault, and its failed measures stopped the first of these runs. The bench now runs the deck
  only up to its common-mode loop, whose figures it does not use.

The DC transfer still agrees with the new parameter set.
  With the fitted op-amps and the shaped noise the model's mean codes lie within 0.22 % FS of the
  transistors' at -40, +5 and +30 uA (model_agreement; signoff sim signoff/korsense.toml
  dc_transfer --corner tt at commit fd67efb, model against schematic with the extracted array).
  The transistor runs took 0.474 to 0.499 CPU-s a clock there, the unit of the CPU budget below.

model_spectrum costs about half as much again, and model_step is new.
  In whole-modulator clocks at 0.484 CPU-s each (the median of that dc_transfer run),
  model_spectrum takes 102 to 114 clocks a corner (49.2 to 55.0 s, 527 clocks for the five
  corners), against 74 clocks at ff_cold before the changes (35.6 s, the same machine earlier in
  the day). The planted wide unit reruns it at the five corners for another 574 clocks (277.9 s),
  and model_step adds 527 clocks (255.3 s) at the five corners. Most of the new cost is ngspice:
  the opamp1_loop deck (5.5 to 8 s), the second noise run and the fit sweeps in the block deck,
  and model_step's transient (39 to 42 s).

The step bench's first transient ramped both integrators away before the step.
  The DAC was named xdacstep while its latch-hold resistors went to xdac's nodes, which did not
  exist, so the master latches came up at random in the operating point and the first falling
  edge switched four units the wrong way (signoff sim signoff/korsense.toml model_step --corner
  tt). The instance is xdac again. The model's V1 is the output that the p side's virtual ground
  drives, V1N, because the RC network crosses over, so the bench compares it with V1N - V1P.

The DAC switches 0.7 to 0.8 ns later than the model's half clock.
  The model takes the DAC's edge exactly at the falling clock edge (delay_clocks = 0.5, a design
  value), while the latches, the NOR drivers and the switches add 0.7 ns at tt and 0.8 ns at
  ss_cold (model_step's step_dac_delay_ns). Unaligned, that alone gives 5.6 % and 10.2 % of V1's
  excursion, so model_step lines the delay up before it compares the waves. The excess loop delay
  of the model is therefore about 0.008 clocks short, which is not taken into the model yet.

The step comparison missed at ff_cold once the op-amps changed.
  With the new opamp1 the full sign-off run of commit ef4afaf read step_error_pct 2.47 % at
  ff_cold against the 2 % bound (0.70 to 1.52 % at the other corners). Two things added to it. The
  model's step ran with the corner's noise on while the transistors' transient has none, which put
  0.2 to 0.5 % of V1's excursion on the settled wave, and at 64 steps a clock the model's V1 trailed
  and overshot at the DAC edges, where the new opamp1's third pole and zero are fast against a
  1.5 ns step. On the same transient, the model without noise read 2.25 %, and at 256 and at 1024
  steps a clock 0.55 % and 0.56 % (python runs of the bench's own functions on the run's folders).
  The step now runs the model without noise at 256 steps a clock. The spectra stay at 64 steps,
  because the flash samples V2 only at the clock edges, where the doc's integration error holds.

Fixed gmin stepping only hid a failed operating point.
  ngspice's dynamic gmin stepping takes 9,000 to 10,000 iterations to find the new op-amps'
  operating point in opamp2_loop at tt, ss_cold and ff_cold, and twenty fixed steps gave the same
  figures to five digits at all five corners at a quarter of the CPU. Set for every simulation of
  the configuration, the option failed the operating point of opamp1_loop, opamp2_loop and
  flash_thresholds, where ngspice fell back on a transient operating point (sign-off's note), and
  it put the block deck's noise run at the code of +30 uA on a false operating point at ss_cold:
  its density read 7.8 uV/Hz^0.5 against 69 nV/Hz^0.5, the model's noise was a hundred times too
  large and model_sfdr read 35.8 dB there, while model_agreement read 0.51 % FS and one flash
  search of twenty gave no figure (clean-clone run of commit 3e30557). The option was taken out
  everywhere, and the operating points keep their cost.

model_sfdr after the front end's noise was cut.
  With opamp1's flicker devices enlarged and the gate-line reference at three times its current
  (see Op-amps and integrators, and Noise), the worst of the ten draws and three tones reads
  87.45 dB at tt, 88.43 at ss_cold, 87.32 at ss_hot, 86.72 at ff_cold and 86.14 at ff_hot (signoff
  sim signoff/korsense.toml model_spectrum at the five corners, commit ef4afaf, model), where it
  read 83.41 to 87.10 dB with the old front end and the same model. The design target of 86.5 dB
  is missed at ff_hot by 0.36 dB in this first recorded attempt at it. ``make draws`` then
  ran 50 further draws at each corner (commit 1d10143, the same circuits). The 10th percentile of
  the per-draw worst tone is 87.49 dB at tt, 87.46 at ss_cold, 87.12 at ss_hot, 86.47 at ff_cold
  and 86.51 at ff_hot, against an aim of 86 dB, with medians of 88.0 to 89.6 dB. The worst of the
  50 draws is 85.29 dB (ss_cold) to 86.09 dB (ff_hot), so the locked 85 dB does not rest on the
  ten seeds, while 86.5 dB worst of ten needs the remaining noise cut (the scaling of I_u and R1).
  Each corner's 50 draws took 108 to 150 CPU-s, about 300 clocks, too many for CI.
  With model_sfdr met at every corner, the planted wide unit is now caught at all five: it reads
  82.67, 81.54, 81.49, 81.60 and 81.48 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot in the
  clean-clone run of commit 9fdbb60.

Crossed corners
---------------

The locked corners pair slow devices with high passives and fast devices with low passives, always
at the matching end of the supply. ``make crossed`` runs each block's shortest bench at four
crossings as well: fast devices at 105 C and 1.62 V (ff_hot_low), slow devices with low passives
at -40 C and at 105 C (ss_cold_rclow, ss_hot_rclow), and fast devices with high passives at -40 C
and 1.98 V (ff_cold_rchigh). The corners are in signoff/crossed/korsense_crossed.toml, which
``make check`` does not run. The first run (schematic, extracted DAC array, nominal devices for the
loop, range and noise benches, two mismatch samples for the flash and DAC benches) gave:

==============================  ==================================  ==============================
Bench                           Worst crossed figure                Result
==============================  ==================================  ==============================
opamp1_loop, CMFB               20.2 deg, CM error -277 mV          fails at ff_hot_low
opamp1_loop, differential       59.9 deg                            fails at ss_hot_rclow
opamp1_loop, GBW                59.9 MHz                            holds
opamp2_loop                     67.0 deg, CMFB 60.4 deg             holds
ladder_loop                     78.2 deg                            holds
flash_thresholds, 2 samples     25.1 mV                             holds
dac_mismatch, 2 samples         unit current 1.77 to 1.82 uA        holds
input_range                     0.247 V to 0.872 V                  holds
noise, mid code                 24.2 uV                             holds
noise, code of +30 uA           21.9 uV at ff_cold_rchigh           holds after the bench's fix
==============================  ==================================  ==============================

The noise miss was the bench's (see Noise) and holds since the bench's fix, at 21.9 uV. The two
opamp1 misses stood in signoff/pending as crossed items until the repair below.
opamp1's CMFB runs out of range with fast devices at 105 C on the low supply: the output common
mode drops to 0.28 V against 0.56 V. The noise miss at ff_cold_rchigh appears only with the DAC
frozen at code 6, and was traced to the bench's two DC servos working against each other. A first try with mismatch samples on
every bench railed the op-amp loop and noise benches, because a broken loop leaves no DC path round
the integrators, so only the flash and DAC benches take samples there.

After the CMFB repair (see Op-amps and integrators) ``make crossed`` was run again on commit
1d10143 (the same benches and samples). Every row holds at the four crossings but one:
opamp1_loop reads 66.1 deg at worst (ss_hot_rclow) with a CMFB margin of 75.1 deg, opamp2_loop
65.7 and 62.8 deg, the ladder servo 78.2 deg, the pins 0.248 to 0.871 V, the thresholds 25.5 mV at
worst and the noise 22.8 uV at ss_hot_rclow. dac_mismatch's sigma over its two samples is 0.301 %
at ff_cold_rchigh, against 0.3 %. Two samples cannot pin a sigma down (the row takes 30 at tt),
so ``make crossed`` now runs dac_mismatch with 30 samples, which gives 0.147 to 0.217 % at the
four crossings, worst at ss_cold_rclow (commit cc55388, extracted array).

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
