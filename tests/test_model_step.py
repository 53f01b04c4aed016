"""Comparison of the model step bench."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_step  # noqa: E402
from korsense import blocks  # noqa: E402

PERIOD = model_step.PERIOD


def response(time):
    """A step's shape: a jump and a ramp over one clock from the step edge, then held."""
    since = np.clip(time - model_step.step_time(), 0, None)
    return np.where(since > 0, 0.04 * (1 - np.exp(-since / 3e-9)), 0) + 0.07 * np.minimum(since, PERIOD) / PERIOD


def test_delay_is_found_and_lined_up():
    time = np.arange(0, 7 * PERIOD, 0.1e-9)
    model_time = np.arange(1, 6 * 64 + 1) * PERIOD / 64
    delayed = response(time - 0.8e-9)
    delay = model_step.switching_delay(model_time, response(model_time), time, delayed)
    assert delay == pytest.approx(0.8e-9, abs=0.06e-9)
    assert model_step.compare(model_time, response(model_time), time, delayed, delay)[0] < 0.5
    assert model_step.compare(model_time, response(model_time), time, delayed)[0] > 5


def test_a_wrong_charge_or_sign_is_seen():
    time = np.arange(0, 7 * PERIOD, 0.1e-9)
    model_time = np.arange(1, 6 * 64 + 1) * PERIOD / 64
    assert model_step.compare(model_time, 1.05 * response(model_time), time, response(time))[0] > 4
    assert model_step.compare(model_time, -response(model_time), time, response(time))[0] > 150


def test_flat_or_garbled_transient_fails(tmp_path):
    time = np.arange(0, 7 * PERIOD, 0.1e-9)
    model_time = np.arange(1, 6 * 64 + 1) * PERIOD / 64
    with pytest.raises(model_step.BenchError):
        model_step.compare(model_time, response(model_time), time, np.zeros(time.size))
    # a transient whose table names the wrong vectors, as the bench reads it with ngspice replaced
    (tmp_path / "step_waves.txt").write_text("time v(v1p) v(v1p) v(v2p) v(v2n)\n0 1 1 1 1\n1e-9 1 1 1 1\n")
    with pytest.raises(model_step.BenchError):
        model_step.read_transient(tmp_path)
    (tmp_path / "step_waves.txt").write_text("time v(v1p) v(v1n) v(v2p) v(v2n)\n0 1 1 1 1\n1e-9 1 x 1 1\n")
    with pytest.raises(blocks.BlockError):
        model_step.read_transient(tmp_path)
