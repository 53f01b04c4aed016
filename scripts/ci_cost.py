#!/usr/bin/env python3
"""CPU of a CI run in whole-modulator clocks: the CPU of `times` over dc_transfer's CPU a clock at tt."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from korsense import run_logs  # noqa: E402

BUDGET_CLOCKS = 8000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of the sign-off run (build/signoff/korsense)")
    parser.add_argument("times", type=Path, help="file holding bash's `times` output at the end of the run")
    args = parser.parse_args()
    try:
        cpu = run_logs.times_cpu_s(args.times.read_text())
        clock = run_logs.clock_cpu_s(args.run)
    except (OSError, run_logs.RunLogError) as error:
        sys.exit(f"ci cost: {error}")
    print(f"ci_cpu_s = {cpu:.0f}")
    print(f"dc_transfer_tt_cpu_s_per_clock = {clock:.4f}")
    print(f"ci_cost_clocks = {cpu / clock:.0f}")
    print(f"ci_budget_clocks = {BUDGET_CLOCKS}")


if __name__ == "__main__":
    main()
