#!/usr/bin/env python3
"""Both integrators' outputs after a one-clock DAC step with the flash held, model against transistors."""
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from korsense import blocks, model  # noqa: E402

PERIOD = 1 / model.CLOCK_HZ
# first rising edge of the DAC clock, so the operating point has settled before it
FIRST_EDGE_S = 20e-9
# unit 4 joins units 0 to 3 from falling edge STEP_EDGE for one clock
STEP_EDGE = 2
BASE_SELECT = 0x0F
STEP_SELECT = 0x1F
WINDOW_CLOCKS = 3
DELAY_SEARCH_S = 5e-9
DELAY_STEP_S = 0.05e-9
# The step's fast edges want finer steps than the spectra: at 64 steps a clock the model's V1
# near the DAC edges was 2.2 % off at ff_cold, against 0.55 % at 256 and at 1024.
STEPS = 256
# A 0.25 ns step cap gave the same step errors within 0.01 % as 0.1 ns (tt and ff_cold) at half the CPU.
PRINT_STEP_S = 0.25e-9
LEVELS = ["integrator1", "integrator2", "dac", "flash"]
SAVE = "v(v1p) v(v1n) v(v2p) v(v2n)"


class BenchError(RuntimeError):
    pass


def step_time():
    """Falling edge that takes the step, from the model's time zero at the first rising edge."""
    return (STEP_EDGE + 0.5) * PERIOD


def deck(env, folder):
    levels = "\n".join(f".include {ROOT}/cells/{name}.spice" for name in LEVELS)
    vdd = env["vdd"]
    # SEL moves only while CLK is high, where each master latch is transparent and its hold resistor
    # agrees with it
    rise = FIRST_EDGE_S + STEP_EDGE * PERIOD + PERIOD / 8
    fall = rise + PERIOD
    sel4 = f"pwl(0 0 {rise:.6e} 0 {rise + 100e-12:.6e} {vdd} {fall:.6e} {vdd} {fall + 100e-12:.6e} 0)"
    selects = []
    for k in range(8):
        level = sel4 if k == 4 else f"dc {vdd if BASE_SELECT >> k & 1 else 0}"
        selects.append(f"vsel{k} sel{k} 0 {level}")
        selects.append(f"rhold{k} sel{k} xdac.xcell{k}.m1 10k noisy=0")
    stop = FIRST_EDGE_S + step_time() + (WINDOW_CLOCKS + 0.2) * PERIOD
    return f"""* korsense-adc model step: integrators after a DAC step, flash held
.include {env['header']}
.include {env['netlist']}
{levels}
.options reltol=1e-4

* supply and bench bias current into the bias bank
vdd vdd 0 {{vdd}}
ibias vdd ibias_pin 10u
rbias_source vdd ibias_pin 10meg
xbias ibias_pin vcm ocm1 ocm2 ib1 ib2 iref dacg daccas isink vdd 0 bias

* sense input at zero current, the replica's 1 MOhm and 1 pF per pin
rinp iinp 0 1meg
rinn iinn 0 1meg
cinp iinp 0 1p
cinn iinn 0 1p
xterm iinp iinn vcm 0 termination

* both integrators with the block benches' DC servos, which act far below 1 Hz, so the step
* meets a balanced front end
xintegrator1 iinp iinn vg1p vg1n v1p v1n ocm1 ib1 vdd 0 integrator1
xintegrator2 v1p v1n v2p v2n ocm2 ib2 vdd 0 integrator2
.include {ROOT}/benches/dc_servo.inc
xservo1 v1p v1n vg1p vg1n dc_servo transconductance=1m
xservo2 v2p v2n xintegrator2.vg2p xintegrator2.vg2n dc_servo transconductance=100u

* The DAC latches its forced selection on every falling edge of its clock. The operating point
* is taken with the clock low, where each master latch holds, so a 10 kOhm resistor from its
* select level decides it.
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 clk vg1n vg1p dacg daccas isink vdd 0 dac
{chr(10).join(selects)}
vclock clock_source 0 pulse(0 {vdd} {FIRST_EDGE_S:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})
rclock clock_source clk 50

* the flash, its clock held low through its driver's resistance
xflash v2p v2n flash_clk th0 th1 th2 th3 th4 th5 th6 th7 iref ocm2 vdd 0 flash
rflash_clk flash_clk 0 1k

* wire loads between blocks, as at the top level
{blocks.WIRE_LOADS}
.control
set num_threads=1
save {SAVE}
tran {PRINT_STEP_S:.3e} {stop:.6e} 0 {PRINT_STEP_S:.3e}
set wr_singlescale
set wr_vecnames
wrdata {folder}/step_waves.txt {SAVE}
.endc
.end
"""


def transistor_step(env, folder):
    """V1 and V2, differential in the model's sense, and the CPU of the run. The model's V1 is the
    output that the p input's virtual ground drives, which is V1N, since the RC network crosses
    over; its V2 is V2P."""
    output, cpu = blocks.run(folder, "step", deck(env, folder))
    data = read_transient(folder)
    time = data[:, 0] - FIRST_EDGE_S
    if time[-1] < step_time() + WINDOW_CLOCKS * PERIOD:
        raise BenchError(f"the transient ends at {time[-1] * 1e9:.1f} ns, before the window")
    return time, data[:, 2] - data[:, 1], data[:, 3] - data[:, 4], cpu


def read_transient(folder):
    header, data = blocks.read_table(Path(folder) / "step_waves.txt")
    expected = ["time"] + SAVE.split()
    if header != expected or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise BenchError(f"step_waves.txt holds {header}, expected {expected}")
    return data


def model_step(parameters, folder):
    """The model's V1 and V2 over the same clocks, with the same selection forced."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clocks = STEP_EDGE + WINDOW_CLOCKS + 2
    selection = [STEP_SELECT if edge == STEP_EDGE else BASE_SELECT for edge in range(clocks)]
    (folder / "select.txt").write_text("".join(f"{value:02x}\n" for value in selection))
    # The transistors' transient carries no noise, so neither does the model's step.
    silent = model.without_noise(parameters)
    run = model.run(silent, model.Stimulus(record_points=clocks, settle_clocks=0), folder, steps=STEPS,
                    select_file=folder / "select.txt", waveform_file=folder / "waveform.txt")
    data = model.read_waveform(folder / "waveform.txt")
    return data[:, 0], data[:, 1], data[:, 2], run.cpu_s


def compare(model_time, model_wave, time, wave, delay=0.0):
    """Largest difference over the window after the step, in percent of the transistors' largest
    excursion there, each wave taken from its value at the edge and the transistors' read delay
    later."""
    start = step_time()
    window = (model_time >= start) & (model_time <= start + WINDOW_CLOCKS * PERIOD)
    transistor = np.interp(model_time[window] + delay, time, wave) - np.interp(start, time, wave)
    ours = model_wave[window] - np.interp(start, model_time, model_wave)
    peak = np.max(np.abs(transistor))
    if not peak > 0:
        raise BenchError("the transistors' output did not move after the step")
    return 100 * np.max(np.abs(ours - transistor)) / peak, peak, transistor[-1], ours[-1]


def switching_delay(model_time, model_wave, time, wave):
    """The delay of the transistors' DAC behind the model's, which the model takes as exactly half
    a clock: the shift of the transistors' V1 that fits the model's best."""
    shifts = np.arange(-DELAY_SEARCH_S, DELAY_SEARCH_S + 1e-15, DELAY_STEP_S)
    errors = [compare(model_time, model_wave, time, wave, shift)[0] for shift in shifts]
    best = int(np.argmin(errors))
    if best in (0, len(shifts) - 1):
        raise BenchError(f"the DAC's delay lies beyond +-{DELAY_SEARCH_S * 1e9:.0f} ns")
    return shifts[best]


def main():
    env = blocks.environment()
    folder = env["folder"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    parameters, notes, block_cpu, _ = blocks.measure(env, folder / "blocks", trip_search=False)
    for note in notes:
        print(note)
    time, v1, v2, transistor_cpu = transistor_step(env, folder)
    model_time, model_v1, model_v2, model_cpu = model_step(parameters, folder / "model")
    delay = switching_delay(model_time, model_v1, time, v1)
    print(f"step_dac_delay_ns = {delay * 1e9:.2f}")
    errors = []
    for name, ours, theirs in (("v1", model_v1, v1), ("v2", model_v2, v2)):
        print(f"step_{name}_unaligned_error_pct = {compare(model_time, ours, time, theirs)[0]:.3f}")
        error, peak, end, model_end = compare(model_time, ours, time, theirs, delay)
        errors.append(error)
        print(f"step_{name}_error_pct = {error:.3f}")
        print(f"step_{name}_peak_mv = {peak * 1e3:.3f}")
        print(f"step_{name}_end_mv = {end * 1e3:.3f}")
        print(f"step_{name}_model_end_mv = {model_end * 1e3:.3f}")
    print(f"step_error_pct = {max(errors):.3f}")
    print(f"blocks_cpu_s = {sum(block_cpu.values()):.1f}")
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.3f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, model.ModelError) as error:
        sys.exit(f"bench failed: {error}")
