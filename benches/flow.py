"""Routing violations, antenna violations and worst slack of the routed test logic, read from
the result of make flow."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "logic" / "flow" / "constraint.sdc"
DESIGN = Path("sky130hd") / "itaro_test" / "base"
DERATE = ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05")


class FlowError(Exception):
    pass


def folders():
    build = Path(os.environ.get("BUILD", "build"))
    work = build if build.is_absolute() else ROOT / build
    work = work / "flow"
    return {kind: work / kind / DESIGN for kind in ("results", "logs", "reports")}


def need(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing: run make flow first")
    return path


def read(path):
    return need(path).read_text()


def run_time_s(logs):
    total = 0.0
    names = sorted(logs.glob("*.log"))
    if not any(path.name == "6_report.log" for path in names):
        raise FlowError(f"{logs} holds no final report log")
    for path in names:
        found = re.findall(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.",
                           path.read_text(), re.M)
        if len(found) != 1:
            raise FlowError(f"{path.name}: {len(found)} elapsed times, one expected")
        hours, minutes, seconds = found[0]
        total += int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
    return total


def routing_violations(logs, reports):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        read(logs / "5_2_route.log"))
    if not counts:
        raise FlowError("the detailed router's log holds no violation count")
    listed = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"the detailed router's report lists {listed} violations, "
                        f"its log {counts[-1]}")
    return listed


def liberty(logs):
    corners = dict(re.findall(r"^read_liberty -corner (\w+) (\S+)$",
                              read(logs / "6_report.log"), re.M))
    if set(corners) != {"slow", "fast"}:
        raise FlowError(f"the flow's corners are {sorted(corners)}, slow and fast expected")
    return corners


def openroad(script, name, folder):
    path = folder / f"{name}.tcl"
    path.write_text("\n".join(script) + "\n")
    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                               str(path)], capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"openroad ({name}): {error}")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\[ERROR|^Error", done.stdout + done.stderr, re.M):
        raise FlowError(f"openroad ({name}) failed, see {folder / name}.log")
    return done.stdout


def antenna_violations(results, folder):
    text = openroad([f"read_db {results / '6_final.odb'}", "check_antennas"], "antennas", folder)
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if len(found) != 1:
        raise FlowError("check_antennas printed no net count")
    return int(found[0])


def slack(results, corner, lib, folder):
    spef = need(results / "6_final.spef")
    script = [f"read_liberty {lib}", f"read_db {results / '6_final.odb'}",
              "set ::clock_tree_built 1", f"set ::timed_corner {corner}",
              f"read_sdc {SDC}", f"read_spef {spef}", *DERATE,
              "report_clock_properties",
              "report_worst_slack -max -digits 4", "report_worst_slack -min -digits 4",
              "report_checks -path_delay max -format full_clock_expanded",
              "report_checks -path_delay min -format full_clock_expanded"]
    text = openroad(script, f"timing_{corner}", folder)
    setup = re.findall(r"^worst slack max (-?\d+\.\d+)$", text, re.M)
    hold = re.findall(r"^worst slack min (-?\d+\.\d+)$", text, re.M)
    if len(setup) != 1 or len(hold) != 1:
        raise FlowError(f"no finite worst slack at the {corner} corner")
    return float(setup[0]), float(hold[0])


def main():
    paths = folders()
    results, logs, reports = paths["results"], paths["logs"], paths["reports"]
    need(results / "6_final.odb")
    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(work) if work else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        figures = {"drc_violations": routing_violations(logs, reports),
                   "antenna_violations": antenna_violations(results, folder)}
        for corner, lib in liberty(logs).items():
            setup, hold = slack(results, corner, lib, folder)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        figures["run_time_s"] = run_time_s(logs)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
