#!/usr/bin/env python3
"""Real-number model spectra at one corner, with parameters from block runs at that corner."""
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


def main():
    env = blocks.environment()
    folder = env["folder"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    parameters, notes, cpu = blocks.measure(env, folder / "blocks", trip_search=True)
    print_parameters(parameters, notes, cpu)

    results = []
    for draw in DAC_DRAWS:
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

    worst = min(results, key=lambda result: result["sfdr_db"])
    print(f"sfdr_db = {spectrum.worst(results, 'sfdr_db'):.3f}")
    print(f"sndr_db = {spectrum.worst(results, 'sndr_db'):.3f}")
    print(f"worst_sfdr_bin = {worst['tone_bin']}")
    print(f"worst_sfdr_draw = {DAC_DRAWS.index(worst['draw']) + 1}")
    (folder / "worst_record.txt").write_text(f"{worst['record']}\n")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, model.ModelError, spectrum.MeasurementError) as error:
        sys.exit(f"bench failed: {error}")
