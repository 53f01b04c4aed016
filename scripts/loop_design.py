#!/usr/bin/env python3
"""Loop design: NTF choice, per-side R and C, swing and SFDR with the real op-amps."""
import argparse
import math
import os
import sys
import time
from multiprocessing import Pool
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from korsense import loop as loopdesign  # noqa: E402
from korsense import spectrum  # noqa: E402

# (out-of-band gain, input scaling in codes from mid scale at 50 uA)
CANDIDATES = ((2.0, 3.4), (2.25, 3.4), (2.5, 3.4), (2.0, 3.3), (2.0, 3.5))
C1 = 5e-12
C2 = 2e-12
UNIT_SIGMA = 0.003
TONE_BINS = (29, 61, 127)
DAC_SEEDS = range(1, 11)
SWING_LIMIT_CODES = 4.0
INT2_BANDWIDTH_RATIO = 5.0
# ten seeds scatter the worst SFDR by about this much, so closer candidates count as equal
SFDR_SCATTER_DB = 1.0
# The table's rule picked 3.3 codes. The real-number model with parameters from block runs at each
# corner (model_spectrum) then read a worst SFDR of 84.2 dB at 3.3 codes, and 86.3 dB with R1 set
# for 3.4 codes, so the design takes 3.4.
FINAL_CHOICE = (2.0, 3.4)

# Loaded op-amps per corner, schematic, from `signoff sim signoff/korsense.toml opamp1_loop` and
# opamp2_loop at each corner: gbw_mhz, and pole2_mhz from the open-loop phase at 100 MHz. opamp1's
# Miller zero holds its phase above -90 degrees at 100 MHz at every corner (-51 to -60), so it prints
# no pole2_mhz, and the model puts its second pole at 1 GHz.
AMPLIFIERS = {
    "tt": ((73.5, 1000.0), (35.9, 299.9)),
    "ss_cold": ((82.0, 1000.0), (38.4, 1138.0)),
    "ss_hot": ((56.4, 1000.0), (26.9, 238.4)),
    "ff_cold": ((95.7, 1000.0), (46.6, 354.5)),
}
AMPLIFIER_RUN = "opamp1_loop and opamp2_loop at each corner, schematic"
CORNER_RC_FACTORS = {"tt": 1.0, "ss_cold": 1.3, "ss_hot": 1.3, "ff_cold": 0.75}

# Input noise of the design, .noise estimate at ss_hot on the specification's 10 kOhm scale
# (`signoff sim signoff/korsense.toml noise --corner ss_hot`, DAC at mid code). The bench's figure at
# +30 uA is larger, but that part is the DAC reference's noise times the code, not an additive noise.
DESIGN_NOISE_UV = 19.6
NOISE_RUN = "noise at ss_hot, mid code, schematic"

# RC factor and op-amp corner of each spectrum condition: resistors and capacitors run high at the
# slow corners and low at the fast one.
SPECTRUM_CONDITIONS = (("tt", 1.0), ("ss_hot", 1.3), ("ff_cold", 0.75))
SWING_RC_FACTORS = (0.75, 1.0, 1.3)


def noise_codes(noise_uv, scaling):
    """Input noise in band, on the 10 kOhm scale (0.5 V at 50 uA), as white noise per clock in codes."""
    code_volts = 0.5 / scaling
    return noise_uv * 1e-6 / code_volts / math.sqrt(2 * spectrum.BAND_HZ / spectrum.FS_HZ)


def amplifiers(corner):
    (gbw1, pole1), (gbw2, pole2) = AMPLIFIERS[corner]
    return loopdesign.Amplifier(gbw1 * 1e6, pole1 * 1e6), loopdesign.Amplifier(gbw2 * 1e6, pole2 * 1e6)


def design(out_of_band_gain, scaling):
    _, d1, d2 = loopdesign.ntf_denominator(out_of_band_gain)
    k0, k1, k2 = loopdesign.loop_coefficients(d1, d2)
    a, b = loopdesign.zero_time_constants(k0, k1, k2)
    parts = loopdesign.components(k2, a, b, r1=loopdesign.input_resistor(scaling), c1=C1, c2=C2)
    return (d1, d2), (k0, k1, k2), (a, b), parts


def circuit(candidate, corner, rc_factor):
    amp1, amp2 = amplifiers(corner)
    return loopdesign.Circuit(design(*candidate)[3], amp1, amp2, rc_factor=rc_factor)


def swing_run(job):
    candidate, corner, rc_factor, level = job
    codes, peaks = loopdesign.simulate_circuit(circuit(candidate, corner, rc_factor), 0.0, 0, 4096,
                                               offset=level * candidate[1])
    return {"mean": float(codes.mean()) - 4.0, **peaks}


def tone_run(job):
    candidate, corner, rc_factor, tone_bin, seed = job
    errors = np.random.default_rng(seed).normal(0.0, UNIT_SIGMA, loopdesign.LEVELS)
    codes, _ = loopdesign.simulate_circuit(circuit(candidate, corner, rc_factor), candidate[1] / 2, tone_bin,
                                           spectrum.POINTS, unit_errors=errors,
                                           noise_rms=noise_codes(DESIGN_NOISE_UV, candidate[1]), seed=1000 + seed)
    return spectrum.band_metrics(codes, tone_bin)


def choose(summary):
    """The candidate of rows (candidate, (peak at full scale, peak at 110 %), SFDR by condition,
    int2 ratio) with the best worst SFDR, taking those within the seed scatter of it as equal and
    then the lowest peak at 110 % and the lower gain. Rows short of the int2 ratio are left out
    while any other row meets it."""
    if not summary:
        raise ValueError("no candidates")
    eligible = [row for row in summary if row[3] >= INT2_BANDWIDTH_RATIO] or summary
    best = max(min(row[2].values()) for row in eligible)
    close = [row for row in eligible if min(row[2].values()) >= best - SFDR_SCATTER_DB]
    return min(close, key=lambda row: (row[1][1], row[0][0]))[0]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/loop_table.rst")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    start = time.process_time()

    # swing at full scale and 110 %, every corner's op-amps and RC factor
    levels = (1.0, 1.1)
    swing_jobs = [(candidate, corner, factor, level) for candidate in CANDIDATES for corner in AMPLIFIERS
                  for factor in SWING_RC_FACTORS for level in levels]
    tone_jobs = [(candidate, corner, factor, tone_bin, seed) for candidate in CANDIDATES
                 for corner, factor in SPECTRUM_CONDITIONS for seed in DAC_SEEDS for tone_bin in TONE_BINS]
    with Pool(args.jobs) as pool:
        swings = dict(zip(swing_jobs, pool.map(swing_run, swing_jobs)))
        tones = dict(zip(tone_jobs, pool.map(tone_run, tone_jobs)))
    child_cpu = sum(os.times()[2:4])

    # candidates, with the swing over each corner at its own RC factor
    summary = []
    for candidate in CANDIDATES:
        peaks = [max(swings[(candidate, corner, factor, level)]["sampled"]
                     for corner, factor in CORNER_RC_FACTORS.items()) for level in levels]
        sfdr = {condition: min(tones[job]["sfdr_db"] for job in tone_jobs
                               if job[0] == candidate and job[1:3] == condition)
                for condition in SPECTRUM_CONDITIONS}
        bandwidth = min(circuit(candidate, corner, factor).int2_bandwidth_ratio()
                        for corner, factor in CORNER_RC_FACTORS.items())
        summary.append((candidate, peaks, sfdr, bandwidth))
    rule_choice = choose(summary)
    chosen = FINAL_CHOICE

    (d1, d2), (k0, k1, k2), (a, b), parts = design(*chosen)
    lines = [
        ".. Generated by scripts/loop_design.py (make loop); edit the script, not this file.",
        "",
        "Loop design table",
        "=================",
        "",
        "The loop is simulated as a circuit: both integrators per side, each op-amp as a loaded",
        "two-pole amplifier with the GBW and second pole of its loop bench, the virtual-ground",
        "capacitance, an NRZ DAC half a clock late, and one-element shifting. Resistors and MIM",
        "capacitors each move by the square root of the RC factor, and the ladder step with the",
        f"resistors. The op-amps come from the runs {AMPLIFIER_RUN}.",
        "",
        f"Candidates, with C1 = {C1 * 1e12:.0f} pF and C2 = {C2 * 1e12:.0f} pF:",
        "",
    ]
    header = ["gain", "scaling", "peak at FS", "peak at 110 %", "int2 BW ratio"] + [
        f"SFDR {corner} x{factor}" for corner, factor in SPECTRUM_CONDITIONS]
    rows = [[f"{gain}", f"{scaling} codes", f"{peaks[0]:.2f} codes", f"{peaks[1]:.2f} codes", f"{bandwidth:.1f}"]
            + [f"{sfdr[c]:.1f} dB" for c in SPECTRUM_CONDITIONS]
            for (gain, scaling), peaks, sfdr, bandwidth in summary]
    lines += table(header, rows)
    lines += [
        f"SFDR is the worst of {len(DAC_SEEDS)} DAC seeds at {100 * UNIT_SIGMA:.1f} % unit sigma and -6 dBFS tones in",
        f"bins {', '.join(map(str, TONE_BINS))} of {spectrum.POINTS}, with {DESIGN_NOISE_UV:.1f} uV of input noise",
        f"({NOISE_RUN}). The peak is the largest quantizer input at the sampling instants at a DC",
        "input of full scale and of 110 %, over the corners with RC x1.0 at tt, x1.3 at ss_cold and",
        f"ss_hot and x0.75 at ff_cold; the flash's range is {SWING_LIMIT_CODES:.0f} codes. The int2 BW ratio is",
        "int2's own loop bandwidth over its unity-gain frequency, the lowest over the same corners",
        f"(at least {INT2_BANDWIDTH_RATIO:.0f}).",
        "",
        f"The table's rule picks out-of-band gain {rule_choice[0]} at {rule_choice[1]} codes. Candidates whose",
        f"worst SFDR is within {SFDR_SCATTER_DB:.0f} dB of the best (the scatter of ten seeds) count as equal,",
        "and of those the lowest peak at 110 % wins, then the lower gain. No candidate keeps the",
        f"quantizer input within {SWING_LIMIT_CODES:.0f} codes at 110 % of full scale: the input itself is then",
        "3.6 to 3.9 codes, and the shaped quantization error adds up to about a code at the quantizer input.",
        "",
        f"Chosen: out-of-band gain {chosen[0]} at {chosen[1]} codes. The real-number model with",
        "parameters from block runs at each corner (model_spectrum) read a worst SFDR of 84.2 dB at",
        "3.3 codes (ss_hot) and 86.3 dB with R1 set for 3.4 codes (ff_cold), against the 85 dB row.",
        "",
        f"NTF = (1 - z^-1)^2 / (1 {d1:+.4f} z^-1 {d2:+.4f} z^-2).",
        f"Loop coefficients for an NRZ pulse delayed by half a clock: k0 = {k0:.4f}, k1 = {k1:.4f},",
        f"k2 = {k2:.4f}, so a = Rz1 C1/Ts = {a:.4f} and b = Rz2 C2/Ts = {b:.4f}.",
        "",
        "Per-side components at I_u = 1.8 uA and a 125 mV quantizer step:",
        "",
    ]
    lines += table(["part", "value"], [
        ["R1", f"{parts.r1 / 1e3:.2f} kOhm"], ["C1", f"{parts.c1 * 1e12:.2f} pF"],
        ["Rz1", f"{parts.rz1 / 1e3:.2f} kOhm"], ["R2", f"{parts.r2 / 1e3:.2f} kOhm"],
        ["C2", f"{parts.c2 * 1e12:.2f} pF"], ["Rz2", f"{parts.rz2 / 1e3:.2f} kOhm"]])

    lines += ["Loaded op-amps (GBW, second pole) in MHz:", ""]
    lines += table(["corner", "opamp1", "opamp2"], [[corner, f"{g1:.1f}, {p1:.0f}", f"{g2:.1f}, {p2:.0f}"]
                                                 for corner, ((g1, p1), (g2, p2)) in AMPLIFIERS.items()])

    lines += ["Swing of the chosen loop at every corner and RC factor: mean input and the peak of the",
              "quantizer input at the sampling instants and half way between them (codes from mid",
              "scale), and the peak of V1 per side:", ""]
    rows = []
    for corner in AMPLIFIERS:
        for factor in SWING_RC_FACTORS:
            results = [swings[(chosen, corner, factor, level)] for level in levels]
            rows.append([corner, f"x{factor}"] + [
                f"{r['mean']:.3f} / {r['sampled']:.2f} / {r['between']:.2f} / {1e3 * r['v1_volts']:.0f} mV"
                for r in results])
    lines += table(["corner", "RC", "full scale", "110 %"], rows)

    cpu = time.process_time() - start + child_cpu
    lines += [f"make loop took {cpu:.0f} s of CPU in {args.jobs} processes.", ""]
    text = "\n".join(lines)
    Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
