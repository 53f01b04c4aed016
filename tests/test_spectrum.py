import math

import numpy as np
import pytest

from korsense import spectrum


def sine_codes(amplitude, cycles, points, offset=4.0, phase=0.3):
    return offset + amplitude * np.sin(2 * math.pi * cycles * np.arange(points) / points + phase)


def test_ideal_code_at_full_scale():
    assert spectrum.ideal_mean_code(50.0) == pytest.approx(7.4000, abs=1e-4)
    assert spectrum.ideal_mean_code(-50.0) == pytest.approx(0.6000, abs=1e-4)
    assert spectrum.ideal_mean_code(0.0) == 4.0


def test_code_error_sign_and_scale():
    ideal = spectrum.ideal_mean_code(30.0)
    span = spectrum.full_scale_span()
    assert span == pytest.approx(6.7999, abs=1e-4)
    assert spectrum.code_error_pct(ideal + 0.1 * span, 30.0) == pytest.approx(10.0)
    assert spectrum.code_error_pct(ideal - 0.1 * span, 30.0) == pytest.approx(-10.0)
    # an input of the wrong sign is far off
    assert abs(spectrum.code_error_pct(spectrum.ideal_mean_code(-30.0), 30.0)) > 50


def test_mean_code():
    assert spectrum.mean_code([3, 5, 4, 4]) == 4.0
    assert spectrum.mean_code([8] * 10 + [0] * 10) == 4.0


def test_tone_amplitude_known_answer():
    codes = sine_codes(1.5, 2, 512)
    assert spectrum.tone_amplitude(codes, 2) == pytest.approx(1.5, rel=1e-9)
    assert spectrum.tone_amplitude(sine_codes(0.75, 2, 512), 2) == pytest.approx(0.75, rel=1e-9)
    # the wrong bin sees nothing
    assert spectrum.tone_amplitude(codes, 3) < 1e-9


def test_band_metrics_known_spur():
    points = 65536
    tone = sine_codes(1.0, 29, points)
    spur = 1e-4 * np.sin(2 * math.pi * 87 * np.arange(points) / points)
    result = spectrum.band_metrics(tone + spur, 29)
    assert result["sfdr_db"] == pytest.approx(80.0, abs=0.1)
    # the same spur out of band does not count
    outside = 1e-4 * np.sin(2 * math.pi * 900 * np.arange(points) / points)
    assert spectrum.band_metrics(tone + outside, 29)["sfdr_db"] > 200


def test_band_metrics_sndr_with_white_noise():
    points = 65536
    noise = np.random.default_rng(7).normal(0.0, 1e-3, points)
    result = spectrum.band_metrics(sine_codes(1.0, 61, points) + noise, 61)
    # noise power in band: sigma^2 * band / (fs / 2); signal 0.5
    band_share = spectrum.BAND_HZ / (spectrum.FS_HZ / 2)
    expected = 10 * math.log10(0.5 / (1e-6 * band_share))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_worst_in_both_orders():
    low = {"sfdr_db": 80.0}
    high = {"sfdr_db": 90.0}
    assert spectrum.worst([low, high], "sfdr_db") == 80.0
    assert spectrum.worst([high, low], "sfdr_db") == 80.0


@pytest.mark.parametrize("bad", [[], [1.0, float("nan"), 2.0], [[1, 2], [3, 4]], "garbled"])
def test_bad_input_fails(bad):
    with pytest.raises((spectrum.MeasurementError, ValueError)):
        spectrum.mean_code(bad)


def test_missing_results_fail():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.worst([], "sfdr_db")


def test_tone_outside_record_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.tone_amplitude(sine_codes(1.0, 2, 512), 300)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.band_metrics(sine_codes(1.0, 29, 65536), 400)
