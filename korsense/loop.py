"""Second-order continuous-time loop: NTF choice, mapping to R and C, and an ideal-circuit simulation.

Time is in clock periods and signals are in DAC codes: an input of u codes moves the mean code by u,
and the quantizer thresholds sit at i - 3.5 for i = 0..7 around mid code 4.
"""
import bisect
import math
from dataclasses import dataclass

import numpy as np

TS = 1 / 10.24e6
LEVELS = 8


def ntf_denominator(out_of_band_gain):
    """Denominator (1, d1, d2) of a maximally flat second-order NTF with zeros at DC."""
    def gain(cutoff):
        # Butterworth high-pass poles through the bilinear map, then |NTF(z = -1)|
        warped = math.tan(math.pi * cutoff)
        poles_s = [warped * complex(-math.sqrt(0.5), sign * math.sqrt(0.5)) for sign in (1, -1)]
        poles_z = [(1 + p) / (1 - p) for p in poles_s]
        d1 = -(poles_z[0] + poles_z[1]).real
        d2 = (poles_z[0] * poles_z[1]).real
        return 4 / (1 - d1 + d2), d1, d2

    low, high = 1e-4, 0.49
    for _ in range(100):
        middle = 0.5 * (low + high)
        if gain(middle)[0] < out_of_band_gain:
            low = middle
        else:
            high = middle
    _, d1, d2 = gain(0.5 * (low + high))
    return 1.0, d1, d2


def loop_coefficients(d1, d2, delay=0.5):
    """k0, k1, k2 of L(s) = k0 + k1/(s Ts) + k2/(s Ts)^2 whose NRZ pulse from delay to delay + 1
    gives the sampled loop (NTF^-1 - 1)."""
    k2 = 1 + d1 + d2
    k1 = k2 + 1 - d2
    # first sample after the pulse starts: k0 + k1 (1 - delay) + k2 (1 - delay)^2 / 2 = d1 + 2
    k0 = d1 + 2 - k1 * (1 - delay) - k2 * (1 - delay) ** 2 / 2
    return k0, k1, k2


def zero_time_constants(k0, k1, k2):
    """a = Rz1 C1 / Ts and b = Rz2 C2 / Ts from k1 = k2 (a + b) and k0 = k2 a b; a is the smaller."""
    total, product = k1 / k2, k0 / k2
    root = math.sqrt(total * total - 4 * product)
    return (total - root) / 2, (total + root) / 2


@dataclass
class Components:
    r1: float
    c1: float
    rz1: float
    r2: float
    c2: float
    rz2: float


def input_resistor(scaling_codes, full_scale_a=50e-6, termination_ohm=10e3, unit_a=1.8e-6):
    """Per-side R1 that puts full scale at scaling_codes from mid code."""
    r1 = (full_scale_a * termination_ohm / (scaling_codes * unit_a) - termination_ohm) / 2
    if not r1 > 0:
        raise ValueError(f"no input resistor gives {scaling_codes} codes at full scale")
    return r1


def components(k2, a, b, r1=40e3, c1=10e-12, c2=2e-12, unit_a=1.8e-6, step_v=0.125):
    """Per-side R and C from the loop coefficients; G = 2 I_u / step is the quantizer-to-current gain."""
    transconductance = 2 * unit_a / step_v
    r2 = transconductance * TS ** 2 / (k2 * c1 * c2)
    return Components(r1=r1, c1=c1, rz1=a * TS / c1, r2=r2, c2=c2, rz2=b * TS / c2)


@dataclass
class Loop:
    k2: float
    a: float
    b: float
    delay: float = 0.5
    thresholds: tuple = tuple(i - 3.5 for i in range(LEVELS))

    def scaled(self, rc_factor):
        """Resistors and capacitors moving together: k2 goes as 1/(RC)^2, a and b as RC."""
        return Loop(self.k2 / rc_factor ** 2, self.a * rc_factor, self.b * rc_factor,
                    self.delay, self.thresholds)


class Pointer:
    """One-element shifting: the first unit advances by one each clock, whatever the code."""

    def __init__(self):
        self.start = 0

    def select(self, code):
        chosen = [(index - self.start) % LEVELS < code for index in range(LEVELS)]
        self.start = (self.start + 1) % LEVELS
        return chosen


def simulate(loop, amplitude, cycles, points, unit_errors=None, offset=0.0, phase=0.0, settle=512,
             noise_rms=0.0, seed=None):
    """Output codes of the ideal-circuit loop for a sine of `cycles` periods in `points` clocks.

    The input path is solved in closed form and the DAC path is integrated exactly, because the DAC
    holds each level for half-clock pieces."""
    units = np.ones(LEVELS) if unit_errors is None else 1 + np.asarray(unit_errors, dtype=float)
    total = points + settle
    omega = 2 * math.pi * cycles / points
    time = np.arange(total + 1, dtype=float)
    angle = omega * time + phase
    drive = amplitude * np.sin(angle) + offset
    # particular solution of x1' = u, x2' = a u + x1 and the quantizer input k2 (a b u + b x1 + x2)
    if omega > 0:
        x1u = -amplitude / omega * np.cos(angle) + offset * time
        x2u = loop.a * x1u - amplitude / omega ** 2 * np.sin(angle) + offset * time ** 2 / 2
    else:
        x1u = offset * time
        x2u = loop.a * x1u + offset * time ** 2 / 2
    quantizer_input = loop.k2 * (loop.a * loop.b * drive + loop.b * x1u + x2u)

    # input-referred noise, white and held for each clock, in codes
    noise = np.random.default_rng(seed).normal(0.0, noise_rms, total) if noise_rms > 0 else np.zeros(total)
    pointer = Pointer()
    thresholds = np.asarray(loop.thresholds)
    a, b, k2, delay = loop.a, loop.b, loop.k2, loop.delay
    # the DAC path starts where it cancels the particular solution, so the loop starts at rest
    x1, x2 = -x1u[0], -x2u[0]
    previous = 0.0
    codes = np.empty(total, dtype=np.int64)
    for n in range(total):
        y = quantizer_input[n] + k2 * (-a * b * (previous - noise[n]) + b * x1 + x2)
        code = int(np.count_nonzero(y > thresholds))
        codes[n] = code
        chosen = pointer.select(code)
        level = 0.5 * (sum(u for u, c in zip(units, chosen) if c) - sum(u for u, c in zip(units, chosen) if not c))
        for hold, value in ((delay, previous - noise[n]), (1 - delay, level - noise[n])):
            x2 += x1 * hold - a * value * hold - value * hold * hold / 2
            x1 -= value * hold
        previous = level
    return codes[settle:]


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series (small, dense matrices)."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Amplifier:
    """Loaded op-amp: gbw_hz is gain times frequency, pole_hz the second pole, and a zero and a third
    pole where they are finite."""
    gbw_hz: float
    pole_hz: float
    dc_gain: float = 3000.0
    zero_hz: float = math.inf
    pole3_hz: float = math.inf


@dataclass
class Circuit:
    """Per-side half circuit of both integrators, with real op-amps and the virtual-ground capacitance.

    The input is a Norton current at VG1 of u unit currents behind R_T/2 + R1. The quantizer input is
    V2 in codes (half a step per side). The RC factor moves every resistor and MIM capacitor by its
    square root, and the ladder step with the resistors; the op-amps' own capacitance stays."""
    parts: Components
    amp1: Amplifier
    amp2: Amplifier
    rc_factor: float = 1.0
    cp1: float = 0.5e-12
    cp2: float = 0.15e-12
    termination_ohm: float = 10e3
    unit_a: float = 1.8e-6
    step_v: float = 0.125
    delay: float = 0.5
    thresholds: tuple = tuple(i - 3.5 for i in range(LEVELS))

    def matrices(self):
        """State (VG1, VC1, stage1, poles1, VG2, VC2, stage2, poles2), one node for each finite op-amp
        pole past the first, inputs (u, d) in unit currents."""
        for amp in (self.amp1, self.amp2):
            if not (amp.gbw_hz > 0 and amp.pole_hz > 0 and amp.dc_gain > 0 and amp.zero_hz > 0
                    and amp.pole3_hz > 0 and math.isfinite(amp.pole_hz)):
                raise ValueError(f"op-amp needs a positive GBW, second pole, gain, zero and third pole: {amp}")
        f = math.sqrt(self.rc_factor)
        p = self.parts
        rs1 = (self.termination_ohm / 2 + p.r1) * f
        c1, rz1 = p.c1 * f, p.rz1 * f
        r2, c2, rz2 = p.r2 * f, p.c2 * f, p.rz2 * f
        sizes = [5 if math.isfinite(amp.pole3_hz) else 4 for amp in (self.amp1, self.amp2)]
        count = sum(sizes)
        a = np.zeros((count, count))
        b = np.zeros((count, 2))
        rows = []
        offset = 0
        for size, rin, rz, c, cp, amp in ((sizes[0], rs1, rz1, c1, self.cp1, self.amp1),
                                          (sizes[1], r2, rz2, c2, self.cp2, self.amp2)):
            g, vc, stage = offset, offset + 1, offset + 2
            unity = 2 * math.pi * amp.gbw_hz
            poles = [2 * math.pi * amp.pole_hz] + ([2 * math.pi * amp.pole3_hz] if size == 5 else [])
            # op-amp: integrating first stage with finite gain, then the poles in a chain; the zero
            # weighs the last pole's input against its output
            a[stage, stage] = -unity / amp.dc_gain
            a[stage, g] = -unity
            chain = [stage] + list(range(stage + 1, stage + 1 + len(poles)))
            for node, source, pole in zip(chain[1:], chain[:-1], poles):
                a[node, source] = pole
                a[node, node] = -pole
            weight = poles[-1] / (2 * math.pi * amp.zero_hz)
            out = np.zeros(count)
            out[chain[-1]] = 1 - weight
            out[chain[-2]] += weight
            rows.append(out)
            # virtual ground: input resistor, feedback branch Rz in series with C
            a[g, g] = -(1 / rin + 1 / rz) / cp
            a[g, vc] = 1 / (rz * cp)
            a[g] += out / (rz * cp)
            a[vc, g] = 1 / (rz * c)
            a[vc, vc] = -1 / (rz * c)
            a[vc] -= out / (rz * c)
            offset += size
        # second integrator's input resistor from V1
        a[sizes[0]] += rows[0] / (r2 * self.cp2)
        b[0, 0] = self.unit_a / self.cp1
        b[0, 1] = -self.unit_a / self.cp1
        self.output_rows = rows
        return a, b

    def steps(self):
        """Exact discretization over the two pieces of a clock (delay, then 1 - delay)."""
        a, b = self.matrices()
        count = len(a)
        pieces = []
        for hold in (self.delay, 1 - self.delay):
            augmented = np.zeros((count + 2, count + 2))
            augmented[:count, :count] = a * TS * hold
            augmented[:count, count:] = b * TS * hold
            exponential = expm(augmented)
            pieces.append((exponential[:count, :count], exponential[:count, count:]))
        return pieces

    def outputs(self):
        """Rows of the state that give V1 and V2 per side."""
        self.matrices()
        return self.output_rows

    def int2_bandwidth_ratio(self):
        """int2's own loop bandwidth (GBW times the feedback factor R2 / (R2 + Rz2)) over its
        unity-gain frequency 1 / (2 pi R2 C2)."""
        p = self.parts
        loop_bandwidth = self.amp2.gbw_hz * p.r2 / (p.r2 + p.rz2)
        return loop_bandwidth * 2 * math.pi * p.r2 * p.c2 * self.rc_factor

    def volts_per_code(self):
        """Half a ladder step, per side; the ladder span follows the sheet resistance."""
        return self.step_v / 2 * math.sqrt(self.rc_factor)


def simulate_circuit(circuit, amplitude, cycles, points, unit_errors=None, offset=0.0, phase=0.0,
                     settle=512, noise_rms=0.0, seed=None):
    """Output codes and peaks of the loop with real op-amps, for a sine of `cycles` periods in
    `points` clocks plus an offset, in codes. The peaks are the quantizer input at the sampling
    instants and also half way between them (codes), and V1 per side (volts).

    The input is held over each half clock at its mid value; a hold is linear, so it shifts the
    tone's phase and gain slightly and adds no distortion."""
    units = np.ones(LEVELS) if unit_errors is None else 1 + np.asarray(unit_errors, dtype=float)
    total = points + settle
    omega = 2 * math.pi * cycles / points
    (first_state, first_input), (second_state, second_input) = circuit.steps()
    half_times = np.arange(total)[:, None] + np.array([circuit.delay / 2, (1 + circuit.delay) / 2])
    drive = amplitude * np.sin(omega * half_times + phase) + offset
    noise = np.random.default_rng(seed).normal(0.0, noise_rms, total) if noise_rms > 0 else np.zeros(total)
    thresholds = np.asarray(circuit.thresholds)
    volts_per_code = circuit.volts_per_code()
    # DAC level for every pointer start and code, so the clock loop only looks it up
    levels = np.empty((LEVELS, LEVELS + 1))
    for start in range(LEVELS):
        for code in range(LEVELS + 1):
            chosen = np.array([(index - start) % LEVELS < code for index in range(LEVELS)])
            levels[start, code] = 0.5 * (units[chosen].sum() - units[~chosen].sum())
    # one step a clock: the second half applied after the first, and V2 half way
    v1_row, v2_row = circuit.outputs()
    first_drive = np.outer(drive[:, 0] + noise, first_input[:, 0])
    second_drive = np.outer(drive[:, 1] + noise, second_input[:, 0])
    clock_state = second_state @ first_state
    clock_drive = first_drive @ second_state.T + second_drive
    previous_dac = second_state @ first_input[:, 1]
    level_dac = second_input[:, 1]
    middle_row, middle_drive, middle_dac = v2_row @ first_state, (first_drive @ v2_row).tolist(), float(v2_row @ first_input[:, 1])
    threshold_list = sorted(float(value) for value in thresholds)
    level_table = levels.tolist()
    scale = 1 / volts_per_code
    state = np.zeros(len(v2_row))
    previous = 0.0
    codes = [0] * total
    peak_sampled = peak_between = peak_v1 = 0.0
    for n in range(total):
        y = float(v2_row @ state) * scale
        code = bisect.bisect_left(threshold_list, y)
        codes[n] = code
        level = level_table[n % LEVELS][code]
        if n >= settle:
            middle = float(middle_row @ state) + middle_drive[n] + middle_dac * previous
            peak_sampled = max(peak_sampled, abs(y))
            peak_between = max(peak_between, abs(middle) * scale)
            peak_v1 = max(peak_v1, abs(float(v1_row @ state)))
        state = clock_state @ state
        state += clock_drive[n]
        state += previous_dac * previous + level_dac * level
        previous = level
    codes = np.array(codes, dtype=np.int64)
    peaks = {"sampled": peak_sampled, "between": max(peak_sampled, peak_between), "v1_volts": peak_v1}
    return codes[settle:], peaks
