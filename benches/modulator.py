#!/usr/bin/env python3
"""Whole-modulator testbenches on transistors: dc_transfer, sine and startup."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from korsense import blocks, model, spectrum  # noqa: E402

PERIOD = 1 / 10.24e6
# Tolerances looser than ngspice's defaults more than halve the timepoints a clock; the accuracy
# check against the defaults is in doc/design_notes.rst. ngspice caps its step at the print step,
# so the print step is set to the largest step wanted.
OPTIONS = "method=trap reltol=1e-2 abstol=1e-10 vntol=1e-4 chgtol=1e-14 klu"
PRINT_STEP = 5e-9
MAX_STEP = 5e-9
# clocks between reset and the first recorded code, which then comes 4.5 us after power-up
SETTLE = 30
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
MAX_REVERSAL = 100e-12
LEVELS = ["integrator1", "integrator2", "flash", "dac", "korsense_top"]
MODEL_NOISE_SEED = zlib.crc32(b"noise_dc_transfer")


class BenchError(RuntimeError):
    pass


def deck(env, title, stimulus, stop, save, options=OPTIONS):
    """The modulator with its bench: supply, bias current, sense current, clock and reset."""
    levels = "\n".join(f".include {ROOT}/cells/{name}.spice" for name in LEVELS)
    vdd = env["vdd"]
    return f"""* korsense-adc whole modulator, {title}
.include {env['header']}
.include {env['netlist']}
{levels}

* supply through the package and a bench decoupling capacitor
vsupply supply 0 {stimulus['supply']}
rsupply supply vdd 0.5
cdecouple vdd 0 1n

* bias current from a bench source with 10 MOhm of output resistance
ibias vdd ibias_pin 10u
rbias_source vdd ibias_pin 10meg

* sense-FET replica: a differential current with 1 MOhm and 1 pF at each pin
iinp 0 iinp {stimulus['input']}
iinn iinn 0 {stimulus['input']}
rinp iinp 0 1meg
rinn iinn 0 1meg
cinp iinp 0 1p
cinn iinn 0 1p

* clock and reset with 100 ps edges through 50 Ohm
vclock clock_source 0 pulse(0 {vdd} {stimulus['clock_start']} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {stimulus['reset_release']} 0 {stimulus['reset_release'] + 100e-12} {vdd})
rreset reset_source rst_n 50

xdut iinp iinn ibias_pin clk rst_n code3 code2 code1 code0 vdd 0 korsense_top

.option {options}
.control
set num_threads=1
save {save}
tran {PRINT_STEP} {stop} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata {env['folder']}/waves.txt {save}
.endc
.end
"""


def run(env, text, name):
    path = env["folder"] / f"{name}.sp"
    path.write_text(text)
    log = env["folder"] / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # d_cosim finds the logic's compiled model relative to the project root
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log.write_text(result.stdout + result.stderr)
    lines = (result.stdout + result.stderr).splitlines()
    reversals = cosim_reversals(lines)
    problems = [line for line in lines
                if ("Unable to open" in line or line.lower().startswith("error"))
                and not REVERSAL.match(line)]
    if result.returncode != 0 or problems:
        raise BenchError(f"ngspice failed in {path}: {problems[:3]}")
    # A rejected analog step after the logic has moved on leaves the logic slightly ahead. A few
    # picoseconds are harmless against 150 ps bridge edges and a 48.8 ns half clock; more is not.
    worst = max(reversals, default=0.0)
    print(f"cosim_reversals = {len(reversals)}")
    print(f"cosim_reversal_max_ps = {worst * 1e12:.3f}")
    if worst > MAX_REVERSAL:
        raise BenchError(f"the logic ran {worst * 1e12:.1f} ps ahead of the analog solver in {path}")
    return load_waves(env["folder"] / "waves.txt"), cpu


def cosim_reversals(lines):
    """Time reversals reported by the Icarus shim of d_cosim, in seconds."""
    reversals = []
    for line in lines:
        match = REVERSAL.match(line)
        if match:
            reversals.append(float(match.group(1)) - float(match.group(2)))
    return reversals


def load_waves(path):
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise BenchError(f"waveform file {path} is empty")
    return {name: data[:, index] for index, name in enumerate(names)}


def sample_instants(first_edge, count):
    """Just before each rising clock edge, where CODE's falling-edge register has settled."""
    return first_edge + PERIOD * np.arange(count) - 2e-9


def sample_codes(waves, vdd, first_edge, count):
    times = sample_instants(first_edge, count)
    code = np.zeros(count)
    for bit in range(4):
        level = np.interp(times, waves["time"], waves[f"v(code{bit})"])
        if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
            raise BenchError(f"code{bit} is between logic levels at a sampling instant")
        code += (level > 0.5 * vdd) * 2 ** bit
    if np.any(code > 8):
        raise BenchError("a code above 8")
    return code


def supply_power_mw(waves, vdd, start, stop):
    mask = (waves["time"] >= start) & (waves["time"] <= stop)
    time, current = waves["time"][mask], -waves["i(vsupply)"][mask]
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))
    current = charge / (time[-1] - time[0])
    return 1e3 * vdd * current


def schedule(env, source, settle, clocks, ramp_end=200e-9, clock_start=1e-6):
    """Supply ramp, clock, reset, then the record.

    The clock runs from soon after the supply ramp, so the loop is closed while the DAC gate line
    comes up. The line carries some 50 pF of unit gates; with the bias bank's start-up boost it is
    within a millivolt of its final value about 4 us after power-up at ss_cold. Reset is released
    half a microsecond after the clock starts, and the first recorded edge comes `settle` clocks
    later."""
    reset_release = clock_start + 0.5e-6
    first_edge = clock_start + math.ceil((reset_release - clock_start) / PERIOD) * PERIOD + settle * PERIOD
    stop = first_edge + (clocks + 1) * PERIOD
    stimulus = {
        "supply": f"pwl(0 0 {ramp_end} {env['vdd']})",
        "input": source(first_edge),
        "clock_start": clock_start,
        "reset_release": reset_release,
    }
    return first_edge, stop, stimulus


def print_cpu(cpu, stop):
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_clock = {cpu / (stop / PERIOD):.3f}")


def dc_transfer(args):
    env = blocks.environment()
    measured = 200
    first_edge, stop, stimulus = schedule(env, lambda start: f"dc {args.iin_ua}u", SETTLE, measured)
    save = "v(code0) v(code1) v(code2) v(code3) i(vsupply) v(xdut.vg1p) v(xdut.vg1n)"
    waves, cpu = run(env, deck(env, f"dc input {args.iin_ua} uA", stimulus, stop, save, args.spice_options), "dc_transfer")
    codes = sample_codes(waves, env["vdd"], first_edge + PERIOD, measured)
    mean = spectrum.mean_code(codes)
    window = (waves["time"] >= first_edge)
    print(f"mean_code = {mean:.4f}")
    print(f"ideal_code = {spectrum.ideal_mean_code(args.iin_ua):.4f}")
    print(f"code_error_pct = {spectrum.code_error_pct(mean, args.iin_ua):.4f}")
    print(f"power_mw = {supply_power_mw(waves, env['vdd'], first_edge, stop):.4f}")
    vg1 = 0.5 * (waves["v(xdut.vg1p)"] + waves["v(xdut.vg1n)"])[window]
    print(f"vg1_cm_v = {vg1.mean():.4f}")
    print(f"cpu_s_per_clock = {cpu / (stop / PERIOD):.3f}")
    np.savetxt(env["folder"] / "codes.txt", codes, fmt="%d")

    # The model at the same input, with parameters from block runs at this corner. The mean code
    # does not depend on the flash thresholds, so the ladder taps stand in for the trip search.
    parameters, notes, block_cpu, _ = blocks.measure(env, env["folder"] / "blocks", trip_search=False)
    for note in notes:
        print(note)
    stimulus = model.Stimulus(input_dc_a=args.iin_ua * 1e-6, record_points=measured, settle_clocks=SETTLE)
    model_run = model.run(parameters, stimulus, env["folder"] / "model", seed=MODEL_NOISE_SEED)
    model_mean = spectrum.mean_code(model_run.codes)
    print(f"model_mean_code = {model_mean:.4f}")
    print(f"model_error_pct = {100 * (model_mean - mean) / spectrum.full_scale_span():.4f}")
    print(f"transistor_cpu_s = {cpu:.1f}")
    print(f"blocks_cpu_s = {sum(block_cpu.values()):.1f}")
    print(f"model_cpu_s = {model_run.cpu_s:.1f}")
    print(f"cpu_s = {cpu + sum(block_cpu.values()) + model_run.cpu_s:.1f}")


def sine(args):
    env = blocks.environment()
    points, cycles = 512, 2
    frequency = cycles / (points * PERIOD)
    amplitude_ua = 25.0
    first_edge, stop, stimulus = schedule(
        env, lambda start: f"sin(0 {amplitude_ua}u {frequency} {start + PERIOD})", SETTLE, points)
    save = "v(code0) v(code1) v(code2) v(code3) i(vsupply)"
    waves, cpu = run(env, deck(env, "sine input", stimulus, stop, save, args.spice_options), "sine")
    # the sine starts at the first sampled edge, so code n sees the input n clocks later
    codes = sample_codes(waves, env["vdd"], first_edge + PERIOD, points)
    measured = spectrum.tone_amplitude(codes, cycles)
    ideal = spectrum.ideal_mean_code(amplitude_ua) - 4.0
    print(f"amplitude_codes = {measured:.4f}")
    print(f"gain_error_pct = {100 * abs(measured / ideal - 1):.4f}")
    print(f"mean_code = {spectrum.mean_code(codes):.4f}")
    print_cpu(cpu, stop)
    np.savetxt(env["folder"] / "codes.txt", codes, fmt="%d")


def startup(args):
    env = blocks.environment()
    ramp_end = 1e-6
    clock_start = ramp_end + 5e-6
    # The record ends 22 us after the ramp, so a loop settled at the 20 us limit is still watched
    # for 20 clocks.
    record_end = ramp_end + 22e-6
    iin_ua = 20.0
    _, stop, stimulus = schedule(env, lambda start: f"dc {iin_ua}u", 0,
                                 int((record_end - clock_start) / PERIOD),
                                 ramp_end=ramp_end, clock_start=clock_start)
    # codes are read from the first clock on, reset included
    first_edge = clock_start + PERIOD
    clocks = int((stop - first_edge) / PERIOD) - 1
    save = ("v(code0) v(code1) v(code2) v(code3) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) "
            "v(xdut.vocm1) v(xdut.vocm2)")
    waves, cpu = run(env, deck(env, "start-up", stimulus, stop, save, args.spice_options), "startup")
    codes = sample_codes(waves, env["vdd"], first_edge, clocks)
    times = sample_instants(first_edge, clocks)
    window = 64
    ideal = spectrum.ideal_mean_code(iin_ua)
    span = spectrum.full_scale_span()

    def at(name):
        return np.interp(times, waves["time"], waves[name])

    cm_error_1 = np.abs(0.5 * (at("v(xdut.v1p)") + at("v(xdut.v1n)")) - at("v(xdut.vocm1)"))
    cm_error_2 = np.abs(0.5 * (at("v(xdut.v2p)") + at("v(xdut.v2n)")) - at("v(xdut.vocm2)"))
    settled = np.zeros(clocks, dtype=bool)
    for index in range(window - 1, clocks):
        average = codes[index - window + 1:index + 1].mean()
        settled[index] = (abs(average - ideal) <= 0.02 * span and cm_error_1[index] <= 0.05
                          and cm_error_2[index] <= 0.05)
    # settled from this clock to the end of the record
    still = np.flip(np.logical_and.accumulate(np.flip(settled)))
    if not still.any():
        raise BenchError(f"not settled within {(record_end - ramp_end) * 1e6:.0f} us of the ramp's end")
    first = int(np.argmax(still))
    print(f"settle_us = {(times[first] - ramp_end) * 1e6:.3f}")
    print(f"final_mean_code = {codes[-window:].mean():.4f}")
    print_cpu(cpu, stop)
    record = np.column_stack([(times - ramp_end) * 1e6, codes, cm_error_1, cm_error_2])
    np.savetxt(env["folder"] / "startup.txt", record, fmt="%.6g",
               header="time_after_ramp_us code cm_error_1_v cm_error_2_v")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["dc_transfer", "sine", "startup"])
    parser.add_argument("--spice-options", default=OPTIONS)
    parser.add_argument("--iin-ua", type=float, default=float(os.environ.get("SIGNOFF_IIN_UA", "nan")))
    args = parser.parse_args()
    if args.bench == "dc_transfer" and not math.isfinite(args.iin_ua):
        raise BenchError("dc_transfer needs an input current (SIGNOFF_IIN_UA or --iin-ua)")
    {"dc_transfer": dc_transfer, "sine": sine, "startup": startup}[args.bench](args)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, model.ModelError, spectrum.MeasurementError) as error:
        sys.exit(f"bench failed: {error}")
