korsense-adc datasheet
======================

korsense-adc is a second-order continuous-time delta-sigma modulator that turns a sense-FET replica
current of up to ±50 uA into a nine-level code at 10.24 MHz. The 40 kHz band is oversampled 128
times. The feedback DAC has eight current units with one-element-shifting element selection.

Every figure names the run that made it and whether it comes from the transistor schematic, an
extracted layout or the model. Nothing is drawn yet and the real-number model is not built, so every
figure below is from the schematic with estimated wire loads. Runs are ``signoff sim
signoff/korsense.toml BENCH --corner CORNER`` unless stated otherwise.

Operating conditions
--------------------

==================  ==============================  ============================================
Parameter           Value                           Note
==================  ==============================  ============================================
Supply              1.62 V to 1.98 V                one domain for analog and logic
Temperature         -40 C to 105 C
Clock               10.24 MHz, 50 % duty            from the bench
Bias current        10 uA into IBIAS
Input               ±50 uA differential             into the internal 10 kΩ termination
==================  ==============================  ============================================

Transfer
--------

The mean code for a DC input current I is

   code = 4 + I R_T / ((R_T + 2 R1) I_u),  with R_T = 10 kΩ, R1 = 37.09 kΩ, I_u = 1.8 uA,

so one code is 15.2 uA of input, +50 uA reads 7.300 and -50 uA reads 0.700. The gain rests on the
ratio of the termination to R1, both res_high_po of the same width, and on the DAC mirror ratio from
the 10 uA bias current.

Electrical characteristics
--------------------------

=================================  ============  ===============  ===============  ================================
Parameter                          Limit         Result           Worst at         Run
=================================  ============  ===============  ===============  ================================
Mean-code error, -40 to +30 uA     2 % FS        0.82 % FS        ss_cold          signoff run, dc_transfer
Gain error, -6 dBFS at 40 kHz      2 %           0.65 %           tt               signoff sim, sine
Power                              3 mW          1.63 mW          ff_cold          signoff run, dc_transfer
Power at tt                        3 mW          1.52 mW          tt               signoff run, dc_transfer
Start-up from supply ramp          20 us         14.7 us          ss_hot           signoff sim, startup
opamp1 loaded GBW                  40 MHz        55.4 MHz         ss_hot           signoff run, opamp1_loop
First integrator phase margin      60 deg        72.7 deg         ff_cold          signoff run, opamp1_loop
Second integrator phase margin     60 deg        71.9 deg         ss_cold          signoff run, opamp2_loop
CMFB phase margins                 45 deg        68.3 deg         ff_cold          signoff run, op-amp loops
DAC unit sigma, 30 samples         0.3 %         0.17 %           tt               signoff run, dac_mismatch
Threshold error, 20 samples        31 mV         34 to 58 mV      ss_cold          signoff run, flash_thresholds
Input noise, 0 to 40 kHz           30 uV         34.3 uV          ss_hot           signoff run, noise (estimate)
Sense-pin range at +-50 uA         0.2 to 1.2 V  0.30 to 0.88 V   ff_cold, ss_hot  signoff run, input_range
=================================  ============  ===============  ===============  ================================

All figures are from the schematic. The threshold and noise rows are not met yet, and the
real-number model rows (SFDR and SNDR over long records, model agreement) are not built. The noise
figure is an estimate from .noise with the DAC held at mid code and the clocked blocks stopped,
integrated from 1 Hz, because ngspice has no periodic noise analysis.

.. image:: sine_tt.png

The plot is the whole modulator on transistors at tt with a -6 dBFS sine at 40 kHz (the sine bench,
``make sim``). A 16-clock moving average stands in for the decimation filter that follows the IP.

Timing
------

CLK rising samples the flash. Each comparator resolves and its set-reset latch holds the decision
for the rest of the period. The OES pointer advances on the same edge, and the rotator maps the
count to SEL combinationally. The DAC flip-flops take SEL on CLK falling, so the DAC pulse starts
half a clock after the sample, which is the delay the loop was designed for. CODE is registered on
CLK falling and is stable at the next rising edge.

RST_N is asynchronous and active low. While it is low the pointer stays at unit 0 and the DAC still
follows the flash, so the loop is closed from the first clock. Hold RST_N low until VDD and CLK are
stable.
