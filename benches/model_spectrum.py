#!/usr/bin/env python3
"""Real-number model spectra at one corner, with parameters from block runs at that corner, and the
model's first-integrator phase margin beside the transistors'."""
import argparse
import resource
import sys
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from korsense import blocks, model, spectrum  # noqa: E402

POINTS = spectrum.POINTS
TONE_BINS = (29, 61, 127)
AMPLITUDE_A = 25e-6
SETTLE_CLOCKS = 512
UNIT_SIGMA = 0.003
DAC_DRAWS = tuple(f"dac_draw_{number:02d}" for number in range(1, 11))
# largest error of the fits that the bench takes
NOISE_FIT_LIMIT_DB = 1.0
CROSSOVER_PHASE_LIMIT_DEG = 3.0
# spot densities of the noise, model against .noise
SPOT_HZ = (312.5, 781.25, 3125.0, 10e3, 100e3)


class BenchError(RuntimeError):
    pass


def seed_of(name):
    """A fixed integer seed from a readable name."""
    return zlib.crc32(name.encode())


def drawn_units(parameters, draw):
    """The block run's unit currents with a unit mismatch of UNIT_SIGMA drawn under a named seed."""
    errors = np.random.default_rng(seed_of(draw)).normal(0.0, UNIT_SIGMA, 8)
    units = dict(parameters)
    for index in range(8):
        units[f"unit{index}_a"] = parameters[f"unit{index}_a"] * (1 + errors[index])
    return units


def print_parameters(parameters, notes, cpu):
    for note in notes:
        print(note)
    for name, value in parameters.items():
        print(f"parameter {name}: {value:.6g}")
    print(f"blocks_cpu_s = {sum(cpu.values()):.1f}")


def check_fits(parameters, fits):
    """Prints the fit errors, the noise spots and the op-amp phases at the loop crossovers, and
    fails on a noise fit off by more than 1 dB or a phase off by more than 3 deg at a crossover."""
    noise = fits["noise"]
    print(f"noise_fit_error_db = {noise['error_db']:.3f}")
    print(f"noise_mid_uv = {noise['mid_rms_v'] * 1e6:.3f}")
    print(f"noise_30ua_uv = {noise['high_rms_v'] * 1e6:.3f}")
    spice = np.interp(np.log(SPOT_HZ), np.log(noise["frequency"]), np.log(noise["density"]))
    for frequency, measured in zip(SPOT_HZ, np.exp(spice)):
        label = f"{frequency:g}".replace(".", "p")
        print(f"noise_spice_nv_{label}hz = {measured * 1e9:.1f}")
        print(f"noise_model_nv_{label}hz = {model.noise_density_v_rthz(parameters, frequency) * 1e9:.1f}")

    failures = []
    if not noise["error_db"] <= NOISE_FIT_LIMIT_DB:
        failures.append(f"noise fit off by {noise['error_db']:.2f} dB")
    for stage in (1, 2):
        fit = fits[f"amp{stage}"]
        _, crossover = model.phase_margin(parameters, stage)
        measured = blocks.phase_at(fit["frequency"], fit["measured"], crossover)
        fitted = blocks.phase_at(fit["frequency"], model.amplifier_gain(parameters, stage, fit["frequency"]), crossover)
        error = abs(fitted - measured)
        print(f"amp{stage}_fit_error_db = {fit['error_db']:.3f}")
        print(f"amp{stage}_fit_error_deg = {fit['error_deg']:.3f}")
        print(f"amp{stage}_band_error_db = {fit['band_error_db']:.3f}")
        print(f"amp{stage}_band_error_deg = {fit['band_error_deg']:.3f}")
        print(f"amp{stage}_crossover_mhz = {crossover / 1e6:.2f}")
        print(f"amp{stage}_crossover_phase_error_deg = {error:.3f}")
        if not error <= CROSSOVER_PHASE_LIMIT_DEG:
            failures.append(f"opamp{stage}'s fit misses its phase at {crossover / 1e6:.1f} MHz by {error:.2f} deg")
    if failures:
        raise BenchError("; ".join(failures))


def spectra(parameters, draws, folder):
    """SFDR and SNDR of the three tones for each named DAC draw."""
    results = []
    for draw in draws:
        drawn = drawn_units(parameters, draw)
        for tone_bin in TONE_BINS:
            stimulus = model.Stimulus(input_amplitude_a=AMPLITUDE_A, input_cycles=tone_bin,
                                      record_points=POINTS, settle_clocks=SETTLE_CLOCKS)
            record = folder / f"{draw}_bin{tone_bin}"
            run = model.run(drawn, stimulus, record, seed=seed_of(f"noise_{draw}_bin{tone_bin}"))
            metrics = spectrum.band_metrics(run.codes, tone_bin)
            metrics.update(draw=draw, tone_bin=tone_bin, record=record)
            results.append(metrics)
            print(f"{draw} bin {tone_bin}: sfdr {metrics['sfdr_db']:.2f} dB, sndr {metrics['sndr_db']:.2f} dB")
    return results


def worst_of_each_draw(results, draws):
    """The lowest SFDR of the tones of each draw, in the order of draws."""
    worst = []
    for draw in draws:
        tones = [result["sfdr_db"] for result in results if result["draw"] == draw]
        if len(tones) != len(TONE_BINS):
            raise BenchError(f"{draw} has {len(tones)} tones, not {len(TONE_BINS)}")
        worst.append(min(tones))
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--further-draws", type=int, default=0,
                        help="this many draws under other names in place of the ten, with their 10th percentile")
    further_draws = parser.parse_args().further_draws
    if further_draws < 0:
        raise BenchError("--further-draws takes a count")
    env = blocks.environment()
    folder = env["folder"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    parameters, notes, cpu, fits = blocks.measure(env, folder / "blocks", trip_search=True)
    print_parameters(parameters, notes, cpu)
    check_fits(parameters, fits)

    # first-integrator margin, the model's from its parameters and the transistors' from opamp1_loop
    model_pm, _ = model.phase_margin(parameters, 1)
    transistor_pm, _, loop_cpu = blocks.transistor_phase_margin(env, folder / "opamp1_loop")
    print(f"model_pm_deg = {model_pm:.2f}")
    print(f"transistor_pm_deg = {transistor_pm:.2f}")
    print(f"pm_difference_deg = {abs(model_pm - transistor_pm):.2f}")
    print(f"opamp1_loop_cpu_s = {loop_cpu:.1f}")

    if further_draws:
        draws = tuple(f"further_draw_{number:02d}" for number in range(1, further_draws + 1))
    else:
        draws = DAC_DRAWS
    results = spectra(parameters, draws, folder)
    worst = min(results, key=lambda result: result["sfdr_db"])
    print(f"sfdr_db = {spectrum.worst(results, 'sfdr_db'):.3f}")
    print(f"sndr_db = {spectrum.worst(results, 'sndr_db'):.3f}")
    print(f"worst_sfdr_bin = {worst['tone_bin']}")
    print(f"worst_sfdr_draw = {draws.index(worst['draw']) + 1}")
    (folder / "worst_record.txt").write_text(f"{worst['record']}\n")
    if further_draws:
        per_draw = worst_of_each_draw(results, draws)
        print(f"draws = {len(draws)}")
        print(f"sfdr_p10_db = {np.percentile(per_draw, 10):.3f}")
        print(f"sfdr_median_db = {np.median(per_draw):.3f}")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, model.ModelError, spectrum.MeasurementError) as error:
        sys.exit(f"bench failed: {error}")
