"""CI cost in whole-modulator clocks: bash's `times` and dc_transfer's CPU a clock at tt."""
import subprocess
import sys
from pathlib import Path

import pytest

from korsense import run_logs

ROOT = Path(__file__).resolve().parent.parent


def write_run(run, per_clock, corner="tt"):
    for current, value in zip(("-40.0", "5.0", "30.0"), per_clock):
        folder = run / "spec" / "dc_transfer" / f"{corner}_iin_ua_{current}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"mean_code = 4.3\ncpu_s_per_clock = {value}\ncpu_s = 99.0\n")


def test_times_adds_user_and_system_of_the_children():
    assert run_logs.times_cpu_s("0m0.012s 0m0.004s\n110m5.5s 1m30.0s\n") == pytest.approx(6695.5)


@pytest.mark.parametrize("text", ["", "0m0.01s 0m0.00s\n", "0m0.01s 0m0.00s\n110m5.5s\n",
                                  "0m0.01s 0m0.00s\n110:05 1:30\n"])
def test_garbled_times_fail(text):
    with pytest.raises(run_logs.RunLogError):
        run_logs.times_cpu_s(text)


def test_clock_is_the_median_at_tt_only(tmp_path):
    write_run(tmp_path, (0.5, 0.2, 0.3))
    write_run(tmp_path, (9.0, 9.0, 9.0), corner="ss_hot")
    assert run_logs.clock_cpu_s(tmp_path) == pytest.approx(0.3)
    assert run_logs.clock_cpu_s(tmp_path, "ss_hot") == pytest.approx(9.0)


def test_missing_or_unprinted_clock_fails(tmp_path):
    with pytest.raises(run_logs.RunLogError):
        run_logs.clock_cpu_s(tmp_path)
    folder = tmp_path / "spec" / "dc_transfer" / "tt_iin_ua_5.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("mean_code = 4.3\n")
    with pytest.raises(run_logs.RunLogError):
        run_logs.clock_cpu_s(tmp_path)


def test_script_prints_the_ratio(tmp_path):
    write_run(tmp_path, (0.4, 0.25, 0.3))
    times = tmp_path / "times.txt"
    times.write_text("0m0.01s 0m0.00s\n50m0.0s 0m0.0s\n")
    result = subprocess.run([sys.executable, "scripts/ci_cost.py", str(tmp_path), str(times)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "ci_cost_clocks = 10000" in result.stdout
    times.write_text("garbled\n")
    result = subprocess.run([sys.executable, "scripts/ci_cost.py", str(tmp_path), str(times)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
