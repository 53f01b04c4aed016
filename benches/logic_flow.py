#!/usr/bin/env python3
"""korsense_logic through the stock OpenROAD flow on sky130hd, with routed timing at two corners."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "logic" / "flow"
WORK = ROOT / "build" / "logic_flow"
PLATFORM = "sky130hd"
DESIGN = "korsense_logic"
CORNERS = ("slow", "fast")
CORES = 2
DETAILED_ROUTE_SEED = 1

SLOW_RCX = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre"
FAST_RCX = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIMING_LINE = re.compile(rf"^final_timing: (\w+)(?: (\w+))? = ({NUMBER})$")
DRC_FIELD = re.compile(r"^(violation type: \S.*|srcs: .*|bbox = .*)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


def parse_timing(text):
    """Figures that final_timing.tcl prints, with the tool's warnings and errors."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("final_timing:"):
            continue
        match = TIMING_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unreadable line in the timing log: {line.strip()}")
        name, corner, value = match.groups()
        key = (name, corner)
        if key in figures:
            raise FlowError(f"timing log gives {name} {corner or ''} twice")
        number = float(value)
        if not math.isfinite(number):
            raise FlowError(f"timing log gives {name} {corner or ''} as {value}")
        figures[key] = number

    for name in ("setup_slack", "hold_slack"):
        for corner in CORNERS:
            if (name, corner) not in figures:
                raise FlowError(f"timing log has no {name} at the {corner} corner")
    for name in ("check_setup", "antenna_nets"):
        if (name, None) not in figures:
            raise FlowError(f"timing log has no {name} count")

    problems = [line.strip() for line in text.splitlines()
                if re.search(r"\[(WARNING|ERROR) (STA|ODB|RCX|ANT)-\d+\]", line)]
    return figures, problems


def worst_slack(figures, name):
    return min(figures[(name, corner)] for corner in CORNERS)


def count_drc_report(text):
    """Violations in detailed routing's DRC report; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not DRC_FIELD.match(line):
            raise FlowError(f"unreadable line in the DRC report: {line}")
        if line.startswith("violation type:"):
            count += 1
    return count


def last_route_count(text):
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowError("detailed routing log gives no count of violations")
    return int(counts[-1])


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def existing_file(name):
    path = Path(name)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return str(path)


def make_command(flow_home, *targets):
    return ["make", "-f", f"{flow_home}/Makefile",
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={WORK}",
            f"NUM_CORES={CORES}", f"OR_SEED={DETAILED_ROUTE_SEED}", *targets]


def parse_variables(text, names):
    """Values that the flow's print-NAME targets give, one file each."""
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            if len(value.split()) != 1:
                raise FlowError(f"the flow gives {name} as '{value}', not one file")
            values[name] = value.strip()
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return values


def flow_libraries(flow_home):
    names = ("SLOW_LIB_FILES", "FAST_LIB_FILES")
    result = subprocess.run(make_command(flow_home, *(f"print-{name}" for name in names)),
                            cwd=WORK, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's configuration does not load: {result.stderr.strip()}")
    return parse_variables(result.stdout, names)


def run_flow(flow_home):
    log = WORK / "make.log"
    report = WORK / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    with open(log, "w") as output:
        status = subprocess.call(make_command(flow_home, str(report)), cwd=WORK,
                                 stdout=output, stderr=subprocess.STDOUT)
    if status != 0:
        tail = read(log).splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the OpenROAD flow stopped with status {status} (build/logic_flow/make.log)")


def run_timing(pdk, libraries):
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    environment = dict(os.environ,
                       LOGIC_RESULTS=str(results), LOGIC_SDC=str(FLOW_DIR / "constraint.sdc"),
                       SLOW_LIB=existing_file(libraries["SLOW_LIB_FILES"]),
                       FAST_LIB=existing_file(libraries["FAST_LIB_FILES"]),
                       SLOW_RCX=existing_file(Path(pdk) / SLOW_RCX),
                       FAST_RCX=existing_file(Path(pdk) / FAST_RCX),
                       LOGIC_SPEF_DIR=str(WORK))
    log = WORK / "final_timing.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
               str(FLOW_DIR / "final_timing.tcl")]
    with open(log, "w") as output:
        status = subprocess.call(command, cwd=WORK, env=environment,
                                 stdout=output, stderr=subprocess.STDOUT)
    if status != 0:
        raise FlowError(f"the timing session stopped with status {status} (build/logic_flow/final_timing.log)")
    return read(log)


def measure():
    """Figures of a fresh run, and the list of what went wrong on the way."""
    flow_home = os.environ.get("FLOW_HOME")
    pdk = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    libraries = flow_libraries(flow_home)
    run_flow(flow_home)

    figures, problems = parse_timing(run_timing(pdk, libraries))
    if figures[("check_setup", None)]:
        problems.append("check_setup found unconstrained or unclocked paths (build/logic_flow/final_timing.log)")

    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    drc = count_drc_report(read(reports / "5_route_drc.rpt"))
    if drc != last_route_count(read(logs / "5_2_route.log")):
        raise FlowError("the DRC report and the detailed routing log differ in their count of violations")

    return {
        "setup_slack_ns": worst_slack(figures, "setup_slack"),
        "hold_slack_ns": worst_slack(figures, "hold_slack"),
        **{f"setup_slack_{corner}_ns": figures[("setup_slack", corner)] for corner in CORNERS},
        **{f"hold_slack_{corner}_ns": figures[("hold_slack", corner)] for corner in CORNERS},
        "route_violations": drc + int(figures[("antenna_nets", None)]),
    }, problems


def main():
    try:
        figures, problems = measure()
    except (FlowError, OSError) as error:
        figures, problems = {}, [str(error)]

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"failures = {len(problems)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for problem in problems:
        print(f"logic_flow: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
