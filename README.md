# korsense-adc

korsense-adc digitizes the battery current of a power-management chip on SKY130. A sense-FET
replica drives up to ±50 uA into a 10 kΩ res_high_po termination inside the IP, and a second-order
continuous-time delta-sigma modulator converts the termination voltage at 10.24 MHz into a nine-level
code every clock. The regulator's control loop and the coulomb counter read that code after their own
decimation. The signal band is 40 kHz (oversampling ratio 128).

The feedback DAC has eight current units. Its start unit moves on by exactly one every clock,
whatever the code (one-element shifting), so unit mismatch is pushed to multiples of fs/8 instead of
folding harmonics into the band, while the DAC switches about two units a clock.

```
            termination       first integrator        second integrator        flash
 IINP ──┬── 5k ──┬── R1 ─► VG1P ┌──────────────┐ V1P ─ R2 ─►┌──────────────┐ V2P ┌──────────────┐
        │       VCM             │ opamp1, CMFB │            │ opamp2, CMFB │ ──► │ 8 StrongARM  │ THERM[7:0]
 IINN ──┴── 5k ──┴── R1 ─► VG1N │ C1 + Rz1     │ V1N ─ R2 ─►│ C2 + Rz2     │ V2N │ + SR latches │ ──────┐
                          ▲  ▲  └──────────────┘            └──────────────┘     │ res ladder   │       │
            NMOS sinks ───┘  │ IDACP / IDACN                                     └──────▲───────┘       │
          (4 I_u per side)   │                  SEL[7:0]   ┌──────────────────┐        │ CLK rising    │
                   ┌─────────┴──────────────┐◄─────────────│ OES logic (SV):  │◄───────┼───────────────┘
                   │ DAC: 8 PMOS units,     │              │ count, pointer,  │        │
                   │ flip-flops, switches   │              │ rotator          │──► CODE[3:0]
                   └─────────▲──────────────┘              └──────────────────┘        │
                             │ CLK falling (half a clock later)                       │
 IBIAS ──► bias bank: mirrors, VCM follower, VOCM1, VOCM2, DAC gate and cascode, sink and ladder currents
```

## Quick start

On a machine with the tools listed under Sign-off:

```
make sim      # the whole modulator on transistors at tt, about 13 CPU-minutes
make check    # what CI runs: the Python tests, then signoff run on every configuration
```

`make sim` builds the logic, the DAC array's layout and the model, then runs dc_transfer at -40,
+5 and +30 uA and the -6 dBFS sine at tt through `signoff sim`, with a progress line every minute.
It prints each row's figure (mean_code, power, model_agreement, function_tt), writes
build/sim/sine_tt.png, and ends with `sim: every row met` or, with a non-zero exit, `sim: FAILED`
and the rows that were missed or got no figure. `make check` took 25 minutes on eight cores
(83 CPU-minutes) in the run below, and ends with the verdict of each configuration and the
pending list.

## Results

Every figure below comes from the clean-clone run of `.ci/run` on commit 9fdbb60 (`signoff run` of
signoff/korsense.toml and signoff/dac_array.toml), which ended SIGNOFF PASS on both. "Schematic"
means the hand-written transistor netlists with estimated wire loads, and "extracted" the drawn
DAC unit array, extracted by Magic, which every bench of the models configuration simulates in
place of its schematic. "Model" is the real-number model with parameters from block runs at the
same corner, with noise shaped as the .noise spectrum and op-amps fitted with their zero
(doc/model.rst). Every row runs at the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot
unless it names fewer.

| Row | Limit | Result | Worst at | Bench | View | Status |
|---|---|---|---|---|---|---|
| mean_code, 200-cycle mean at -40, +5, +30 uA | 2 % FS | 0.96 % FS | ff_hot, -40 uA | dc_transfer | schematic, extracted array | met at every corner |
| power | 3 mW | 1.60 mW | tt | dc_transfer | schematic, extracted array | met |
| function_tt, -6 dBFS sine at 40 kHz | 2 % | 0.79 % | tt | sine | schematic, extracted array | met |
| startup | 20 us | 13.2 us | ss_hot | startup | schematic, extracted array | met at every corner |
| opamp1_gbw | 40 MHz | 50.5 MHz | ss_hot | opamp1_loop | schematic | met |
| opamp1_pm | 60 deg | 67.2 deg | ff_hot | opamp1_loop | schematic | met |
| opamp1_cm_pm | 45 deg | 77.3 deg | ff_hot | opamp1_loop | schematic | met |
| opamp2_pm | 60 deg | 66.5 deg | ss_hot | opamp2_loop | schematic | met |
| opamp2_cm_pm | 45 deg | 62.4 deg | ff_hot | opamp2_loop | schematic | met |
| dac_unit_sigma, 30 samples | 0.3 % | 0.163 % | tt | dac_mismatch | extracted array | met |
| threshold_mismatch, 20 samples, against the ladder's own span, CLK a 100 ps edge through 50 Ω | 31 mV | 21.7 mV | ss_cold | flash_thresholds | schematic | met |
| input_noise, estimate from .noise | 30 uV | 20.4 uV | ss_hot, code of +30 uA | noise | schematic, extracted array | met |
| model_sfdr, ten DAC draws, three tones | 85 dB | 86.1 dB | ff_hot | model_spectrum | model | met at every corner |
| model_agreement, on mean_code's means | 0.5 % FS | 0.29 % FS | ss_hot and ff_hot, -40 uA | dc_transfer | model against schematic, extracted array | met at every corner |
| model_sndr_stretch | 74 dB | 73.9 dB | ff_hot | model_spectrum | model | missed (stretch, gates nothing) |
| model_sfdr_stretch | 92 dB | 86.1 dB | ff_hot | model_spectrum | model | missed (stretch, gates nothing) |
| model_pm_agreement (own row) | 3 deg | 0.56 deg | ss_cold | model_spectrum | model against schematic | met |
| model_step_agreement (own row) | 2 % | 1.32 % | ss_hot | model_step | model against schematic, extracted array | met |
| input_pin_low / input_pin_high (own rows) | 0.2 V / 1.2 V | 0.29 V / 0.87 V | ff_cold / ss_hot | input_range | schematic, extracted array | met |
| ladder_servo_pm (own row) | 60 deg | 79.4 deg | ss_cold | ladder_loop | schematic | met |
| logic_bench | 0 failures | 0 | | logic_bench | RTL | met |
| logic_setup_slack, 5 % derate | 0 ns | 7.06 ns | slow corner | logic_flow | routed on sky130hd | met |
| logic_hold_slack, 5 % derate | 0 ns | 0.26 ns | fast corner | logic_flow | routed on sky130hd | met |
| logic_route | 0 | 0 | | logic_flow | routed on sky130hd | met |
| DAC array DRC, LVS, unit spread (signoff/dac_array.toml) | 0, match, 0.1 % | 0, match, under 1e-8 % | tt, ss_cold, ff_cold | dac_array_dc | extracted | met |

The three planted faults of the models configuration (a Miller capacitor at a quarter of its area,
the rotator off by one, DAC unit 3 drawn 2 % wide) and the layout fault of the array (unit 6's b half
strapped to unit 7) were caught in the same run; the wide unit moved the model's SFDR below 85 dB.
The run used 4,957 CPU-seconds (81 min 33 s user and 1 min 4 s system, 24 min 36 s on eight cores
with four sign-off jobs), which is 9,388 whole-modulator clocks at that run's 0.528 CPU-s a clock,
over the budget of 8,000. signoff/pending lists what stays open, with its reasons: that budget, the
design targets of 15 uV input noise, a flicker corner under 1 kHz and 86.5 dB model SFDR
(doc/design_notes.rst).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, one domain for analog and logic |
| IINP, IINN | input | sense current, ±50 uA differential, terminated inside the IP; at full scale the pins stay between 0.29 V and 0.87 V over the corners |
| IBIAS | input | 10 uA reference current sunk by the IP |
| CLK | input | 10.24 MHz clock, 50 % duty |
| RST_N | input | asynchronous active-low reset of the logic; hold it low until VDD and CLK are stable |
| CODE[3:0] | output | number of comparators that tripped, 0 to 8, registered on CLK falling |

The ideal mean code for a DC input current I is 4 + I R_T / ((R_T + 2 R1) I_u) with R_T = 10 kΩ,
R1 = 35.85 kΩ and I_u = 1.8 uA, so +50 uA reads 7.400 and -50 uA reads 0.600.

## Using it

| Command | What it does |
|---|---|
| `make sim` | the whole modulator on transistors at tt: mean codes, power and model agreement at three DC inputs, the gain error of a -6 dBFS sine, and build/sim/sine_tt.png; a progress line every minute; exits non-zero naming each row missed or without a figure |
| `make plots` | the datasheet's plots (doc/*.png, the sine record too) from the bench folders of a sign-off run (PLOT_RUN, default build/signoff/korsense) |
| `make check` | the Python tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make layout` | the drawn DAC unit array from its Magic script (build/layout/dac_array.gds); `make layout-png` draws doc/dac_array_layout.png |
| `make draws` | the model's worst tone over 50 further DAC draws at each corner, with the 10th percentile (signoff/draws), outside CI; about two CPU-minutes a corner |
| `make crossed` | each block's shortest bench at the crossings of the supply, temperature, device and passive ranges (signoff/crossed), outside CI |
| `make loop` | the loop design table (doc/loop_table.rst) |
| `make logic-flow` | the OES logic through the OpenROAD flow on sky130hd (build/logic_flow), then its routed timing at the slow and fast corners with a 5 % derate, and its routing and antenna violations; about 190 CPU-seconds |
| `make model` | the real-number model of the loop in Verilator (build/model/korsense_model), run from Python with korsense.model.run; see doc/model.rst |
| `make tables` | gm/ID and inverter delay tables of the kit's nfet_01v8 and pfet_01v8 (build/tables) |

CI runs `.ci/run`, which installs the Python packages in requirements.txt, runs `make check` and
prints the run's CPU in whole-modulator clocks (scripts/ci_cost.py): its CPU over the median CPU a
clock of the dc_transfer runs at tt in the same run. The budget is 8,000 clocks.

## Sign-off

The project needs the `signoff` tool (`signoff help`) with ngspice, Icarus Verilog, Verilator,
Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 PDK
under `$PDK_ROOT`. `signoff run signoff/korsense.toml` simulates every
bench at the corners in signoff/korsense.limits.toml, with the extracted DAC unit array in place of
its schematic, and holds each figure to its limit. `signoff run signoff/dac_array.toml` checks the
drawn array itself: DRC, LVS and its own rows. Only a run whose last line is
SIGNOFF PASS is signed off. Rows that are not met or not built yet are listed, with their reasons, in
signoff/pending, and a run with open rows ends SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: leaves (listed in signoff/korsense.toml) and the levels above them |
| layout/ | the Magic script that draws the DAC unit array, and its picture script |
| rtl/ | the OES logic in SystemVerilog |
| logic/flow/ | the OpenROAD flow configuration of the logic, its constraints and its timing script |
| model/ | the real-number model of the modulator in SystemVerilog, around the OES logic |
| benches/ | ngspice decks, the whole-modulator and model testbench scripts and the logic flow script |
| korsense/ | Python: loop design, output-code measurements, block runs for the model and the model's driver |
| scripts/ | gm/ID tables, loop design table, plots |
| tests/ | Python tests, the logic testbench, planted faults (tests/faults) |
| doc/ | design review, design notes, loop table, datasheet plots |
