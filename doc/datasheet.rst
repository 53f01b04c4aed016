korsense-adc datasheet
======================

korsense-adc is a second-order continuous-time delta-sigma modulator that turns a sense-FET replica
current of up to ±50 uA into a nine-level code at 10.24 MHz, for the control loop and the coulomb
counter of a power-management chip on SKY130. The 40 kHz band is oversampled 128 times. The
feedback DAC has eight current units, and its start unit moves on by exactly one every clock
(one-element shifting), so unit mismatch lands near multiples of fs/8 instead of folding harmonics
into the band.

Every figure names the run that made it and its view. "Schematic" is the hand-written transistor
netlist with estimated wire loads, "extracted" is the drawn DAC unit array extracted by Magic (every
bench of the models configuration simulates it in place of its schematic), and "model" is the
real-number SystemVerilog model with parameters from block runs at the same corner. Unless a row
says otherwise, the figures come from the clean-clone run of ``.ci/run`` on commit 9fdbb60
(``signoff run`` of signoff/korsense.toml and signoff/dac_array.toml, SIGNOFF PASS on both), at the
corners tt, ss_cold, ss_hot, ff_cold and ff_hot.

Ports
-----

==========  =========  =====================================================================
Port        Direction  Description
==========  =========  =====================================================================
VDD, VSS    supply     1.62 V to 1.98 V, one domain for analog and logic
IINP, IINN  input      sense current, ±50 uA differential, terminated inside the IP by 10 kΩ
IBIAS       input      10 uA reference current sunk by the IP
CLK         input      10.24 MHz, 50 % duty
RST_N       input      asynchronous active-low reset of the logic
CODE[3:0]   output     number of comparators that tripped, 0 to 8, registered on CLK falling
==========  =========  =====================================================================

Operating conditions
--------------------

==================  ==============================  ============================================
Parameter           Value                           Note
==================  ==============================  ============================================
Supply              1.62 V to 1.98 V
Temperature         -40 C to 105 C
Clock               10.24 MHz, 50 % duty            from the bench
Bias current        10 uA into IBIAS
Input               ±50 uA differential             pins stay between 0.29 V and 0.87 V at full scale
==================  ==============================  ============================================

Transfer
--------

The mean code for a DC input current I is

   code = 4 + I R_T / ((R_T + 2 R1) I_u),  with R_T = 10 kΩ, R1 = 35.85 kΩ, I_u = 1.8 uA,

so one code is 14.7 uA of input, +50 uA reads 7.400 and -50 uA reads 0.600. The gain rests on the
ratio of the termination to R1, both res_high_po of the same width, and on the DAC mirror ratio from
the 10 uA bias current. Offsets are not trimmed.

.. image:: dc_transfer.png

The plot shows the 200-clock mean codes of the transistors (extracted DAC array) and of the model
at the three inputs and five corners of the dc_transfer bench.

Electrical characteristics
--------------------------

==============================  ==========  ===============  ======================  ========================================  ================
Row                             Limit       Result           Worst at                View                                      Bench
==============================  ==========  ===============  ======================  ========================================  ================
mean_code, -40, +5, +30 uA      2 % FS      0.96 % FS        ff_hot, -40 uA          schematic, extracted array                dc_transfer
power                           3 mW        1.60 mW          tt, -40 uA              schematic, extracted array                dc_transfer
function_tt, -6 dBFS at 40 kHz  2 %         0.79 %           tt                      schematic, extracted array                sine
startup                         20 us       13.2 us          ss_hot                  schematic, extracted array                startup
opamp1_gbw                      40 MHz      50.5 MHz         ss_hot                  schematic                                 opamp1_loop
opamp1_pm                       60 deg      67.2 deg         ff_hot                  schematic                                 opamp1_loop
opamp1_cm_pm                    45 deg      77.3 deg         ff_hot                  schematic                                 opamp1_loop
opamp2_pm                       60 deg      66.5 deg         ss_hot                  schematic                                 opamp2_loop
opamp2_cm_pm                    45 deg      62.4 deg         ff_hot                  schematic                                 opamp2_loop
threshold_mismatch, 20 samples  31 mV       21.7 mV          ss_cold                 schematic                                 flash_thresholds
dac_unit_sigma, 30 samples      0.3 %       0.163 %          tt                      extracted array                           dac_mismatch
input_noise, estimate           30 uV       20.4 uV          ss_hot, code of +30 uA  schematic, extracted array                noise
model_sfdr                      85 dB       86.1 dB          ff_hot                  model                                     model_spectrum
model_agreement                 0.5 % FS    0.29 % FS        ss_hot, -40 uA          model against schematic, extracted array  dc_transfer
model_sndr_stretch              74 dB       73.9 dB, missed  ff_hot                  model                                     model_spectrum
model_sfdr_stretch              92 dB       86.1 dB, missed  ff_hot                  model                                     model_spectrum
model_pm_agreement (own row)    3 deg       0.56 deg         ss_cold                 model against schematic                   model_spectrum
model_step_agreement (own row)  2 %         1.32 %           ss_hot                  model against schematic, extracted array  model_step
logic_bench                     0 failures  0                                        RTL                                       logic_bench
logic_setup_slack, 5 % derate   0 ns        7.06 ns          slow corner             routed                                    logic_flow
logic_hold_slack, 5 % derate    0 ns        0.26 ns          fast corner             routed                                    logic_flow
logic_route                     0           0                                        routed                                    logic_flow
input_pin_low (own row)         0.2 V       0.29 V           ff_cold                 schematic, extracted array                input_range
input_pin_high (own row)        1.2 V       0.87 V           ss_hot                  schematic, extracted array                input_range
ladder_servo_pm (own row)       60 deg      79.4 deg         ss_cold                 schematic                                 ladder_loop
array_area (dac_array)          25,000 um2  22,031 um2                               drawn                                     layout
unit_spread (dac_array)         0.1 %       4e-9 %           tt                      extracted                                 dac_array_dc
DRC, LVS (dac_array)            0, match    0, match                                 drawn                                     Magic, Netgen
==============================  ==========  ===============  ======================  ========================================  ================

threshold_mismatch is each comparator's trip point against its ideal fraction (2i - 7)/7 of the
ladder's own span T7 - T0 at the same corner, with CLK from a 100 ps edge through 50 Ω. The span
follows the res_high_po sheet resistance, and the trip points depend on what drives CLK.

Every binding row of the specification holds at every corner it names, and the three planted faults
of the models configuration were caught in the same run, the wide DAC unit by the model's SFDR.
Both stretch rows are missed.

Inside the operating range, the following stand open (signoff/pending). The input noise is
20.4 uV at ss_hot against a design target of 15 uV, its flicker corner is 1.77 kHz at ff_cold
against a target under 1 kHz, and the model's SFDR is 86.1 dB at ff_hot against a design target of
86.5 dB. The limits of the specification (30 uV and 85 dB) are met. Over 50 further DAC draws at
each corner (``make draws``) the 10th percentile of the worst tone is 86.5 to 87.5 dB and the worst
draw 85.3 dB. At the crossings of ``make crossed`` (fast devices hot at 1.62 V, slow devices with
low passives, fast devices cold with high passives) every row holds, the DAC unit sigma at 0.217 %
over 30 samples at worst.

The noise figure is an estimate from .noise with the clocked blocks stopped, integrated from 1 Hz,
because ngspice has no periodic noise analysis. It is the worse of two runs, the DAC frozen at mid
code and at the code of +30 uA, because the DAC reference's noise cancels only at mid code. The
model takes the noise of the noisier code, shaped as its .noise spectrum (white plus five
first-order sections fitted from 100 Hz to 1 MHz).

.. image:: model_spectrum.png

The model's output spectrum of its worst record: the lowest SFDR over ten DAC draws at 0.3 % unit
sigma, three tones and five corners, with the shaped noise of that corner.

.. image:: input_noise.png

.. image:: startup.png

Start-up from a 1 us supply ramp with the clock starting 5 us after it, at +20 uA: the 64-clock mean
code, against the band of 2 % of full scale around the ideal code.

.. image:: sine_tt.png

The whole modulator on transistors at tt with a -6 dBFS sine at 40 kHz (the sine bench of the run,
``make plots``). A 16-clock moving average stands in for the decimation filter that follows the IP.

.. image:: dac_array_layout.png

The DAC unit array (``make layout-png``): eight units in point-symmetric halves round the
reference, with a ring of dummies, 155 x 142 um.

Timing
------

CLK rising samples the flash. Each comparator resolves and its set-reset latch holds the decision
for the rest of the period. The OES pointer advances on the same edge, and the rotator maps the
count to SEL combinationally. The DAC flip-flops take SEL on CLK falling, so the DAC pulse starts
half a clock after the sample, which is the delay the loop was designed for. CODE is registered on
CLK falling and is stable at the next rising edge. The logic's routed timing (logic_flow) budgets
32 ns from the rising edge for THERM, 2 ns of DAC flip-flop setup before the falling edge, and 20 ns
for the reader of CODE after it.

RST_N is asynchronous and active low. While it is low the pointer stays at unit 0 and the DAC still
follows the flash, so the loop is closed from the first clock. Hold RST_N low until VDD and CLK are
stable. Its release is not synchronised: a release near a clock edge can start the pointer a clock
late, which any start unit tolerates, or give one wrong CODE after reset.
