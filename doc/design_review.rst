Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by hand and with small loop models, and ran no circuit
simulation. A second set of cases came from a later reading of the plan. Every case below held for
the plan as written, and the design carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The DAC gave half the current the input needs: at +20 uA the loop sat at code 6.47 where the
       transfer said 5.23, and it overloaded above 32 uA.
     - blocks mean_code
     - I_u = 1.8 uA, so the ideal code is 4 + I R_T / ((R_T + 2 R1) I_u).
     - mean_code at -40, +5 and +30 uA at every corner (dc_transfer); function_tt (sine)
   * - With that current the DAC's common mode lifted VG1 to 0.70 V at ss_cold, leaving under 0.9 V
       for the PMOS input pair and the DAC stack at 1.62 V.
     - blocks mean_code at ss_cold
     - Matched NMOS sinks of 4 I_u at each VG1 take the DAC's common-mode current, so VG1 sits near
       VCM (0.55 V). This is the plan's alternative; it was chosen because of the next case.
     - dc_transfer prints vg1_cm_v at every corner; mean_code at ss_cold
   * - At full scale one sense pin fell to about 2 mV at ss_cold (VCM 0.22 V, resistors 17 % high),
       where no replica transistor can sink 50 uA. Every row passed because the rows stop at -40 uA.
     - blocks the product at full scale
     - VCM moved to 0.55 V with the NMOS sinks above, so the pins swing 0.33 to 0.77 V at +-50 uA.
     - input_pin_low and input_pin_high (input_range bench) at every corner
   * - opamp2's input common mode equalled VOCM1 = 0.85 V, which left 0.77 V of PMOS headroom at
       1.62 V.
     - blocks the slow corners
     - VOCM1 = 0.6 V and VOCM2 = 0.95 V.
     - opamp2_pm and mean_code at ss_cold and ss_hot
   * - The loop mapping lacked k0's second zero resistor, and C1 = 2 pF needed Rz1 = 27 kOhm, so the
       first integrator's loop reached only 13 to 25 MHz with a 40 MHz op-amp.
     - eats opamp1 margin
     - k0 = k2 a b and k1 = k2 (a + b) with both zero resistors, C1 = 10 pF and Rz1 = 5.4 kOhm, and
       opamp1 sized for about 64 MHz loaded GBW.
     - scripts/loop_design.py with tests/test_loop.py; opamp1_gbw and opamp1_pm
   * - The outer comparators lost one device of each input pair at ss_cold, raising their offset 1.5
       times; 20 samples failed the threshold row in 40 to 50 % of seed sets.
     - may block threshold_mismatch
     - VOCM2 = 0.95 V and outer input pairs of about twice the area.
     - threshold_mismatch at VOCM2 and at VOCM2 +- 50 mV
   * - An 11 mV threshold sigma passes 31 mV on 160 draws with 46 % odds.
     - eats margin
     - Every threshold is designed for 7 mV sigma.
     - threshold_mismatch
   * - The model SFDR row has little margin: worst of ten seeds at 0.3 % sits at 81 to 87 dB, and the
       loop's own tones at 83.5 to 92.6 dB.
     - may block model_sfdr
     - The loop script runs the model rows on a circuit model of the loop before sizing. The first
       NTF (out-of-band gain 1.5) gave a worst SFDR of 83.8 to 85.5 dB there, so the NTF was chosen
       again (next table). Out-of-band gain 2.0 at 3.3 codes gives 86.2 dB with loaded op-amps and
       19.6 uV of input noise.
     - model_sfdr (model_spectrum); doc/loop_table.rst
   * - Start-up could pass a stuck loop: an unreset pointer leaves SEL unknown, a railed loop averages
       to a good common mode, and a late clock leaves the DAC latches in a power-up state.
     - bench gap
     - RST_N is held low in every whole-modulator bench until VDD and CLK are stable. The logic
       follows the flash during reset, with the pointer held at unit 0, so the loop is closed from
       the first clock. The start-up row needs the mean code as well as both common modes.
     - startup at every corner; the reset test in logic_bench
   * - The CPU budget did not close: 1.1 to 2.2 s a clock made one sign-off run 42 to 63 minutes.
     - blocks the 30-minute aim
     - Whole-modulator runs save only the codes, supply current and a few common-mode nets; the three
       DC inputs run in parallel; sine uses 512 clocks; no planted fault aims at a whole-modulator
       bench.
     - cpu_s_per_clock printed by every whole-modulator bench; doc/design_notes.rst
   * - One unit against the mean of eight has a sigma of 0.935 sigma_u, so 0.32 % reads 0.30 %.
     - minor
     - dac_mismatch scales the deviation by sqrt(8/7).
     - dac_unit_sigma (dac_mismatch)

Review of the first whole circuit
---------------------------------

The first transistor-level circuit was reviewed from the netlists, benches and waveforms of a
clean-clone sign-off run, from operating-point and transient runs at ss_cold, and from runs of the
ideal-circuit loop (korsense/loop.py) at other NTFs, noise levels and RC factors. A second reading of
the revised plan worked by arithmetic and by the ideal-circuit loop with single-pole op-amps.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The NTF with out-of-band gain 1.5 cannot hold 85 dB: with an ideal DAC the loop's own fifth
       and seventh harmonics of a 4.5 kHz tone sit at 86.7 dB, and ten seeds at 0.3 % give a worst
       SFDR of 84.8 dB before any noise.
     - blocks model_sfdr
     - The NTF is chosen again between out-of-band gain 2.0 and 2.5 on a table with both op-amps'
       loaded bandwidth, the design's noise and RC x0.75 and x1.3, with the input scaled to about
       3.4 codes.
     - doc/loop_table.rst (make loop); model_sfdr once the model exists
   * - Thermal noise and the one-element-shifting floor share the SFDR measure: with 30 uV of input
       noise the ideal loop's worst SFDR is 83.8 to 84.5 dB.
     - blocks model_sfdr
     - The design target for input noise is 15 uV at ss_hot. The DAC side is cut by degenerated
       sinks, the units' gm/ID and the R1 scaling.
     - input_noise (noise bench); model_sfdr
   * - The outer thresholds follow the signal-to-ladder common mode: comparator 7 at ss_cold trips
       near +2 mV with the signal centred on the ladder and near -20 mV at the chip's V2 common
       mode, 23 mV off.
     - blocks threshold_mismatch
     - The ladder centre follows the measured V2 common mode through a res_high_po averager with a
       MIM capacitor, and the servo is balanced at the real top current. The servo loop has a
       phase-margin row of its own.
     - threshold_mismatch with the flash driven by integrator2; the ladder servo row
   * - DAC-side noise reaches the input through 90 kOhm: each NMOS common-mode sink gives about
       30 nV/Hz^0.5 at the input from thermal noise alone, and the noise bench froze the DAC at mid
       code, where the gate line's noise cancels.
     - blocks input_noise
     - Degenerated sinks, lower unit gm/ID, a smaller R1, and a second noise run at the code of
       +30 uA.
     - input_noise at both codes
   * - The loop benches hid opamp1's CMFB tail in triode: with the bias bank's VOCM1 of 0.627 V at
       ss_cold the tail had 74 mV of VSD against 101 mV of VDSAT, while the benches forced 0.6 V.
     - hides a slow-corner fault
     - Every block bench takes its references from the bias bank, and the CMFB pair got the headroom
       back.
     - opamp1_cm_pm and the CMFB margins printed by opamp1_loop at ss_cold
   * - The op-amp loop benches loaded V2 with 8 x 15 fF a side, against 230 to 315 fF of comparator
       gates and wiring.
     - rows judged on a lighter load
     - V2 is loaded by the real flash with its clock held, and its wire loads.
     - opamp1_pm, opamp2_pm
   * - CI may not finish on a two-core machine: the whole-modulator runs alone came to about
       9,000 CPU-seconds, and the clean-clone run used 14,300.
     - may stop every landing
     - 7,200 CPU-seconds for one whole run: unit currents from one operating point, a trip-point
       search without linear ramps, device bypass and a 5 ns step cap in the whole-modulator runs,
       a gate-line start-up boost, and CPU printed from each run's own resource use.
     - cpu_s printed by every command bench; the CPU sum in doc/design_notes.rst
   * - A higher out-of-band gain shortens R2 C2: at gain 2.5, RC x0.75, +50 uA and a 20 MHz opamp2
       the code sits at 8 for 24 clocks and the quantizer input reaches 76 codes.
     - blocks every row if chosen blindly
     - The NTF table models both op-amps with their loaded bandwidth and second pole at each
       corner, keeps int2's loop bandwidth five times its unity-gain frequency, and prefers 2.0.
     - doc/loop_table.rst; mean_code at ff_cold
   * - The noise bench referred noise to the loaded termination, 8.89 kOhm instead of the 10 kOhm of
       the specification's scale, which read 11 % low.
     - eased the noise limit by 1 dB
     - Input current noise is multiplied by 10 kOhm, and the loop script uses the same scale.
     - input_noise
   * - A larger I_u does not fit today's unit: at 3 uA in the same unit the gate line falls to about
       0.1 V at ss_cold.
     - blocks mean_code at ss_cold
     - I_u stays 1.8 uA in this revision. A later rescale scales the unit width with I_u at constant
       current density; the layout script keeps the half's size in one place for that.
     - gate_v printed by dac_mismatch; mean_code at ss_cold
   * - The loop script's stability test ignored the flash's range: at gain 2.5 and RC x0.75 the
       quantizer input peaked at 5.4 codes at +50 uA and was called stable.
     - overload at the fast corner
     - A swing limit of +-4 codes at the quantizer input, with the real op-amps, is part of the
       criterion.
     - doc/loop_table.rst

Review of the model and the logic flow
--------------------------------------

The real-number model, its block runs, the rescaled input and the logic's flow were reviewed from
runs of the benches at the four corners (signoff sim), from model runs with changed parameters, and
from a copy of the project with the planted DAC fault applied.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With 3.3 codes at 50 uA the model's worst SFDR over ten draws was 84.6 dB at ss_cold and
       84.2 dB at ss_hot. Without noise it was 87.4 dB at ss_hot and with equal units 92.5 dB, so the
       unit mismatch of one-element shifting sets the floor.
     - blocks model_sfdr
     - The input is scaled to 3.4 codes (R1 35.85 kOhm), which gave 86.3 dB worst over the four
       corners. The 1.3 dB of margin is within the scatter of the draws.
     - model_sfdr at every corner (model_spectrum); the loop table's swing at 110 %
   * - The block deck had no DC path round the integrators. With one DAC unit 2 % wide the
       operating point railed opamp1 and the deck failed, so the planted fault crashed the model
       bench instead of moving its figure.
     - fault not caught
     - DC servos as in the noise bench hold both integrators; their corner lies far below 1 Hz.
     - the fault dac_unit3_two_percent_wide, caught by model_sfdr
   * - The noise bench at the code of +30 uA railed int2, because its two DC servos pulled V1 two
       ways; it read 233 uV at tt and 21.8 mV at a crossed corner, and 24.3 uV at ss_hot only by
       chance.
     - false figure of input_noise
     - The second servo drives int2's own virtual grounds.
     - input_noise; make crossed
   * - The model takes the mid-code noise, 23 % below the code of +30 uA at ss_hot, so it reads
       optimistic for the tone's peaks.
     - eats model_sfdr margin
     - None in the circuit. With the +30 uA level the model still read 85.2 dB worst at ff_cold
       and 86.2 dB at ss_hot (same draws and parameters).
     - stated in doc/design_notes.rst and the datasheet
   * - The block runs at every input of dc_transfer would add about 360 s of CPU with the
       trip-point search.
     - CI budget
     - dc_transfer's model takes the ladder taps from the same deck, because the mean code does
       not depend on the thresholds (same means within one code of 200 with either).
     - model_agreement
   * - RST_N's release reaches the pointer and CODE registers without a synchroniser, so a release
       near an edge can break recovery timing for one clock.
     - one late pointer step or one wrong code after reset
     - None: any start unit serves the DEM, and the release is bounded to 10 ns in the flow's
       constraints. The datasheet says so.
     - logic_flow; the reset test in logic_bench


Review of the specification as built
------------------------------------

The landing that completed the specification was reviewed by reading every leaf, bench and the
model, by a clean-clone sign-off run, by runs of the op-amp and noise benches at fast and hot
corners, by runs of the model on DAC draws and tones that its bench never used, and by following
the README on a fresh clone. A reading of the plan's second revision, by arithmetic and by runs of
the ideal-circuit loop only, added the last five cases. The figures in the fixes come from the run
named in the README's results unless a case names another.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - opamp1's CMFB pair was in triode whenever the devices were fast and hot. At ff, 105 C,
       1.98 V, res and cap low, the output common mode sat 477 mV under VOCM1 with 14.6 deg of CMFB
       margin, and the start-up record never settled. No corner of the lock was fast and hot.
     - blocks opamp1_cm_pm and startup inside the operating range
     - Low-threshold CMFB diodes and sinks at lower VGS, a longer CMFB pair, fold currents
       balanced at tt; opamp1_loop prints every device's saturation margin. The lock has a fifth
       corner, ff_hot.
     - opamp1_cm_pm and startup at ff_hot; make crossed
   * - The model's noise was white where the circuit's is flicker below a few kHz (279 nV/Hz^0.5
       at 312 Hz against a flat 103 at ff_cold), and the worst record's largest spur was a noise
       cluster at 781 Hz.
     - hides a model_sfdr fault
     - The model's noise is white plus five seeded first-order sections, fitted to the .noise
       spectrum from 100 Hz to 1 MHz at the noisier of mid code and the code of +30 uA. A fit off
       by more than 1 dB fails the bench.
     - model_spectrum (noise_fit_error_db and the spot densities, model against .noise);
       tests/test_model.py
   * - The model's op-amps did not come from the block runs: opamp1's second pole fell back to a
       1 GHz default at every corner, there was no zero, and the model's first-integrator margin
       was 42.7 to 54.7 deg against the bench's 64.6 to 72.3.
     - hides a fault, moves the main figure
     - Both op-amps are fitted with a zero and three poles over the AC sweep, with no default. A
       fit that misses the measured phase at the loop crossover by more than 3 deg fails the bench.
     - model_pm_agreement (model against the opamp1_loop deck, 3 deg); model_step_agreement
   * - The main figure rested on the choice of seeds: over 100 fresh draws the landed model's
       worst draw read 84.9 to 86.6 dB, and ten draws under other names read 84.5 dB at ss_hot.
     - model_sfdr is a coin toss
     - Noise cut at its low-frequency end (opamp1's flicker devices, the gate-line reference), a
       design target of 86.5 dB worst of ten on the honest model, and the 10th percentile over 50
       further draws at each corner recorded in the design notes.
     - model_sfdr; make draws
   * - The DAC reference sink xndac kept 24 mV over VDSAT at ss_cold, and the unit current fell 3 %
       for a 40 mV supply droop.
     - eats mean_code margin
     - Bank mirrors degenerated by 10 kOhm at 10 uA instead of 12, and xndac at three times the
       current with eight reference units beside the array's four. It keeps 45 mV, and the unit
       current falls 1.6 % for 40 mV.
     - dac_mismatch and noise print dac_reference_margin_v
   * - opamp2's tail carried 33.2 of its 40 uA at ss_cold (VSD 0.175 V).
     - eats opamp2 margin
     - A low-threshold input pair gives the tail its VSD back; the loop bench prints the margin of
       every device.
     - opamp2_pm and opamp2_cm_pm; opamp2_loop's printed margins
   * - make sim built no model, so three of its four rows read "not measured" and it still exited
       0; its progress line counted the model's records, it rewrote a tracked plot, and the README
       and datasheet disagreed with the pending list.
     - the main command does not work for a new user
     - make sim builds the model, counts only its four transistor records, plots under build/ and
       exits non-zero naming each row that is missed or has no figure. The README has a quick
       start, and the datasheet lists what is pending inside the operating range.
     - tests/test_make_sim.py, which fails on the earlier Makefile
   * - The CPU budget in seconds judged the machine: the same dc_transfer run took 279 to 343 CPU-s
       on one machine and 75 on another.
     - a false pending row and no real budget
     - The budget is 8,000 whole-modulator clocks: the run's CPU over the median cpu_s_per_clock
       of its dc_transfer runs at tt. .ci/run prints the figure.
     - scripts/ci_cost.py at the end of .ci/run; the design notes record each clean-clone run
   * - The clock budget did not close: a 50-draw percentile in CI is about 500 clocks, doubled by
       the model fault's rerun, and the modes' mean codes about 1,430, so 5,700 + 1,100 + 1,430 +
       500 = 8,730 clocks before the larger flow.
     - stops the CI budget
     - The percentile is a make target outside CI (make draws), and every new bench is costed in
       clocks before it lands. The modes are not built yet.
     - the CI cost in clocks per clean-clone run, in the design notes
   * - An offset bench with the DAC frozen at one mid-code selection would measure the units'
       own errors (six trim LSBs), which one-element shifting removes in operation.
     - would hide a trim fault
     - The offset trim is not built yet. Its bench will take the mean of eight operating points
       with the selection rotated, and the residual will be checked on the model.
     - none yet
   * - A CIC4 by 32 with a half-band cannot be flat within 0.05 dB to 40 kHz, and the fold band at
       the CIC's own decimation aliases at 68.5 to 77 dB.
     - would block the decimator
     - The decimation filter is not built yet. The plan's chain is a CIC4 by 16, a droop-correcting
       FIR by 2 and a half-band by 2, with the output saturating.
     - none yet
   * - Scaling alone cannot reach 15 uV at the code of +30 uA: scaled to I_u = 4 uA and R1 = 14 kOhm
       the landed table gives 18.4 uV, with the gate-line reference at 7.9 uV and opamp1 at 10.5 uV
       unscaled.
     - eats the model margin
     - opamp1's flicker devices and the gate-line reference were cut first. The scaling of I_u and
       R1 is not built yet; the design notes give its estimate on top of today's circuit.
     - input_noise at the code of +30 uA, with the spot densities at 300 Hz and 10 kHz
   * - The dynamic agreement first planned, out-of-band code power of a 512-clock record, moves by
       1.8 % for a 22 deg margin error while one record scatters by 7.5 %.
     - hides a fault
     - The model's loop margin is held within 3 deg of the transistors', and a deterministic
       one-clock DAC step with the flash held is compared.
     - model_pm_agreement and model_step_agreement
