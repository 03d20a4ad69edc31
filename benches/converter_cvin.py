#!/usr/bin/env python3
import argparse
import os
import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itaro.spice import SimulationError, model_header, run

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK = Path("benches/converter_cvin.sp")
NETLIST = Path("ip/itaro_converter.spice")
KIT_CELLS = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

Case = namedtuple("Case", "label fet temp vdd passives itail")

# nominal ITAIL at every corner, then the ends of its range and the band code 8 currents of the
# bias at ss and ff
MAIN = [
    Case("tt", "tt", 27, 1.8, "typical", 20e-6),
    Case("ss", "ss", -40, 1.62, "high", 20e-6),
    Case("ff", "ff", 85, 1.98, "low", 20e-6),
]
RANGE = [
    Case("tt", "tt", 27, 1.8, "typical", 10e-6),
    Case("tt", "tt", 27, 1.8, "typical", 40e-6),
    Case("ss", "ss", -40, 1.62, "high", 10e-6),
    Case("ss", "ss", -40, 1.62, "high", 12.3e-6),
    Case("ss", "ss", -40, 1.62, "high", 40e-6),
    Case("ff", "ff", 85, 1.98, "low", 10e-6),
    Case("ff", "ff", 85, 1.98, "low", 29.3e-6),
    Case("ff", "ff", 85, 1.98, "low", 40e-6),
]
CROSSINGS = [
    Case("ss 1.98 V", "ss", -40, 1.98, "high", 20e-6),
    Case("ff 1.62 V", "ff", 85, 1.62, "low", 20e-6),
    Case("ss low R", "ss", -40, 1.62, "low", 20e-6),
    Case("ff high R", "ff", 85, 1.98, "high", 20e-6),
]

FIGURES = ["c_0v4", "c_0v9", "c_1v4", "monotonic", "c_step_min", "dc_dvin_max",
           "sum_ratio_vref", "sum_ratio_min", "sum_ratio_max", "sum_ratio_worst", "sat_margin_mv",
           "r_switch_kohm", "c_tsel01", "c_tsel10", "c_tsel11", "idd_run_ua", "idd_pd_na",
           "i_pins_pd_na", "settle_ns"]
STEPS = 37

C_LOW_MAX, C_HIGH_MIN, C_MID_TOL = 0.05, 0.95, 0.02
SLOPE_MAX = 1.1
MONOTONIC_TOL = 1e-3
SELECT_TOL = 0.01
SUM_TOL = 0.10
R_SWITCH_MAX_KOHM = 20.0
IDD_PD_MAX_NA = 40.0
IDD_RUN_MAX_UA = 80.0


def header(case):
    return model_header(case.fet, case.passives, case.temp, case.vdd)


def case_name(case):
    return (f"{case.fet}_{case.temp}c_{case.vdd:g}v_{case.passives}_"
            f"{case.itail * 1e6:g}ua").replace("-", "m").replace(".", "p")


def run_case(case, workroot):
    workdir = workroot / case_name(case)
    workdir.mkdir(parents=True, exist_ok=True)

    title, body = DECK.read_text().split("\n", 1)
    body, count = re.subn(r"^\.param itail_bench = \S+$", f".param itail_bench = {case.itail:g}",
                          body, flags=re.M)
    if count != 1:
        sys.exit(f"converter_cvin: {DECK} has no single itail_bench parameter")
    deck = "\n".join([
        title,
        header(case),
        f".include {KIT_CELLS}",
        f".include {NETLIST.resolve()}",
        body,
    ])
    try:
        log = run(deck, "run", workdir)
    except SimulationError as error:
        return case, None, str(error)

    figures = {}
    curve = []
    try:
        for line in log.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                if match.group(1) in figures:
                    return case, None, f"{match.group(1)} printed twice"
                figures[match.group(1)] = float(match.group(2))
            elif line.startswith("curve "):
                curve.append([float(x) for x in line.split()[1:]])
    except ValueError as error:
        return case, None, f"unreadable output ({error})"
    missing = [f for f in FIGURES if f not in figures]
    if missing:
        return case, None, f"missing figures {', '.join(missing)}"
    if len(curve) != STEPS:
        return case, None, f"{len(curve)} curve points instead of {STEPS}"
    return case, {"figures": figures, "curve": curve}, None


def misses(case, f):
    found = []
    if f["c_0v4"] > C_LOW_MAX:
        found.append("C(0.4)")
    if f["c_1v4"] < C_HIGH_MIN:
        found.append("C(1.4)")
    if f["dc_dvin_max"] > SLOPE_MAX:
        found.append("slope")
    if f["monotonic"] != 1:
        found.append("monotonic")
    if abs(f["sum_ratio_worst"] - 1) > SUM_TOL:
        found.append("sum")
    if f["sat_margin_mv"] <= 0:
        found.append("saturation")
    if f["r_switch_kohm"] >= R_SWITCH_MAX_KOHM:
        found.append("switch")
    if max(abs(f["c_tsel01"] - f["c_0v4"]), abs(f["c_tsel10"] - f["c_1v4"]),
           abs(f["c_tsel11"] - f["c_0v9"])) >= SELECT_TOL:
        found.append("select")
    if case.fet == "tt" and abs(f["c_0v9"] - 0.5) > C_MID_TOL:
        found.append("C(VREF)")
    if case.fet == "tt" and case.itail == 20e-6 and f["idd_run_ua"] > IDD_RUN_MAX_UA:
        found.append("running current")
    if case.fet == "ff" and case.vdd == 1.98 and f["idd_pd_na"] >= IDD_PD_MAX_NA:
        found.append("power-down")
    return found


def title(case):
    return f"{case.label} {case.itail * 1e6:g} uA"


def report(results):
    lines = ["Converter C(VIN), schematic with estimated wire loads",
             "VREF = 0.9 V through 1 kOhm, VCTRL through 10 kOhm, ITAIL from an ideal bench source,",
             "outputs into two nfet_01v8 W=2 L=0.5 diodes with 20 fF each, opened with their gates at VDD",
             "while EN is low. IFAST is the VREF side's fold.",
             f"Limits: C(0.4 V) <= {C_LOW_MAX}, C(1.4 V) >= {C_HIGH_MIN}, dC/dVIN <= {SLOPE_MAX} /V in 50 mV "
             f"steps up to VDD,",
             f"(IFAST + ISLOW) within {SUM_TOL:.0%} of its value at VREF from 0.4 to 1.4 V, every pair, tail, "
             "source and cascode",
             f"device saturated from 0.4 to 1.4 V, VCTRL switch below {R_SWITCH_MAX_KOHM:g} kOhm, "
             f"C(VREF) = 0.5 within {C_MID_TOL} at tt,",
             f"running current below {IDD_RUN_MAX_UA:g} uA at tt with 20 uA, power-down below "
             f"{IDD_PD_MAX_NA:g} nA at ff 1.98 V,",
             f"monotonic when no 50 mV step lowers C by more than {MONOTONIC_TOL:g}.",
             "Currents include ITAIL. settle_ns is the time from the EN edge until both outputs stay "
             "within 2% of their level with VCTRL at VREF.", ""]

    lines.append("Figures")
    lines.append(f"{'figure':<18}" + "".join(f"{title(c):>14}" for c in MAIN))
    for name in FIGURES:
        lines.append(f"{name:<18}" + "".join(f"{results[c]['figures'][name]:>14.4g}" for c in MAIN))
    lines.append("")

    lines.append("Curve every 0.1 V: C, then (IFAST + ISLOW) / ITAIL")
    lines.append(f"{'VCTRL':>6}" + "".join(f"{'C ' + c.label:>10}" for c in MAIN)
                 + "".join(f"{'sum ' + c.label:>10}" for c in MAIN))
    for step in range(0, STEPS, 2):
        row = f"{step * 0.05:>6.2f}"
        for c in MAIN:
            point = results[c]["curve"][step]
            row += f"{point[1]:>10.4f}" if step * 0.05 <= c.vdd + 1e-9 else f"{'':>10}"
        for c in MAIN:
            point = results[c]["curve"][step]
            row += f"{point[2]:>10.4f}" if step * 0.05 <= c.vdd + 1e-9 else f"{'':>10}"
        lines.append(row)
    lines.append("")

    lines.append("Corners, ITAIL range and crossings")
    lines.append(f"{'case':<20}{'C(0.4)':>8}{'C(0.9)':>8}{'C(1.4)':>8}{'dC/dV':>7}{'sum':>7}"
                 f"{'min':>7}{'max':>7}{'sat mV':>7}{'R kOhm':>7}{'run uA':>7}{'pd nA':>7}{'wake ns':>8}"
                 "  result")
    for case in MAIN + RANGE + CROSSINGS:
        f = results[case]["figures"]
        found = misses(case, f)
        result = "met" if not found else "MISSED " + ", ".join(found)
        lines.append(f"{title(case):<20}{f['c_0v4']:>8.4f}{f['c_0v9']:>8.4f}{f['c_1v4']:>8.4f}"
                     f"{f['dc_dvin_max']:>7.3f}{f['sum_ratio_vref']:>7.3f}"
                     f"{f['sum_ratio_min']:>7.3f}{f['sum_ratio_max']:>7.3f}"
                     f"{f['sat_margin_mv']:>7.0f}{f['r_switch_kohm']:>7.2f}{f['idd_run_ua']:>7.1f}"
                     f"{f['idd_pd_na']:>7.2f}{f['settle_ns']:>8.0f}  {result}")
    lines.append("")
    lines.append("sum is (IFAST + ISLOW) / ITAIL at VREF, min and max are relative to it.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()

    workroot = Path(args.build) / "blocks" / "converter_cvin"
    workroot.mkdir(parents=True, exist_ok=True)
    results = {}
    failures = []
    with ThreadPoolExecutor(args.jobs) as pool:
        for case, result, error in pool.map(lambda c: run_case(c, workroot),
                                            MAIN + RANGE + CROSSINGS):
            if error:
                failures.append(f"{title(case)}: {error}")
            else:
                results[case] = result
    if failures:
        sys.exit("converter_cvin: " + "; ".join(failures))

    text = report(results)
    out = Path(args.build) / "blocks" / "converter_cvin.txt"
    out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
