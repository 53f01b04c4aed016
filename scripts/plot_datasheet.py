#!/usr/bin/env python3
"""Datasheet plots from the bench folders of one sign-off run (signoff run or signoff sim)."""
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from korsense import spectrum  # noqa: E402
from korsense.run_logs import RunLogError, bench_log, figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_cold": "tab:green",
           "ff_hot": "tab:orange"}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plot: {path}")


def model_spectrum(spec, output, label):
    """Output spectrum of the model's worst record (lowest SFDR) over the corners."""
    worst = None
    for corner in CORNERS:
        folder = spec / "model_spectrum" / corner
        found = figures(bench_log(folder))
        if worst is None or found["sfdr_db"] < worst[1]["sfdr_db"]:
            worst = (corner, found, folder)
    corner, found, folder = worst
    record = Path((folder / "worst_record.txt").read_text().strip())
    codes = spectrum.as_codes(np.loadtxt(record / "codes.txt"), minimum=1024)
    tone_bin = int(found["worst_sfdr_bin"])
    points = codes.size
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(points) / points)
    amplitude = np.abs(np.fft.rfft((codes - codes.mean()) * window)) / (points / 4)
    # full scale is a sine of 4 codes peak
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / 4.0)
    frequency = np.arange(level.size) * spectrum.FS_HZ / points

    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=100)
    axis.semilogx(frequency[1:], level[1:], color="tab:blue", linewidth=0.5)
    axis.axvline(spectrum.BAND_HZ, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlim(frequency[1], spectrum.FS_HZ / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann, 65536 points)")
    axis.set_title(f"model, {corner}, worst record: tone bin {tone_bin}, DAC draw "
                   f"{int(found['worst_sfdr_draw'])}, SFDR {found['sfdr_db']:.1f} dB, "
                   f"SNDR {found['sndr_db']:.1f} dB\n({label})", fontsize=8)
    save(figure, output / "model_spectrum.png")


def dc_transfer(spec, output, label):
    """Mean-code error of the transistors and of the model against the ideal transfer."""
    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=100)
    span = spectrum.full_scale_span()
    for offset, corner in enumerate(CORNERS):
        points = []
        for folder in sorted((spec / "dc_transfer").glob(f"{corner}_iin_ua_*")):
            current = float(folder.name.rsplit("_", 1)[1])
            found = figures(bench_log(folder))
            ideal = spectrum.ideal_mean_code(current)
            points.append((current, 100 * (found["mean_code"] - ideal) / span,
                           100 * (found["model_mean_code"] - ideal) / span))
        if not points:
            sys.exit(f"no dc_transfer runs at {corner} in {spec}")
        points.sort()
        current, transistors, model = np.array(points).T
        shift = (offset - 1.5) * 0.8
        axis.plot(current + shift, transistors, "o", color=COLOURS[corner], markersize=5,
                  label=f"transistors, {corner}")
        axis.plot(current + shift, model, "x", color=COLOURS[corner], markersize=7, label=f"model, {corner}")
    axis.axhline(0.0, color="0.6", linewidth=0.8)
    axis.set_xlabel("input current (uA); the corners are drawn side by side")
    axis.set_ylabel("mean code - ideal (% FS)")
    axis.set_title(f"DC transfer over 200 clocks, transistors (extracted DAC array) and model\n({label})",
                   fontsize=8)
    axis.legend(fontsize=6, ncol=2)
    save(figure, output / "dc_transfer.png")


def noise_density(spec, output, label):
    data = np.loadtxt(spec / "noise" / "ss_hot" / "input_noise_density_mid.txt")
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit("noise density file is empty")
    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=100)
    axis.loglog(data[:, 0], data[:, 1] * 1e9, color="tab:red")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz), 10 kOhm scale)")
    axis.set_title(f"input-referred noise at mid code, ss_hot, estimate from .noise\n({label})", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, output / "input_noise.png")


def startup(spec, output, label):
    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=100)
    for corner in CORNERS:
        data = np.loadtxt(spec / "startup" / corner / "startup.txt")
        time, codes = data[:, 0], data[:, 1]
        window = 64
        average = np.convolve(codes, np.ones(window) / window, mode="valid")
        settle = figures(bench_log(spec / "startup" / corner))["settle_us"]
        axis.plot(time[window - 1:], average, color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, settled at {settle:.1f} us")
    ideal = spectrum.ideal_mean_code(20.0)
    span = spectrum.full_scale_span()
    axis.axhspan(ideal - 0.02 * span, ideal + 0.02 * span, color="0.85")
    axis.axvline(20.0, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time after the supply ramp (us)")
    axis.set_ylabel("mean code over 64 clocks")
    axis.set_title(f"start-up at +20 uA, clock from 5 us after the ramp\n({label})", fontsize=8)
    axis.legend(fontsize=7)
    save(figure, output / "startup.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the run's output folder, holding spec/")
    parser.add_argument("output", type=Path)
    parser.add_argument("label", help="the run, as the plots name it")
    args = parser.parse_args()
    spec = args.run / "spec"
    if not spec.is_dir():
        sys.exit(f"no spec folder in {args.run}")
    try:
        for plot in (model_spectrum, dc_transfer, noise_density, startup):
            plot(spec, args.output, args.label)
    except RunLogError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
