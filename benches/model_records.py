#!/usr/bin/env python3
"""Records too long for CI, from the model: the tuning curve in 10 mV steps at every band code,
and the 1024-cycle count sequence taken through the tester procedure, at each sign-off corner."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from itaro import spice, tester  # noqa: E402
import model as bench  # noqa: E402

CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ff_085C_1v98", "ss_085C_1v62", "ff_n40C_1v98")
LEVELS = [round(0.4 + 0.01 * step, 3) for step in range(101)]
COUNTS = ROOT / "benches" / "model_counts.sv"


def corner_environment(corner, work):
    env = dict(os.environ, SIGNOFF_DIR=str(work), ITARO_CORNER=corner, PYTHONPATH=str(ROOT))
    env["SIGNOFF_NETLIST"] = str(spice.drawn_netlist(work))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        env.pop(name, None)
    return env


def model_bench(corner, work):
    """The model bench at every code; returns its figures and its parameter file."""
    work.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--codes", "all"],
                            cwd=ROOT, env=corner_environment(corner, work), capture_output=True, text=True)
    (work / "model_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{corner}: the model bench failed (see {work / 'model_bench.log'})")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return figures, work / "itaro_vco_model.params"


def count_sequence(work, parameters, code):
    binary = work / "model_counts.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_counts", "-o", str(binary), str(COUNTS),
                    str(ROOT / "model" / "itaro_vco_model.sv"), str(ROOT / "rtl" / "itaro_test.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+band={code}"],
                         capture_output=True, text=True, cwd=work)
    record = "\n".join(line for line in run.stdout.splitlines() if re.fullmatch(r"\d+ \d+", line.strip()))
    (work / "counts.record").write_text(record + "\n")
    if run.returncode != 0 or "FATAL" in run.stdout:
        raise RuntimeError(f"the count sequence failed: {run.stdout.strip()}")
    return record


def read_curves(work):
    rows = [line.split() for line in (work / "tuning_curves.txt").read_text().splitlines()[2:]]
    if len(rows) != len(LEVELS) or any(len(row) != 17 for row in rows):
        raise RuntimeError(f"{work / 'tuning_curves.txt'} is not a whole table")
    return {code: [float(row[code + 1]) for row in rows] for code in range(16)}


def corner_records(corner, root, reuse):
    work = root / corner
    parameters = work / "itaro_vco_model.params"
    if reuse:
        figures = dict(re.findall(r"^(\w+) = (\S+)$", (work / "model_bench.log").read_text(), re.M))
        curves = read_curves(work)
    else:
        figures, parameters = model_bench(corner, work)
        curves = {}
        for code in range(16):
            curves[code] = bench.run_model(parameters, code, LEVELS, f"curve_code{code:02d}", work)
        lines = ["# model tuning curves, MHz at VCTRL in 10 mV steps; one column for each band code",
                 "vctrl " + " ".join(f"code{code}" for code in range(16))]
        for index, level in enumerate(LEVELS):
            lines.append(f"{level:.2f} " + " ".join(f"{curves[code][index]:.2f}" for code in range(16)))
        (work / "tuning_curves.txt").write_text("\n".join(lines) + "\n")
    best = int(figures["band_code"])

    record = count_sequence(work, parameters, best)
    result = tester.evaluate(tester.read_record(record))
    model_low = curves[best][LEVELS.index(0.4)] * 1e6
    model_high = curves[best][LEVELS.index(1.4)] * 1e6
    kvco_10mv = max(abs(curves[best][k + 1] - curves[best][k]) / 0.01 for k in range(len(LEVELS) - 1))
    summary = {
        "corner": corner, "band_code": best, "f_transistor_mhz": float(figures["f_transistor_mhz"]),
        "f_mid_mhz": float(figures["f_mid_mhz"]), "count_low": result.count_low, "count_high": result.count_high,
        "tester_fmin_mhz": result.f_min.value / 1e6, "tester_fmax_mhz": result.f_max.value / 1e6,
        "tester_kvco_mhz_per_v": result.kvco.value / 1e6, "quantisation_mhz": result.f_min.error / 1e6,
        "model_f_0v4_mhz": model_low / 1e6, "model_f_1v4_mhz": model_high / 1e6,
        "model_kvco_mhz_per_v": (model_high - model_low) / 1.0 / 1e6, "model_kvco_10mv_max": kvco_10mv,
    }
    (work / "summary.txt").write_text("".join(f"{key} = {value}\n" for key, value in summary.items()))
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "records"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--reuse", action="store_true",
                        help="take the block tables and curves of an earlier run, and repeat the count sequence")
    args = parser.parse_args()
    root = Path(args.out).resolve()
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        summaries = list(pool.map(lambda corner: corner_records(corner, root, args.reuse), args.corners))
    for summary in summaries:
        print(" ".join(f"{key}={value:.3f}" if isinstance(value, float) else f"{key}={value}"
                       for key, value in summary.items()))


if __name__ == "__main__":
    main()
