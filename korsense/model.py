"""Real-number model of the modulator: parameter files and runs of its Verilator build (make model)."""
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BINARY = Path(__file__).resolve().parent.parent / "build" / "model" / "korsense_model"
CLOCK_HZ = 10.24e6
NOISE_SCALE_OHM = 10e3
LEVELS = 8
LADDER_STEP_V = 0.125
FLICKER_SECTIONS = 5
# one corner a decade, as the block runs fit them
FLICKER_HZ = tuple(10 ** (1.5 + k) for k in range(FLICKER_SECTIONS))

NAMES = (
    "termination_ohm",
    "r1_ohm", "c1_f", "rz1_ohm",
    "r2_ohm", "c2_f", "rz2_ohm",
    "cp1_f", "cp2_f",
    *(f"amp{k}_{name}" for k in (1, 2) for name in ("gain", "gbw_hz", "zero_hz", "pole2_hz", "pole3_hz")),
    *(f"threshold{k}_v" for k in range(LEVELS)),
    *(f"unit{k}_a" for k in range(LEVELS)),
    "noise_v_rthz",
    *(f"flicker{k}_{name}" for k in range(FLICKER_SECTIONS) for name in ("v_rthz", "hz")),
    "delay_clocks",
)

# the model's own reader takes exactly this
NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")
NAME = re.compile(r"[a-z0-9_]+")


class ModelError(RuntimeError):
    pass


def parse_parameters(text, source="parameters"):
    """Every name exactly once as `name = value`; whole-line comments start with #."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not NAME.fullmatch(name) or not NUMBER.fullmatch(value):
            raise ModelError(f"{source} line {number} is not 'name = number': {line}")
        if name not in NAMES:
            raise ModelError(f"{source} line {number}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{source} line {number}: {name} is given twice")
        values[name] = float(value)
        if not math.isfinite(values[name]):
            raise ModelError(f"{source} line {number}: {name} = {value} is not finite")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"{source} has no {', '.join(missing)}")
    return values


def read_parameters(path):
    return parse_parameters(Path(path).read_text(), str(path))


def format_parameters(parameters):
    unknown = sorted(set(parameters) - set(NAMES))
    missing = [name for name in NAMES if name not in parameters]
    if unknown or missing:
        raise ModelError(f"parameters: unknown {unknown}, missing {missing}")
    lines = []
    for name in NAMES:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ModelError(f"parameters: {name} = {value} is not finite")
        lines.append(f"{name} = {value!r}")
    return "\n".join(lines) + "\n"


def write_parameters(path, parameters, comment=None):
    header = "".join(f"# {line}\n" for line in comment.splitlines()) if comment else ""
    Path(path).write_text(header + format_parameters(parameters))


# A zero on the third pole cancels it, which leaves two poles.
CANCELLED_HZ = 10e9


def design_parameters():
    """Design values with ideal thresholds, equal units and no noise, and the loaded two-pole
    op-amps of the tt corner from the loop design table (scripts/loop_design.py)."""
    parameters = {
        "termination_ohm": 10e3,
        "r1_ohm": 35.85e3, "c1_f": 5e-12, "rz1_ohm": 11.69e3,
        "r2_ohm": 51.25e3, "c2_f": 2e-12, "rz2_ohm": 86.3e3,
        "cp1_f": 0.5e-12, "cp2_f": 0.15e-12,
        "amp1_gain": 3000.0, "amp1_gbw_hz": 73.5e6, "amp1_pole2_hz": 1e9,
        "amp2_gain": 3000.0, "amp2_gbw_hz": 35.9e6, "amp2_pole2_hz": 300e6,
        "noise_v_rthz": 0.0,
        "delay_clocks": 0.5,
    }
    for k in (1, 2):
        parameters[f"amp{k}_zero_hz"] = parameters[f"amp{k}_pole3_hz"] = CANCELLED_HZ
    for k in range(LEVELS):
        parameters[f"threshold{k}_v"] = (k - 3.5) * LADDER_STEP_V
        parameters[f"unit{k}_a"] = 1.8e-6
    for k, corner in enumerate(FLICKER_HZ):
        parameters[f"flicker{k}_v_rthz"] = 0.0
        parameters[f"flicker{k}_hz"] = corner
    return parameters


def without_noise(parameters):
    """The same parameters with the white and flicker noise off."""
    silent = dict(parameters, noise_v_rthz=0.0)
    for k in range(FLICKER_SECTIONS):
        silent[f"flicker{k}_v_rthz"] = 0.0
    return silent


def ideal_parameters():
    """The design's resistors, capacitors, units and ladder around near-ideal op-amps.

    The op-amps' GBW of 200 MHz is about the most that 64 steps a clock take (208 MHz) and some
    20 times the clock; their DC gain is 10^6, their second pole 2 GHz, and the virtual grounds
    carry 20 fF."""
    return dict(design_parameters(), cp1_f=20e-15, cp2_f=20e-15,
                amp1_gain=1e6, amp1_gbw_hz=200e6, amp1_pole2_hz=2e9,
                amp2_gain=1e6, amp2_gbw_hz=200e6, amp2_pole2_hz=2e9)


def ideal_mean_code(parameters, input_a):
    """Mid code plus the input's share of the mean unit current."""
    unit = sum(parameters[f"unit{k}_a"] for k in range(LEVELS)) / LEVELS
    termination = parameters["termination_ohm"]
    return 4.0 + input_a * termination / ((termination + 2 * parameters["r1_ohm"]) * unit)


@dataclass
class Stimulus:
    """I_in(t) = dc + amplitude sin(2 pi cycles t / (points Ts)), t from the first recorded clock."""
    input_dc_a: float = 0.0
    input_amplitude_a: float = 0.0
    input_cycles: int = 0
    record_points: int = 65536
    settle_clocks: int = 300


@dataclass
class Run:
    codes: np.ndarray
    cpu_s: float
    folder: Path
    # differential flash input at each recorded decision, when asked for
    quantizer_input_v: np.ndarray = None


def read_codes(path, points):
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise ModelError(f"model wrote no codes: {error}") from error
    if len(lines) != points:
        raise ModelError(f"{path} has {len(lines)} codes, expected {points}")
    if not all(line.isdigit() for line in lines):
        raise ModelError(f"{path} holds something other than codes")
    codes = np.array([int(line) for line in lines], dtype=np.int64)
    if codes.min() < 0 or codes.max() > LEVELS:
        raise ModelError(f"{path} has a code outside 0 to {LEVELS}")
    return codes


def read_samples(path, points):
    try:
        samples = np.loadtxt(path, dtype=float, ndmin=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the flash input samples: {error}") from error
    if samples.size != points or not np.all(np.isfinite(samples)):
        raise ModelError(f"{path} has {samples.size} finite samples, expected {points}")
    return samples


def run(parameters, stimulus, folder, seed=1, steps=64, binary=BINARY, parameter_file=None,
        quantizer_input=False, select_file=None, waveform_file=None):
    """Write the parameter file into folder, run the model and return its codes and CPU seconds.

    parameter_file, when given, is passed as it is instead of one written from parameters.
    select_file forces the DAC's selection (one hex byte for each falling edge) in place of the
    flash and the logic, and waveform_file receives both integrators' outputs at every step."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(binary).is_file():
        raise ModelError(f"no model binary at {binary}: run make model")
    if parameter_file is None:
        parameter_file = folder / "parameters.txt"
        write_parameters(parameter_file, parameters)
    codes_file = folder / "codes.txt"
    codes_file.unlink(missing_ok=True)
    arguments = [
        str(binary),
        f"+parameters={parameter_file}",
        f"+input_dc_a={float(stimulus.input_dc_a)!r}",
        f"+input_amplitude_a={float(stimulus.input_amplitude_a)!r}",
        f"+input_cycles={int(stimulus.input_cycles)}",
        f"+record_points={int(stimulus.record_points)}",
        f"+settle_clocks={int(stimulus.settle_clocks)}",
        f"+noise_seed={int(seed)}",
        f"+steps_per_clock={int(steps)}",
        f"+codes={codes_file}",
    ]
    samples_file = folder / "quantizer_input.txt"
    samples_file.unlink(missing_ok=True)
    if quantizer_input:
        arguments.append(f"+quantizer_input={samples_file}")
    if select_file is not None:
        arguments.append(f"+select={select_file}")
    if waveform_file is not None:
        Path(waveform_file).unlink(missing_ok=True)
        arguments.append(f"+waveform={waveform_file}")
    # the child's own resource use, whatever else this process runs at the time
    log_file = folder / "model.log"
    with open(log_file, "w") as log:
        process = subprocess.Popen(arguments, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        lines = log_file.read_text().strip().splitlines()
        reasons = [line[line.index("model:"):] for line in lines if "model:" in line]
        reason = reasons[0] if reasons else lines[-1] if lines else "no message"
        raise ModelError(f"model exited with {process.returncode}: {reason}")
    points = int(stimulus.record_points)
    samples = read_samples(samples_file, points) if quantizer_input else None
    return Run(read_codes(codes_file, points), cpu_s, folder, samples)


def read_waveform(path):
    """Rows of time, differential V1 and differential V2 from the model's waveform file."""
    try:
        data = np.loadtxt(path, dtype=float, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the waveform: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path} is not a waveform of time, V1 and V2")
    return data


GOLDEN_GAMMA = np.uint64(0x9E3779B97F4A7C15)


def mix(values):
    values = np.asarray(values, dtype=np.uint64)
    values = (values ^ (values >> np.uint64(30))) * np.uint64(0xBF58476D1CE4E5B9)
    values = (values ^ (values >> np.uint64(27))) * np.uint64(0x94D049BB133111EB)
    return values ^ (values >> np.uint64(31))


def noise_samples(seed, count):
    """The model's unit Gaussian samples for a seed, in its order (one a step)."""
    pairs = (count + 1) // 2
    start = mix(np.array([seed], dtype=np.uint64))[0]
    counters = start + GOLDEN_GAMMA * np.arange(1, 2 * pairs + 1, dtype=np.uint64)
    fractions = (mix(counters) >> np.uint64(11)).astype(float) * 2.0 ** -53
    radius = np.sqrt(-2.0 * np.log(1.0 - fractions[0::2]))
    angle = 2 * math.pi * fractions[1::2]
    samples = np.empty(2 * pairs)
    samples[0::2] = radius * np.cos(angle)
    samples[1::2] = radius * np.sin(angle)
    return samples[:count]


def noise_sigma_a(parameters, steps):
    """Input current noise per step: density / 10 kOhm times sqrt(f_step / 2)."""
    return parameters["noise_v_rthz"] / NOISE_SCALE_OHM * math.sqrt(CLOCK_HZ * steps / 2)


def flicker_sigma_a(parameters):
    """Spread of each section's current: level / 10 kOhm times sqrt(pi fc / 2)."""
    return [parameters[f"flicker{k}_v_rthz"] / NOISE_SCALE_OHM * math.sqrt(parameters[f"flicker{k}_hz"] * math.pi / 2)
            for k in range(FLICKER_SECTIONS)]


FLICKER_SEED_FLIP = 1 << 63


def noise_density_v_rthz(parameters, frequency):
    """The model's input noise density on the 10 kOhm scale, as its parameters give it."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.full(frequency.shape, parameters["noise_v_rthz"] ** 2)
    for k in range(FLICKER_SECTIONS):
        power = power + parameters[f"flicker{k}_v_rthz"] ** 2 / (1 + (frequency / parameters[f"flicker{k}_hz"]) ** 2)
    return np.sqrt(power)


def stretches(clocks, steps, delay_clocks):
    """Steps of each stretch between CLK edges from the first rising edge on: high, then low."""
    high = int(math.floor(delay_clocks * steps + 0.5))
    return [high, steps - high] * clocks


def first_order_scan(decays, drives):
    """x[n] = decays[n] x[n - 1] + drives[n] from x[-1] = 0, by doubling (all decays below 1)."""
    decays = np.array(decays, dtype=float)
    values = np.array(drives, dtype=float)
    shift = 1
    while shift < values.size:
        values[shift:] += decays[shift:] * values[:-shift]
        decays[shift:] *= decays[:-shift]
        shift *= 2
    return values


def flicker_current(parameters, seed, clocks, steps=64):
    """The sections' summed current over each stretch of the first clocks: they start from their
    stationary spread and move once a stretch, on their own sequence."""
    lengths = np.array(stretches(clocks, steps, parameters["delay_clocks"]))
    sigmas = flicker_sigma_a(parameters)
    active = [k for k in range(FLICKER_SECTIONS) if sigmas[k] > 0]
    held = np.zeros(lengths.size)
    if not active:
        return held
    draws = noise_samples(seed ^ FLICKER_SEED_FLIP, len(active) * (lengths.size + 1)).reshape(-1, len(active))
    step_s = 1 / (CLOCK_HZ * steps)
    for column, k in enumerate(active):
        decay = np.exp(-2 * math.pi * parameters[f"flicker{k}_hz"] * step_s * lengths)
        drive = np.sqrt(1 - decay ** 2) * sigmas[k] * draws[1:, column]
        drive[0] += decay[0] * sigmas[k] * draws[0, column]
        held += first_order_scan(decay, drive)
    return held


def noise_current(parameters, seed, clocks, steps=64):
    """The model's input noise current at every step of the first clocks, in its order."""
    lengths = stretches(clocks, steps, parameters["delay_clocks"])
    white = noise_sigma_a(parameters, steps)
    current = white * noise_samples(seed, sum(lengths)) if white > 0 else np.zeros(sum(lengths))
    return current + np.repeat(flicker_current(parameters, seed, clocks, steps), lengths)


# loop gain of one integrator from the parameters

def amplifier_gain(parameters, stage, frequency):
    """Loaded op-amp of integrator stage (1 or 2): A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3))."""
    p = {name: parameters[f"amp{stage}_{name}"] for name in ("gain", "gbw_hz", "zero_hz", "pole2_hz", "pole3_hz")}
    s = 1j * np.asarray(frequency, dtype=float)
    return p["gain"] * (1 + s / p["zero_hz"]) / ((1 + s * p["gain"] / p["gbw_hz"]) * (1 + s / p["pole2_hz"])
                                                  * (1 + s / p["pole3_hz"]))


def feedback_factor(parameters, stage, frequency):
    """Share of the op-amp's output that Rz and C pass to the virtual ground, against the input
    resistor and cp there."""
    p = parameters
    source_ohm = p["termination_ohm"] / 2 + p["r1_ohm"] if stage == 1 else p["r2_ohm"]
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    feedback = 1 / (p[f"rz{stage}_ohm"] + 1 / (s * p[f"c{stage}_f"]))
    ground = 1 / source_ohm + s * p[f"cp{stage}_f"]
    return feedback / (ground + feedback)


def loop_gain(parameters, stage, frequency):
    """Loop gain of an integrator broken at its op-amp input. The op-amp's inversion is left out,
    so the phase starts near 0 and PM = 180 + phase."""
    return amplifier_gain(parameters, stage, frequency) * feedback_factor(parameters, stage, frequency)


def phase_margin(parameters, stage, low_hz=1e5, high_hz=1e11):
    """(phase margin in degrees, crossover in Hz) of loop_gain; the loop must cross 0 dB once."""
    frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), 2001)
    gain = loop_gain(parameters, stage, frequency)
    magnitude = np.abs(gain)
    crossings = np.flatnonzero((magnitude[:-1] >= 1) != (magnitude[1:] >= 1))
    if crossings.size != 1 or magnitude[0] < 1:
        raise ModelError(f"integrator {stage}'s loop gain crosses 0 dB {crossings.size} times")
    low, high = frequency[crossings[0]], frequency[crossings[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(parameters, stage, middle)) >= 1 else (low, middle)
    crossover = math.sqrt(low * high)
    phase = np.degrees(np.unwrap(np.angle(np.append(gain[:crossings[0] + 1],
                                                    loop_gain(parameters, stage, crossover)))))[-1]
    return 180 + float(phase), crossover
