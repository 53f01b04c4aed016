"""DAC draws of the model spectrum bench."""
import math
import sys
import zlib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_spectrum  # noqa: E402
from korsense import model  # noqa: E402


def test_seed_of_a_name_is_fixed():
    assert model_spectrum.seed_of("dac_draw_01") == zlib.crc32(b"dac_draw_01")
    assert model_spectrum.seed_of("dac_draw_01") != model_spectrum.seed_of("dac_draw_02")


def test_draw_moves_only_the_units_by_the_unit_sigma():
    parameters = model.design_parameters()
    deviations = []
    for index in range(200):
        drawn = model_spectrum.drawn_units(parameters, f"test_draw_{index}")
        for name, value in parameters.items():
            if not name.startswith("unit"):
                assert drawn[name] == value
        deviations += [drawn[f"unit{k}_a"] / parameters[f"unit{k}_a"] - 1 for k in range(8)]
    # 1600 draws: the sample sigma lies within 5 % of 0.3 %, far from 0.15 % or 0.6 %
    assert np.std(deviations) == pytest.approx(model_spectrum.UNIT_SIGMA, rel=0.05)
    assert abs(np.mean(deviations)) < 0.0003


def test_draw_is_repeatable_and_leaves_its_input_alone():
    parameters = model.design_parameters()
    first = model_spectrum.drawn_units(parameters, "dac_draw_03")
    second = model_spectrum.drawn_units(parameters, "dac_draw_03")
    assert first == second
    assert parameters == model.design_parameters()


def test_draw_without_unit_currents_fails():
    parameters = model.design_parameters()
    del parameters["unit5_a"]
    with pytest.raises(KeyError):
        model_spectrum.drawn_units(parameters, "dac_draw_01")


def fake_fits(parameters, noise_error_db=0.3, phase_offset_deg=0.0):
    """Fits as the block runs give them: each op-amp measured as its parameters say, turned by
    phase_offset_deg, and a noise spectrum."""
    frequency = np.logspace(6, math.log10(300e6), 51)
    fits = {"noise": {"error_db": noise_error_db, "mid_rms_v": 20e-6, "high_rms_v": 24e-6,
                      "frequency": np.logspace(0, 6, 61), "density": np.full(61, 1e-7)}}
    for stage in (1, 2):
        measured = model.amplifier_gain(parameters, stage, frequency) * np.exp(1j * math.radians(phase_offset_deg))
        fits[f"amp{stage}"] = {"error_db": 0.0, "error_deg": abs(phase_offset_deg), "band_error_db": 0.0,
                               "band_error_deg": abs(phase_offset_deg), "frequency": frequency, "measured": measured}
    return fits


def test_fits_within_their_limits_pass(capsys):
    parameters = model.design_parameters()
    model_spectrum.check_fits(parameters, fake_fits(parameters, 0.9, 2.5))
    printed = capsys.readouterr().out
    assert "noise_fit_error_db = 0.900" in printed
    assert "amp1_crossover_phase_error_deg = 2.500" in printed


@pytest.mark.parametrize("noise_error_db, phase_offset_deg, reason", [
    (1.2, 0.0, "noise fit"),
    (0.3, 3.5, "opamp1"),
    (0.3, -3.5, "opamp1"),
    (math.nan, 0.0, "noise fit"),
])
def test_fits_beyond_their_limits_fail(noise_error_db, phase_offset_deg, reason):
    parameters = model.design_parameters()
    with pytest.raises(model_spectrum.BenchError, match=reason):
        model_spectrum.check_fits(parameters, fake_fits(parameters, noise_error_db, phase_offset_deg))


def test_worst_of_each_draw_takes_the_lowest_tone_in_either_order():
    results = [{"draw": "a", "sfdr_db": 90.0}, {"draw": "b", "sfdr_db": 84.0}, {"draw": "a", "sfdr_db": 86.5},
               {"draw": "b", "sfdr_db": 88.0}, {"draw": "a", "sfdr_db": 91.0}, {"draw": "b", "sfdr_db": 87.0}]
    assert model_spectrum.worst_of_each_draw(results, ("a", "b")) == [86.5, 84.0]
    assert model_spectrum.worst_of_each_draw(results[::-1], ("b", "a")) == [84.0, 86.5]


def test_a_draw_short_of_its_tones_fails():
    results = [{"draw": "a", "sfdr_db": 90.0}, {"draw": "a", "sfdr_db": 86.5}]
    with pytest.raises(model_spectrum.BenchError):
        model_spectrum.worst_of_each_draw(results, ("a",))
