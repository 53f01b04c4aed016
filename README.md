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

## Results

Every figure below comes from the run named beside it. "Schematic" means the hand-written transistor
netlists with estimated wire loads. Nothing is drawn or extracted yet, and the real-number model is
not built yet.

| Row | Limit | Result | Worst at | Run | Source | Status |
|---|---|---|---|---|---|---|
| mean_code, 200-cycle mean at -40, +5, +30 uA | 2 % FS | -0.82 % FS | ss_cold, -40 uA | `signoff run`, dc_transfer | schematic | met at every corner |
| power | 3 mW | 1.52 mW | tt | `signoff run`, dc_transfer | schematic | met |
| function_tt, -6 dBFS sine at 40 kHz | 2 % | 0.65 % | tt | `signoff sim ... sine --corner tt` | schematic | met |
| startup | 20 us | 14.7 us | ss_hot | `signoff sim ... startup` | schematic | met at every corner |
| opamp1_gbw | 40 MHz | 55.4 MHz | ss_hot | `signoff run`, opamp1_loop | schematic | met |
| opamp1_pm | 60 deg | 72.7 deg | ff_cold | `signoff run`, opamp1_loop | schematic | met |
| opamp1_cm_pm | 45 deg | 70.2 deg | ff_cold | `signoff run`, opamp1_loop | schematic | met |
| opamp2_pm | 60 deg | 71.9 deg | ss_cold | `signoff run`, opamp2_loop | schematic | met |
| opamp2_cm_pm | 45 deg | 68.3 deg | ff_cold | `signoff run`, opamp2_loop | schematic | met |
| dac_unit_sigma, 30 samples | 0.3 % | 0.17 % | tt | `signoff run`, dac_mismatch | schematic, not drawn yet | met on the schematic |
| threshold_mismatch, 20 samples | 31 mV | 34 to 58 mV | ss_cold | `signoff run`, flash_thresholds | schematic | unmet |
| input_noise, estimate from .noise | 30 uV | 34.3 uV | ss_hot | `signoff run`, noise | schematic | unmet |
| input_pin_low / input_pin_high (own rows) | 0.2 V / 1.2 V | 0.30 V / 0.88 V | ff_cold / ss_hot | `signoff run`, input_range | schematic | met |
| logic_bench | 0 failures | 0 of 12005 checks | | `signoff run`, logic_bench | RTL | met |
| model_sfdr, model_agreement, model stretch rows | | | | | model | not built |
| logic_setup_slack, logic_hold_slack, logic_route | | | | | | not built |

`signoff run` is the run of signoff/korsense.toml by `.ci/run` in a clean clone; the sine and
start-up figures come from `signoff sim signoff/korsense.toml BENCH` on the same netlists. The
ideal-circuit loop, before any transistor, gives a worst SFDR of 83.8 to 85.5 dB for the model row
(doc/loop_table.rst), so that row has little margin. signoff/pending lists every open row with its
reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, one domain for analog and logic |
| IINP, IINN | input | sense current, ±50 uA differential, terminated inside the IP; at full scale the pins stay between 0.30 V and 0.88 V over the corners |
| IBIAS | input | 10 uA reference current sunk by the IP |
| CLK | input | 10.24 MHz clock, 50 % duty |
| RST_N | input | asynchronous active-low reset of the logic; hold it low until VDD and CLK are stable |
| CODE[3:0] | output | number of comparators that tripped, 0 to 8, registered on CLK falling |

The ideal mean code for a DC input current I is 4 + I R_T / ((R_T + 2 R1) I_u) with R_T = 10 kΩ,
R1 = 37.09 kΩ and I_u = 1.8 uA, so +50 uA reads 7.300 and -50 uA reads 0.700.

## Using it

| Command | What it does |
|---|---|
| `make sim` | the whole modulator on transistors at tt: mean codes at three DC inputs, the gain error of a -6 dBFS sine, and doc/sine_tt.png; a progress line every minute |
| `make check` | the Python tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make layout` | the drawn DAC unit array from its Magic script (build/layout/dac_array.gds); `make layout-png` draws doc/dac_array_layout.png |
| `make crossed` | each block's shortest bench at the crossings of the supply, temperature, device and passive ranges (signoff/crossed), outside CI |
| `make loop` | the loop design table (doc/loop_table.rst) |
| `make tables` | gm/ID and inverter delay tables of the kit's nfet_01v8 and pfet_01v8 (build/tables) |

CI runs `.ci/run`, which installs the Python packages in requirements.txt and runs `make check`.

## Sign-off

The project needs the `signoff` tool (`signoff help`) with ngspice, Icarus Verilog, Magic, Netgen,
KLayout and the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/korsense.toml` simulates every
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
| benches/ | ngspice decks and the whole-modulator testbench script |
| korsense/ | Python: loop design and output-code measurements |
| scripts/ | gm/ID tables, loop design table, plots |
| tests/ | Python tests, the logic testbench, planted faults (tests/faults) |
| doc/ | design review, design notes, loop table, datasheet plots |
