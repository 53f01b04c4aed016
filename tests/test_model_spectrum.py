"""DAC draws of the model spectrum bench."""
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
