#!/usr/bin/env python3
"""Block simulations that give the real-number model its parameters at one corner.

One ngspice run holds the circuit of the op-amp loop benches, with both op-amps behind injection
sources, and beside it the termination and the two RC networks on their own. Its AC runs give the
loaded op-amps and the RC branches, the first one's operating point gives the resistors, the DAC
units and the ladder taps, and two noise runs give the input noise at mid code and at +30 uA. The
flash's trip-point search is the flash_thresholds deck, run apart when it is asked for.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from korsense import model

ROOT = Path(__file__).resolve().parent.parent

PARAMETERS = (
    ["termination_ohm", "r1_ohm", "c1_f", "rz1_ohm", "r2_ohm", "c2_f", "rz2_ohm", "cp1_f", "cp2_f"]
    + [f"amp{k}_{name}" for k in (1, 2) for name in ("gain", "gbw_hz", "zero_hz", "pole2_hz", "pole3_hz")]
    + [f"threshold{k}_v" for k in range(8)]
    + [f"unit{k}_a" for k in range(8)]
    + ["noise_v_rthz"]
    + [f"flicker{k}_{name}" for k in range(5) for name in ("v_rthz", "hz")]
    + ["delay_clocks"])

# Design values. The comparators decide on the rising edge and the DAC latches on the falling one.
DELAY_CLOCKS = 0.5

# op-amps: DC gain at 0 Hz, then GBW, zero and two more poles fitted over FIT_HZ
AC_POINTS = 21
AC_STOP_HZ = 100e6
# virtual-ground capacitance, averaged over the loop crossovers
CP_BAND_HZ = (20e6, 60e6)

# RC benches: bias levels, and the frequency of the Rz and C branch
GROUND_V = 0.55
DRIVE_V = 0.65
TERMINATION_V = 0.02
RC_HZ = 5e6

# input noise on the specification's scale
BAND_HZ = (1.0, 40e3)
SCALE_OHM = 10e3
NOISE_POINTS_PER_DECADE = 10
NOISE_HZ = (1.0, 1e6)
# shaped noise: white plus first-order sections, one corner a decade
NOISE_FIT_HZ = (100.0, 1e6)
FLICKER_HZ = tuple(10 ** (1.5 + k) for k in range(5))
HIGH_CODE = 6
HIGH_INPUT_A = 30e-6
FIT_HZ = (1e6, 300e6)
# Each fitted frequency stays within these. The sweep says little about a pole or zero ten times
# beyond its end, and a fit that runs off with a pole and a zero that nearly cancel far out would
# leave the model a large lead to integrate.
FIT_LIMITS_HZ = (1e5, 10 * FIT_HZ[1])
FIT_POINTS_PER_DECADE = 20

FRONT_END_LEVELS = ["integrator1", "integrator2", "dac", "flash"]
AMP1_VECTORS = ["v(v1p)", "v(v1n)", "v(inp1)", "v(inn1)", "v(vg1p)", "v(vg1n)", "v(iinp)", "v(iinn)",
                "v(xrc1.zp)", "v(xrc1.zn)", "i(vinj1p)", "i(vinj1n)", "i(vt1gn)", "i(vt2gn)"]
AMP2_VECTORS = ["v(v2p)", "v(v2n)", "v(inp2)", "v(inn2)", "v(vg2p)", "v(vg2n)", "v(v1p)", "v(v1n)",
                "v(xrc2.zp)", "v(xrc2.zn)", "i(vinj2p)", "i(vinj2n)"]
DC_VALUES = ([f"dc_unit{k}" for k in range(8)] + [f"dc_tap{k}" for k in range(8)]
             + ["dc_termination_v", "dc_termination_i", "dc_r1_v", "dc_r1_i", "dc_r2_v", "dc_r2_i"])

# wire loads between blocks, as at the top level, for the front-end decks
WIRE_LOADS = """\
cw_vcm vcm 0 20f
cw_vg1p vg1p 0 15f
cw_vg1n vg1n 0 15f
cw_v1p v1p 0 15f
cw_v1n v1n 0 15f
cw_v2p v2p 0 30f
cw_v2n v2n 0 30f
cw_clk clk 0 50f
cth0 th0 0 2f
cth1 th1 0 2f
cth2 th2 0 2f
cth3 th3 0 2f
cth4 th4 0 2f
cth5 th5 0 2f
cth6 th6 0 2f
cth7 th7 0 2f
"""
FAILURES = re.compile(r"^\s*error\b|unable to open|operating point failed|no such (vector|plot)|"
                      r"simulation\(s\) aborted|singular matrix|timestep too small", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class BlockError(RuntimeError):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BlockError(f"run through signoff: {missing} is not set") from None


# decks

def front_end_deck(env, folder):
    levels = "\n".join(f".include {ROOT}/cells/{name}.spice" for name in FRONT_END_LEVELS)
    units = "\n".join(f"let dc_unit{k} = @m.xdac.xcell{k}.xcas.msky130_fd_pr__pfet_01v8[id]"
                      for k in range(8))
    taps = "\n".join(f"let dc_tap{k} = v(xflash.t{k})" for k in range(8))
    prints = "\n".join(f"print {name}" for name in DC_VALUES)
    return f"""* korsense-adc block parameters: front end, RC networks and termination
.include {env['header']}
.include {env['netlist']}
{levels}
.options reltol=1e-4 keepopinfo
.param dac_code = 4

* supply and bench bias current into the bias bank
vdd vdd 0 {{vdd}}
ibias vdd ibias_pin 10u
rbias_source vdd ibias_pin 10meg noisy=0
xbias ibias_pin vcm ocm1 ocm2 ib1 ib2 iref dacg daccas isink vdd 0 bias

* sense input: the noise input source, with the replica's 1 MOhm and 1 pF per pin
iin iinn iinp dc 0 ac 1
rinp iinp 0 1meg noisy=0
rinn iinn 0 1meg noisy=0
cinp iinp 0 1p
cinn iinn 0 1p
xterm iinp iinn vcm 0 termination

* DAC at mid code with its clock stopped, and its NMOS sinks
.include {ROOT}/benches/dac_freeze.inc

* DC servos as in the noise bench. A DAC unit off its nominal current leaves a differential DC
* current at VG1 that would rail both integrators without them. Their corner lies far below
* 1 Hz, and they sense and drive only the integrators' outputs and virtual grounds, so the
* op-amps' own gains and every AC and noise figure above DC are as without them.
xservo1 v1p v1n vg1p vg1n dc_servo transconductance=1m
xservo2 v2p v2n vg2p vg2n dc_servo transconductance=100u

* both integrators, each op-amp behind its own injection sources
xrc1 iinp iinn vg1p vg1n v1p v1n 0 integrator1_rc
vinj1p inp1 vg1p dc 0 ac 0
vinj1n inn1 vg1n dc 0 ac 0
xop1 inp1 inn1 v1p v1n ocm1 ib1 vdd 0 opamp1
xrc2 v1p v1n vg2p vg2n v2p v2n 0 integrator2_rc
vinj2p inp2 vg2p dc 0 ac 0
vinj2n inn2 vg2n dc 0 ac 0
xop2 inp2 inn2 v2p v2n ocm2 ib2 vdd 0 opamp2

* the flash, clock held low through its driver's resistance
xflash v2p v2n clk th0 th1 th2 th3 th4 th5 th6 th7 iref ocm2 vdd 0 flash
rclk clk 0 1k

* wire loads between blocks, as at the top level
{WIRE_LOADS}
* termination on its own, a DC voltage across both arms and the centre open
vrtp rtp 0 {GROUND_V + TERMINATION_V / 2}
vrtn rtn 0 {GROUND_V - TERMINATION_V / 2}
xterm_test rtp rtn rtcentre 0 termination

* RC networks on their own with their virtual grounds held: R from a DC drop on the p side, and
* Rz and C from the n side's branch current, driven from the p output
xrc1_test t1ip t1in t1gp t1gn t1op t1on 0 integrator1_rc
vt1ip t1ip 0 {DRIVE_V}
vt1in t1in 0 {GROUND_V}
vt1gp t1gp 0 {GROUND_V}
vt1gn t1gn 0 {GROUND_V}
vt1op t1op 0 dc {GROUND_V} ac 1
vt1on t1on 0 {GROUND_V}
xrc2_test t2ip t2in t2gp t2gn t2op t2on 0 integrator2_rc
vt2ip t2ip 0 {DRIVE_V}
vt2in t2in 0 {GROUND_V}
vt2gp t2gp 0 {GROUND_V}
vt2gn t2gn 0 {GROUND_V}
vt2op t2op 0 dc {GROUND_V} ac 1
vt2on t2on 0 {GROUND_V}

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* opamp1 injection, differential
alter @iin[acmag] = 0
alter @vinj1p[acmag] = 1
alter @vinj1n[acmag] = 1
alter @vinj1n[acphase] = 180
ac lin {AC_POINTS} 0 {AC_STOP_HZ:g}
wrdata {folder}/amp1_ac.txt {' '.join(AMP1_VECTORS)}

* DC figures from that run's operating point, the plot before it
* The unit currents are read in each cell's cascode. dac_mismatch's probes in the source lines,
* with the outputs held at 0.55 V, read the same within 10 ppm at tt and ss_hot.
setplot previous
{units}
{taps}
let dc_termination_v = v(rtp) - v(rtn)
let dc_termination_i = -i(vrtp)
let dc_r1_v = v(t1ip) - v(t1gp)
let dc_r1_i = i(vt1gp)
let dc_r2_v = v(t2ip) - v(t2gp)
let dc_r2_i = i(vt2gp)
{prints}

* opamp1 over the fit band
ac dec {FIT_POINTS_PER_DECADE} {FIT_HZ[0]:g} {FIT_HZ[1]:g}
wrdata {folder}/amp1_fit.txt {' '.join(AMP1_VECTORS[:4])}

* opamp2 injection, differential
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @vinj2p[acmag] = 1
alter @vinj2n[acmag] = 1
alter @vinj2n[acphase] = 180
ac lin {AC_POINTS} 0 {AC_STOP_HZ:g}
wrdata {folder}/amp2_ac.txt {' '.join(AMP2_VECTORS)}
ac dec {FIT_POINTS_PER_DECADE} {FIT_HZ[0]:g} {FIT_HZ[1]:g}
wrdata {folder}/amp2_fit.txt {' '.join(AMP2_VECTORS[:4])}

* input current noise at mid code
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @iin[acmag] = 1
noise v(v1p, v1n) iin dec {NOISE_POINTS_PER_DECADE} {NOISE_HZ[0]:g} {NOISE_HZ[1]:g}
setplot previous
wrdata {folder}/noise_mid.txt inoise_spectrum

* input current noise at the code of +30 uA, units 4 and 5 on
alterparam dac_code = {HIGH_CODE}
reset
alter iin dc = {HIGH_INPUT_A:g}
noise v(v1p, v1n) iin dec {NOISE_POINTS_PER_DECADE} {NOISE_HZ[0]:g} {NOISE_HZ[1]:g}
setplot previous
wrdata {folder}/noise_high.txt inoise_spectrum
.endc
.end
"""


def trip_search_deck(env):
    bench = (ROOT / "benches" / "flash_thresholds.sp").read_text()
    return f"""* korsense-adc block parameters: flash trip-point search
.include {env['header']}
.include {env['netlist']}
{bench}"""


# start of the opamp1_loop deck's common-mode part
COMMON_MODE_MARK = "* common-mode loop"


def opamp1_loop_deck(env):
    """The opamp1_loop deck up to its common-mode loop. Only pm_deg is wanted here, and the
    common-mode part's measures fail where that loop never crosses 0 dB, as at ff_hot with a DAC
    unit off its current, which would stop the block runs for a figure they do not use."""
    lines = (ROOT / "benches" / "opamp1_loop.sp").read_text().splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip().lower().startswith(COMMON_MODE_MARK)]
    if len(marks) != 1:
        raise BlockError(f"the opamp1_loop deck has {len(marks)} lines starting '{COMMON_MODE_MARK}', not one")
    # the deck's first line is its title
    bench = "\n".join(lines[1:marks[0]])
    return f"""* korsense-adc block parameters: first integrator's loop on transistors
.include {env['header']}
.include {env['netlist']}
{bench}
.endc
.end
"""


# ngspice

def run(folder, name, text):
    """Runs a deck from the project root; returns its output and the CPU it took."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    problems = [line for line in output.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or problems:
        raise BlockError(f"ngspice failed in {path} (exit {result.returncode}): {problems[:3]}")
    return output, cpu


def printed(output, names):
    """The named `name = number` lines of an ngspice output; each must be there once, finite."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BlockError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"garbled figure: {line.strip()}") from None
            if not math.isfinite(value):
                raise BlockError(f"figure not finite: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no figure for {', '.join(missing)}")
    return found


def read_table(path):
    """The header and the numbers of a file that wrdata wrote with vector names."""
    if not path.exists():
        raise BlockError(f"no data file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BlockError(f"garbled data in {path}: {error}") from None
    return header, data


def read_vectors(path, names):
    """Complex vectors that wrdata wrote with one frequency column and vector names."""
    header, data = read_table(path)
    expected = [header[0]] + [name for name in names for _ in range(2)]
    if header != expected:
        raise BlockError(f"{path} holds {header}, expected {expected}")
    if data.shape[1] != len(expected) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path} is short or holds non-finite values")
    vectors = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    vectors["frequency"] = data[:, 0]
    return vectors


def read_spectrum(path, name):
    header, data = read_table(path)
    if header != ["frequency", name] or data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path} does not hold a finite {name} spectrum")
    return data[:, 0], data[:, 1]


# measurements

def resistance(volts, amps):
    value = volts / amps if amps != 0 else math.nan
    if not (math.isfinite(value) and value > 0):
        raise BlockError(f"no resistance from {volts} V and {amps} A")
    return value


def series_rc(impedance, frequency):
    """R and C of a series branch from its impedance at one frequency."""
    omega = 2 * math.pi * frequency
    r = impedance.real
    c = -1 / (omega * impedance.imag) if impedance.imag != 0 else math.nan
    if not (r > 0 and c > 0 and math.isfinite(r) and math.isfinite(c)):
        raise BlockError(f"branch impedance {impedance} at {frequency:g} Hz is not a series R and C")
    return r, c


def point(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * max(target, 1.0):
        raise BlockError(f"no AC point at {target:g} Hz")
    return index


def amplifier_response(frequency, gain, gbw_hz, zero_hz, pole2_hz, pole3_hz):
    """A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)), with wp1 = GBW / A0."""
    s = 1j * np.asarray(frequency, dtype=float)
    return gain * (1 + s / zero_hz) / ((1 + s * gain / gbw_hz) * (1 + s / pole2_hz) * (1 + s / pole3_hz))


def levenberg_marquardt(residual, start, bounds, iterations=200):
    """Least squares of residual(x) from start, with a forward-difference Jacobian, within bounds
    (low, high). A value held at a bound that the gradient pushes further out sits out the step."""
    low, high = bounds
    x = np.clip(np.asarray(start, dtype=float), low, high)
    error = residual(x)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, x.size))
        for k in range(x.size):
            shifted = x.copy()
            shifted[k] += 1e-7
            jacobian[:, k] = (residual(shifted) - error) / 1e-7
        gradient = jacobian.T @ error
        free = ~(((x <= low) & (gradient > 0)) | ((x >= high) & (gradient < 0)))
        normal = jacobian[:, free].T @ jacobian[:, free]
        while True:
            step = np.zeros_like(x)
            step[free] = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient[free])
            step = np.clip(x + step, low, high) - x
            trial = residual(x + step)
            trial_cost = trial @ trial
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e10:
                return x
        x, error, converged = x + step, trial, cost - trial_cost < 1e-12 * cost
        cost = trial_cost
        damping = max(damping / 3, 1e-12)
        if converged:
            break
    return x


def amplifier(frequency, gain, fit_frequency, fit_gain, feedback=None):
    """DC gain from the 0 Hz point of one sweep, and GBW, zero and two more poles fitted to the
    other over FIT_HZ, on the logarithm of the response (nepers and radians alike).

    With the integrator's feedback factor at the fit frequencies, each point's error is weighted by
    |T / (1 + T)| of the measured loop gain T, the share by which an error of the op-amp reaches
    the integrator's output. Far past the crossover the op-amp then counts for little, where a
    notch of opamp2 near 300 MHz at ff_hot fits no zero and two poles. error_db and error_deg are
    the largest weighted errors, band_error_db and band_error_deg the largest plain ones."""
    dc = gain[point(frequency, 0.0)]
    if not (dc.real > 0 and abs(dc.imag) <= 1e-6 * dc.real):
        raise BlockError(f"open-loop gain at 0 Hz is {dc}, not a positive number")
    fit_frequency = np.asarray(fit_frequency, dtype=float)
    fit_gain = np.asarray(fit_gain, dtype=complex)
    band = (fit_frequency >= FIT_HZ[0] * (1 - 1e-9)) & (fit_frequency <= FIT_HZ[1] * (1 + 1e-9))
    if band.sum() < 10 or not np.all(np.isfinite(fit_gain[band])) or np.any(fit_gain[band] == 0):
        raise BlockError(f"too few finite AC points over {FIT_HZ[0]:g} to {FIT_HZ[1]:g} Hz")
    fit_frequency, fit_gain = fit_frequency[band], fit_gain[band]
    if feedback is None:
        weight = np.ones(fit_frequency.size)
    else:
        loop = fit_gain * np.asarray(feedback, dtype=complex)[band]
        weight = np.abs(loop / (1 + loop))
    # the lowest point lies far above the first pole, where the gain falls at 20 dB a decade
    if not -100 < math.degrees(np.angle(fit_gain[0])) < -80:
        raise BlockError(f"open-loop phase {math.degrees(np.angle(fit_gain[0])):.1f} deg at "
                         f"{fit_frequency[0]:g} Hz is not an integrator's")

    def residual(x):
        error = weight * np.log(amplifier_response(fit_frequency, dc.real, *np.exp(x)) / fit_gain)
        return np.concatenate([error.real, error.imag])

    # start from the best of a coarse grid, pole2 below pole3
    gbw = abs(fit_gain[0]) * fit_frequency[0]
    grid = np.linspace(math.log(1e7), math.log(FIT_LIMITS_HZ[1]), 15)
    best = None
    for zero in grid:
        for pole2 in grid:
            for pole3 in grid[grid >= pole2]:
                x = np.array([math.log(gbw), zero, pole2, pole3])
                error = residual(x)
                if best is None or error @ error < best[0]:
                    best = (error @ error, x)
    x = levenberg_marquardt(residual, best[1], np.log(FIT_LIMITS_HZ))
    gbw, zero, pole2, pole3 = np.exp(x)
    pole2, pole3 = sorted((pole2, pole3))
    if not all(math.isfinite(value) and value > 0 for value in (gbw, zero, pole2, pole3)):
        raise BlockError(f"op-amp fit gave GBW {gbw}, zero {zero}, poles {pole2} and {pole3}")
    unweighted = np.log(amplifier_response(fit_frequency, dc.real, gbw, zero, pole2, pole3) / fit_gain)
    error = weight * unweighted
    return {"gain": dc.real, "gbw_hz": gbw, "zero_hz": zero, "pole2_hz": pole2, "pole3_hz": pole3,
            "error_db": float(np.max(np.abs(error.real)) * 20 / math.log(10)),
            "error_deg": float(np.degrees(np.max(np.abs(error.imag)))),
            "band_error_db": float(np.max(np.abs(unweighted.real)) * 20 / math.log(10)),
            "band_error_deg": float(np.degrees(np.max(np.abs(unweighted.imag)))),
            "frequency": fit_frequency, "measured": fit_gain}


def phase_at(frequency, response, target):
    """Phase in degrees at target, interpolated on a log frequency axis (unwrapped)."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise BlockError(f"{target:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    phase = np.degrees(np.unwrap(np.angle(response)))
    return float(np.interp(math.log(target), np.log(frequency), phase))


def differential(vectors, positive, negative):
    return vectors[positive] - vectors[negative]


def virtual_ground_capacitance(vectors, ground, injected, source, middle, injection, r, c):
    """Per-side capacitance at an integrator's virtual ground, from the injection run: the op-amp's
    input beyond the injection source, and everything else on the node (the network side by KCL,
    less the input resistor and the integrating capacitor), averaged over the crossover band."""
    frequency = vectors["frequency"]
    band = (frequency >= CP_BAND_HZ[0]) & (frequency <= CP_BAND_HZ[1])
    if not band.any():
        raise BlockError("no AC point in the crossover band")
    omega = 2 * np.pi * frequency[band]
    node = differential(vectors, *ground)[band]
    resistor = (differential(vectors, *source)[band] - node) / r
    capacitor = (differential(vectors, *middle)[band] - node) * 1j * omega * c
    through = differential(vectors, *injection)[band]
    rest = (resistor + capacitor + through) / node
    amplifier_input = -through / differential(vectors, *injected)[band]
    values = (rest + amplifier_input).imag / omega
    if not np.all(values > 0):
        raise BlockError(f"virtual-ground capacitance not positive: {values}")
    return float(values.mean())


def thresholds_from_taps(taps):
    """Comparator k sees taps k and 7 - k, so its trip point in differential V2 is their difference."""
    if len(taps) != 8:
        raise BlockError(f"need eight ladder taps, got {len(taps)}")
    thresholds = [taps[k] - taps[7 - k] for k in range(8)]
    return ascending(thresholds)


def thresholds_from_search(offsets_mv, span_mv):
    """Nominal position on the ladder span (T7 - T0) plus the searched offset, in volts."""
    if len(offsets_mv) != 8 or not span_mv > 0:
        raise BlockError("need eight trip offsets and a positive span")
    return ascending([((2 * k - 7) / 7 * span_mv + offsets_mv[k]) / 1000 for k in range(8)])


def ascending(thresholds):
    if not all(later > earlier for earlier, later in zip(thresholds, thresholds[1:])):
        raise BlockError(f"thresholds not ascending: {thresholds}")
    return thresholds


def band_rms(frequency, density, low, high):
    """RMS over [low, high] of a density given at ascending frequencies, taken as a power law
    between points; the end intervals are stretched to the band edges."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(power <= 0):
        raise BlockError("noise spectrum needs ascending frequencies and positive densities")
    step = frequency[1:] / frequency[:-1]
    if frequency[0] > low * step[0] or frequency[-1] * step[-1] < high:
        raise BlockError(f"noise spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    total = 0.0
    for index in range(frequency.size - 1):
        f0, f1 = frequency[index], frequency[index + 1]
        start = low if index == 0 else f0
        stop = high if index == frequency.size - 2 else f1
        start, stop = max(start, low), min(stop, high)
        if stop <= start:
            continue
        slope = math.log(power[index + 1] / power[index]) / math.log(f1 / f0)
        scale = power[index] / f0 ** slope
        if abs(slope + 1) < 1e-9:
            total += scale * math.log(stop / start)
        else:
            total += scale * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 1)
    return math.sqrt(total)


def nonnegative_least_squares(matrix, target, iterations=100):
    """x >= 0 minimizing |matrix x - target| (Lawson and Hanson's active set)."""
    columns = matrix.shape[1]
    free = np.zeros(columns, dtype=bool)
    x = np.zeros(columns)
    for _ in range(iterations):
        gradient = matrix.T @ (target - matrix @ x)
        if free.all() or np.max(gradient[~free]) <= 1e-12 * np.max(np.abs(gradient)):
            break
        free[np.argmax(np.where(free, -np.inf, gradient))] = True
        while True:
            trial = np.zeros(columns)
            trial[free] = np.linalg.lstsq(matrix[:, free], target, rcond=None)[0]
            if np.all(trial[free] > 0):
                x = trial
                break
            blocked = free & (trial <= 0)
            x = x + np.min(x[blocked] / (x[blocked] - trial[blocked])) * (trial - x)
            free &= x > 0
    return x


def flicker_density(frequency, white, levels, corners=FLICKER_HZ):
    """Density of white noise plus first-order sections, each level its density below its corner."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.full(frequency.shape, white ** 2)
    for level, corner in zip(levels, corners):
        power = power + level ** 2 / (1 + (frequency / corner) ** 2)
    return np.sqrt(power)


def fit_noise(frequency, density):
    """White level and section levels whose density follows the given one over NOISE_FIT_HZ, and
    the largest error there in dB. The relative error is weighted towards its largest values until
    the fit is near minimax."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= NOISE_FIT_HZ[0] * (1 - 1e-9)) & (frequency <= NOISE_FIT_HZ[1] * (1 + 1e-9))
    if band.sum() < 2 * (len(FLICKER_HZ) + 1) or not np.all(density[band] > 0):
        raise BlockError(f"noise spectrum has too few positive points over {NOISE_FIT_HZ[0]:g} to "
                         f"{NOISE_FIT_HZ[1]:g} Hz")
    frequency, power = frequency[band], density[band] ** 2
    shapes = np.column_stack([np.ones_like(frequency)]
                             + [1 / (1 + (frequency / corner) ** 2) for corner in FLICKER_HZ]) / power[:, None]
    weights = np.ones_like(frequency)
    for _ in range(40):
        root = np.sqrt(weights)
        coefficients = nonnegative_least_squares(shapes * root[:, None], root)
        ratio = shapes @ coefficients
        if not np.all(ratio > 0):
            raise BlockError("noise fit has no level left")
        weights = np.abs(np.log(ratio)) + 1e-3
    error_db = float(np.max(np.abs(10 * np.log10(ratio))))
    levels = np.sqrt(coefficients)
    return float(levels[0]), [float(level) for level in levels[1:]], error_db


# the whole set

def measure(env, folder, trip_search=False):
    """Every model parameter at the corner of env, as (values, notes, cpu, fits): the notes name the
    design values taken, cpu holds the CPU seconds of each ngspice run, and fits the op-amp and
    noise fits with their errors and the data they were fitted to."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values, notes, cpu, fits = {}, [], {}, {}

    output, cpu["front_end"] = run(folder, "front_end", front_end_deck(env, folder))
    dc = printed(output, DC_VALUES)
    amp1 = read_vectors(folder / "amp1_ac.txt", AMP1_VECTORS)
    amp2 = read_vectors(folder / "amp2_ac.txt", AMP2_VECTORS)
    amp1_fit = read_vectors(folder / "amp1_fit.txt", AMP1_VECTORS[:4])
    amp2_fit = read_vectors(folder / "amp2_fit.txt", AMP2_VECTORS[:4])

    # resistors, and the RC branches at 5 MHz
    values["termination_ohm"] = resistance(dc["dc_termination_v"], dc["dc_termination_i"])
    values["r1_ohm"] = resistance(dc["dc_r1_v"], dc["dc_r1_i"])
    values["r2_ohm"] = resistance(dc["dc_r2_v"], dc["dc_r2_i"])
    at = point(amp1["frequency"], RC_HZ)
    values["rz1_ohm"], values["c1_f"] = series_rc(1 / amp1["i(vt1gn)"][at], RC_HZ)
    values["rz2_ohm"], values["c2_f"] = series_rc(1 / amp1["i(vt2gn)"][at], RC_HZ)
    values["cp1_f"] = virtual_ground_capacitance(
        amp1, ("v(vg1p)", "v(vg1n)"), ("v(inp1)", "v(inn1)"), ("v(iinp)", "v(iinn)"),
        ("v(xrc1.zp)", "v(xrc1.zn)"), ("i(vinj1p)", "i(vinj1n)"), values["r1_ohm"], values["c1_f"])
    values["cp2_f"] = virtual_ground_capacitance(
        amp2, ("v(vg2p)", "v(vg2n)"), ("v(inp2)", "v(inn2)"), ("v(v1p)", "v(v1n)"),
        ("v(xrc2.zp)", "v(xrc2.zn)"), ("i(vinj2p)", "i(vinj2n)"), values["r2_ohm"], values["c2_f"])

    # loaded op-amps, weighted by their integrators' loops
    for name, vectors, swept, out, into in (
            ("amp1", amp1, amp1_fit, ("v(v1p)", "v(v1n)"), ("v(inp1)", "v(inn1)")),
            ("amp2", amp2, amp2_fit, ("v(v2p)", "v(v2n)"), ("v(inp2)", "v(inn2)"))):
        gain = differential(vectors, *out) / differential(vectors, *into)
        feedback = model.feedback_factor(values, int(name[-1]), swept["frequency"])
        fit = amplifier(vectors["frequency"], gain, swept["frequency"],
                        differential(swept, *out) / differential(swept, *into), feedback)
        for key in ("gain", "gbw_hz", "zero_hz", "pole2_hz", "pole3_hz"):
            values[f"{name}_{key}"] = fit[key]
        fits[name] = fit

    # DAC units
    for k in range(8):
        unit = dc[f"dc_unit{k}"]
        if not unit > 0:
            raise BlockError(f"DAC unit {k} carries {unit} A")
        values[f"unit{k}_a"] = unit

    # Noise on the 10 kOhm scale at the worse of mid code and +30 uA, shaped as its spectrum.
    # ngspice's own band integral reads about 2.5 % high at 40 points a decade, so the spectrum is
    # integrated here as power laws between points, which holds within 0.1 % at 10 points a decade.
    spectra = {}
    for code in ("mid", "high"):
        frequency, density = read_spectrum(folder / f"noise_{code}.txt", "inoise_spectrum")
        spectra[code] = (frequency, density * SCALE_OHM, band_rms(frequency, density * SCALE_OHM, *BAND_HZ))
    worse = max(spectra, key=lambda code: spectra[code][2])
    frequency, density, rms = spectra[worse]
    white, levels, error_db = fit_noise(frequency, density)
    values["noise_v_rthz"] = white
    for k, (level, corner) in enumerate(zip(levels, FLICKER_HZ)):
        values[f"flicker{k}_v_rthz"] = level
        values[f"flicker{k}_hz"] = corner
    fits["noise"] = {"code": worse, "band_rms_v": rms, "error_db": error_db, "frequency": frequency,
                     "density": density, "mid_rms_v": spectra["mid"][2], "high_rms_v": spectra["high"][2]}
    notes.append(f"noise: the code of {'+30 uA' if worse == 'high' else 'mid scale'}, "
                 f"{rms * 1e6:.2f} uV over the band against {spectra['mid' if worse == 'high' else 'high'][2] * 1e6:.2f}")

    # trip points
    if trip_search:
        output, cpu["trip_search"] = run(folder, "trip_search", trip_search_deck(env))
        names = [f"trip{k}_offset_mv" for k in range(8)] + ["span_mv"]
        trips = printed(output, names)
        thresholds = thresholds_from_search([trips[f"trip{k}_offset_mv"] for k in range(8)], trips["span_mv"])
        notes.append(f"thresholds: trip-point search on a ladder span of {trips['span_mv']:.1f} mV")
    else:
        thresholds = thresholds_from_taps([dc[f"dc_tap{k}"] for k in range(8)])
        notes.append("thresholds: ladder taps at the operating point, no comparator search")
    for k, threshold in enumerate(thresholds):
        values[f"threshold{k}_v"] = threshold

    values["delay_clocks"] = DELAY_CLOCKS
    notes.append(f"delay_clocks: the design value {DELAY_CLOCKS}")
    return values, notes, cpu, fits


def transistor_phase_margin(env, folder):
    """pm_deg and loop_crossover_mhz of the opamp1_loop deck at the corner of env, and its CPU."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output, cpu = run(folder, "opamp1_loop", opamp1_loop_deck(env))
    figures = printed(output, ["pm_deg", "loop_crossover_mhz"])
    return figures["pm_deg"], figures["loop_crossover_mhz"] * 1e6, cpu


def parameter_text(values, title):
    missing = [name for name in PARAMETERS if name not in values]
    unknown = [name for name in values if name not in PARAMETERS]
    bad = [name for name in PARAMETERS if name in values and not math.isfinite(values[name])]
    if missing or unknown or bad:
        raise BlockError(f"parameter set incomplete: missing {missing}, unknown {unknown}, not finite {bad}")
    return f"# {title}\n" + "".join(f"{name} = {values[name]:.9g}\n" for name in PARAMETERS)


def report(values, notes, cpu):
    for note in notes:
        print(note)
    for name in PARAMETERS:
        print(f"model_{name} = {values[name]:.6g}")
    for part, seconds in cpu.items():
        print(f"blocks_{part}_cpu_s = {seconds:.2f}")
    print(f"blocks_cpu_s = {sum(cpu.values()):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trip-search", action="store_true",
                        help="thresholds from the flash's trip-point search instead of the ladder taps")
    parser.add_argument("--folder", type=Path, help="work folder (default: SIGNOFF_DIR)")
    args = parser.parse_args()
    env = environment()
    folder = args.folder or env["folder"]
    values, notes, cpu, _ = measure(env, folder, args.trip_search)
    corner = os.environ.get("SIGNOFF_CORNER", "one corner")
    (Path(folder) / "parameters.txt").write_text(parameter_text(values, f"model parameters at {corner}"))
    report(values, notes, cpu)


if __name__ == "__main__":
    try:
        main()
    except BlockError as error:
        sys.exit(f"blocks failed: {error}")
