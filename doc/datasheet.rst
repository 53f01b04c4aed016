korsense-adc datasheet
======================

korsense-adc is a second-order continuous-time delta-sigma modulator that turns a sense-FET replica
current of up to ±50 uA into a nine-level code at 10.24 MHz. The 40 kHz band is oversampled 128
times. The feedback DAC has eight current units with one-element-shifting element selection.

Every figure names the run that made it and whether it comes from the transistor schematic, an
extracted layout or the model. The DAC unit array is drawn, and its extracted netlist stands in every
whole-modulator, DAC and noise bench; the other blocks are schematics with estimated wire loads. The
real-number model is not built yet. Every figure below comes from the clean-clone run of ``.ci/run``
on commit 21d3331 (``signoff run``).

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

==================================  ============  ================  ===============  ===========================
Parameter                           Limit         Result            Worst at         View
==================================  ============  ================  ===============  ===========================
Mean-code error, -40 to +30 uA      2 % FS        0.45 % FS         ff_cold, -40 uA  schematic, extracted array
Gain error, -6 dBFS at 40 kHz       2 %           0.77 %            tt               schematic, extracted array
Power at tt                         3 mW          1.54 mW           tt               schematic, extracted array
Start-up from supply ramp           20 us         13.1 us           ss_hot           schematic, extracted array
opamp1 loaded GBW                   40 MHz        56.1 MHz          ss_hot           schematic
First integrator phase margin       60 deg        64.4 deg          ff_cold          schematic
Second integrator phase margin      60 deg        68.8 deg          ss_cold          schematic
CMFB phase margins                  45 deg        63.9 deg          ff_cold          schematic
Ladder servo phase margin           60 deg        79.4 deg          ss_cold          schematic
DAC unit sigma, 30 samples          0.3 %         0.19 %            tt               extracted array
Threshold error, 20 samples         31 mV         23.3 mV           ss_cold          schematic
Input noise, 0 to 40 kHz            30 uV         24.3 uV           ss_hot           schematic, extracted array
Sense-pin range at +-50 uA          0.2 to 1.2 V  0.29 to 0.87 V    ff_cold, ss_hot  schematic, extracted array
DAC unit array area                 25,000 um2    22,031 um2                         drawn
==================================  ============  ================  ===============  ===========================

The real-number model rows (SFDR and SNDR over long records, model agreement) are not built. The
noise figure is an estimate from .noise with the clocked blocks stopped, integrated from 1 Hz,
because ngspice has no periodic noise analysis. It is the worse of two runs, the DAC frozen at mid
code (19.6 uV) and at the code of +30 uA (24.3 uV), because the DAC reference's noise cancels only
at mid code.

.. image:: sine_tt.png

The plot is the whole modulator on transistors at tt with a -6 dBFS sine at 40 kHz (the sine bench
of the same clean-clone run; ``make sim`` draws it again). A 16-clock moving average stands in for the decimation filter that follows the IP.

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
