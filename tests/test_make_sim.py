"""make sim: builds what it needs, plots the sine record under build/, and fails plainly on any row
that signoff sim reports missed or without a figure."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Stands in for signoff sim: refuses an output folder that holds files of others and empties its
# own, as signoff does, writes a sine record into --out when asked to, prints the given row lines
# and exits with the given status.
FAKE_SIGNOFF = '''\
import shutil
import sys
from pathlib import Path
import numpy as np
arguments = sys.argv[1:]
output = Path(arguments[arguments.index("--out") + 1])
if output.exists() and not (output / ".signoff").exists() and any(output.rglob("*")):
    print("SIGNOFF ERROR: the output folder holds files that signoff did not write")
    sys.exit(2)
shutil.rmtree(output, ignore_errors=True)
output.mkdir(parents=True)
(output / ".signoff").write_text("")
if {record}:
    folder = output / "spec" / "sine" / "tt"
    folder.mkdir(parents=True)
    clock = np.arange(512)
    codes = np.round(4 + 1.7 * np.sin(2 * np.pi * 2 * clock / 512)).astype(int)
    np.savetxt(folder / "codes.txt", codes, fmt="%d")
print({rows!r})
sys.exit({status})
'''


def make_sim(tmp_path, status, rows, record=True):
    fake = tmp_path / "fake_signoff"
    fake.write_text(f"#!{sys.executable}\n" + FAKE_SIGNOFF.format(record=record, rows=rows, status=status))
    fake.chmod(0o755)
    folder = tmp_path / "sim"
    result = subprocess.run(["make", "--no-print-directory", "sim", f"SIGNOFF={fake}", f"SIM_DIR={folder}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result, folder / "sine_tt.png"


def test_every_row_met_gives_the_plot_under_build(tmp_path):
    rows = "row function_tt, met on the schematic: 0.77 % (at most 2) at tt"
    result, plot = make_sim(tmp_path, 0, rows)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sim: every row met" in result.stdout
    assert plot.stat().st_size > 1000


def test_a_missed_row_fails_and_is_named(tmp_path):
    rows = ("row mean_code, met on the schematic: 0.44 % FS (at most 2) at tt\n"
            "row model_agreement, missed on the schematic: 0.9 % FS (at most 0.5) at tt")
    result, plot = make_sim(tmp_path, 1, rows)
    assert result.returncode != 0
    failed = result.stdout[result.stdout.index("sim: FAILED"):]
    assert "model_agreement" in failed
    assert "mean_code" not in failed
    assert plot.stat().st_size > 1000


def test_a_second_run_in_the_same_folder_still_runs(tmp_path):
    rows = "row function_tt, met on the schematic: 0.77 % (at most 2) at tt"
    make_sim(tmp_path, 0, rows)
    result, plot = make_sim(tmp_path, 0, rows, record=False)
    assert "SIGNOFF ERROR" not in result.stdout
    assert "no sine record" in result.stdout


def test_missing_sine_record_fails_with_a_zero_status(tmp_path):
    result, plot = make_sim(tmp_path, 0, "row mean_code, met on the schematic: 0.44 % FS (at most 2) at tt",
                            record=False)
    assert result.returncode != 0
    assert "no sine record" in result.stdout
    assert not plot.exists()


def test_sim_builds_the_model():
    result = subprocess.run(["make", "--no-print-directory", "-n", "-W", "model/korsense_model.sv", "sim"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "verilator" in result.stdout
