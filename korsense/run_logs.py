"""Figures from the bench folders of a sign-off run, and the run's CPU in whole-modulator clocks."""
import re
import statistics
from pathlib import Path

FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+|inf|nan)\s*$")
# one line of bash's `times`: user and system time as XmY.YYYs
TIMES = re.compile(r"^(\d+)m(\d+(?:\.\d*)?)s\s+(\d+)m(\d+(?:\.\d*)?)s$")


class RunLogError(RuntimeError):
    pass


def figures(log):
    """The name = number lines of a bench's log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def bench_log(folder):
    for name in ("command.log", "run.log"):
        if (Path(folder) / name).exists():
            return Path(folder) / name
    raise RunLogError(f"no bench log in {folder}")


def times_cpu_s(text):
    """User plus system CPU of the children, from the second line of bash's `times`."""
    lines = [line.strip() for line in text.strip().splitlines()]
    if len(lines) != 2:
        raise RunLogError(f"`times` output has {len(lines)} lines, not 2")
    match = TIMES.match(lines[1])
    if not match:
        raise RunLogError(f"`times` line not understood: {lines[1]!r}")
    user_min, user_s, system_min, system_s = (float(value) for value in match.groups())
    return 60 * user_min + user_s + 60 * system_min + system_s


def clock_cpu_s(run, corner="tt"):
    """Median cpu_s_per_clock of the run's dc_transfer runs at one corner."""
    folders = sorted((Path(run) / "spec" / "dc_transfer").glob(f"{corner}_iin_ua_*"))
    if not folders:
        raise RunLogError(f"no dc_transfer run at {corner} in {run}")
    values = []
    for folder in folders:
        found = figures(bench_log(folder))
        if not found.get("cpu_s_per_clock", 0) > 0:
            raise RunLogError(f"{folder} printed no positive cpu_s_per_clock")
        values.append(found["cpu_s_per_clock"])
    return statistics.median(values)
