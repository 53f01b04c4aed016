"""Time reversals that the Icarus shim of d_cosim reports, as the whole-modulator benches read them."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("modulator", ROOT / "benches" / "modulator.py")
modulator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(modulator)


def test_reversal_known_answer():
    lines = ["Error: time reversal (2.131761e-05->2.131759807e-05) in Icarus Shim VPI!"]
    assert modulator.cosim_reversals(lines) == pytest.approx([11.93e-12], abs=1e-15)


def test_reversals_in_both_orders():
    small = "Error: time reversal (1.000002e-06->1.000000e-06) in Icarus Shim VPI!"
    large = "Error: time reversal (2.0002e-06->2.0000e-06) in Icarus Shim VPI!"
    for lines in ([small, large], [large, small]):
        assert max(modulator.cosim_reversals(lines)) == pytest.approx(200e-12, rel=1e-6)


def test_other_errors_and_garbled_lines_are_not_reversals():
    lines = ["Error: time reversal (abc->1e-6) in Icarus Shim VPI!", "Error: no such vector", "time reversal"]
    assert modulator.cosim_reversals(lines) == []
    assert not any(modulator.REVERSAL.match(line) for line in lines)
