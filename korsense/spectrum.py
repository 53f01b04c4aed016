"""Output-code measurements: mean code, coherent tone amplitude, SFDR and SNDR."""
import math

import numpy as np

FS_HZ = 10.24e6
BAND_HZ = 40e3
POINTS = 65536


class MeasurementError(ValueError):
    pass


def as_codes(values, minimum=1):
    codes = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.size < minimum:
        raise MeasurementError(f"need at least {minimum} codes, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("codes contain NaN or infinity")
    return codes


def mean_code(codes):
    return float(np.mean(as_codes(codes)))


def ideal_mean_code(iin_ua, termination_ohm=10e3, r1_ohm=35.85e3, unit_ua=1.8):
    """Mid code plus the input's share of the DAC unit, with nominal resistor and mirror ratios."""
    return 4.0 + iin_ua * termination_ohm / ((termination_ohm + 2 * r1_ohm) * unit_ua)


def full_scale_span(full_scale_ua=50.0, **ratios):
    return ideal_mean_code(full_scale_ua, **ratios) - ideal_mean_code(-full_scale_ua, **ratios)


def code_error_pct(measured, iin_ua, **ratios):
    return 100.0 * (measured - ideal_mean_code(iin_ua, **ratios)) / full_scale_span(**ratios)


def tone_amplitude(codes, cycles):
    """Amplitude of a tone that fits a whole number of cycles in the record (rectangular window)."""
    codes = as_codes(codes, minimum=8)
    if cycles <= 0 or cycles >= codes.size / 2 or cycles != int(cycles):
        raise MeasurementError(f"tone at {cycles} cycles does not fit a record of {codes.size}")
    phase = 2 * math.pi * cycles * np.arange(codes.size) / codes.size
    centred = codes - codes.mean()
    in_phase = 2 * np.mean(centred * np.cos(phase))
    quadrature = 2 * np.mean(centred * np.sin(phase))
    return float(math.hypot(in_phase, quadrature))


def band_metrics(codes, tone_bin, fs_hz=FS_HZ, band_hz=BAND_HZ, tone_width=1):
    """SFDR and SNDR in dB over the band, from a Hann-windowed record with a coherent tone."""
    codes = as_codes(codes, minimum=256)
    points = codes.size
    band_bins = int(band_hz / fs_hz * points)
    if not 2 * tone_width < tone_bin < band_bins - tone_width:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band of {band_bins} bins")
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(points) / points)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    signal_bins = slice(tone_bin - tone_width, tone_bin + tone_width + 1)
    signal = power[signal_bins].sum()
    if signal <= 0:
        raise MeasurementError("no tone in the record")
    rest = power.copy()
    rest[signal_bins] = 0.0
    rest[: 2 * tone_width] = 0.0
    rest[band_bins + 1:] = 0.0
    noise = rest.sum()
    spur = 0.0
    for centre in range(2 * tone_width, band_bins + 1):
        spur = max(spur, rest[max(centre - tone_width, 0): centre + tone_width + 1].sum())
    return {
        "sfdr_db": 10 * math.log10(signal / spur) if spur > 0 else math.inf,
        "sndr_db": 10 * math.log10(signal / noise) if noise > 0 else math.inf,
        "signal_db": 10 * math.log10(signal),
    }


def worst(results, key):
    """The lowest value of key over a list of metric dictionaries."""
    if not results:
        raise MeasurementError("no results to take the worst of")
    return min(result[key] for result in results)
