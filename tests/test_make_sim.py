"""make sim runs to its plot whatever signoff sim's exit status is, and fails without a record."""
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

def make_sim(tmp_path, signoff):
    output = tmp_path / "sim"
    plot = tmp_path / "sine.png"
    result = subprocess.run(
        ["make", "--no-print-directory", "sim", f"SIGNOFF={signoff}", f"SIM_OUT={output}", f"SIM_PLOT={plot}"],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result, output, plot


def write_record(output):
    folder = output / "spec" / "sine" / "tt"
    folder.mkdir(parents=True)
    clock = np.arange(512)
    codes = np.round(4 + 1.7 * np.sin(2 * np.pi * 2 * clock / 512)).astype(int)
    np.savetxt(folder / "codes.txt", codes, fmt="%d")


def test_failing_signoff_status_still_gives_the_plot(tmp_path):
    write_record(tmp_path / "sim")
    result, _, plot = make_sim(tmp_path, "false")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "signoff sim exit status 1" in result.stdout
    assert f"sim: plot in {plot}" in result.stdout
    assert plot.stat().st_size > 1000


def test_missing_sine_record_fails(tmp_path):
    result, _, plot = make_sim(tmp_path, "true")
    assert result.returncode != 0
    assert "signoff sim exit status 0" in result.stdout
    assert not plot.exists()
