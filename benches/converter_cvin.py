#!/usr/bin/env python3
import argparse
import re
import statistics
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itaro.spice import CELLS, SimulationError, model_header, run

DECK = Path("benches/converter_cvin.sp")
NETLIST = Path("ip/itaro_converter.spice")

Case = namedtuple("Case", "label fet temp vdd passives itail code")

# itail at band code 8 from the bias block's own run at each case, and the dac's ratio of each code to it
CODE_RATIO = {0: 0.544, 5: 0.823, 7: 0.946, 8: 1.0, 12: 1.320, 15: 1.693}

CORNERS = [
    ("tt", "tt", 27, 1.8, "typical", 20.0e-6, 5),
    ("ss", "ss", -40, 1.62, "high", 23.7e-6, 12),
    ("ff", "ff", 85, 1.98, "low", 15.3e-6, 7),
]
CROSSINGS = [
    ("ss 1.98 V", "ss", -40, 1.98, "high", 24.2e-6, None),
    ("ff 1.62 V", "ff", 85, 1.62, "low", 15.0e-6, None),
    ("ss low R", "ss", -40, 1.62, "low", 31.9e-6, None),
    ("ff high R", "ff", 85, 1.98, "high", 10.7e-6, None),
]
# just beyond the least and the most that the bias gives over its corners and codes
RANGE_ENDS = (5.5e-6, 55e-6)

FIGURES = ["c_0v4", "c_0v9", "c_1v4", "c_low_min", "c_high_max", "floor_ua", "monotonic", "c_step_min",
           "dc_dvin_max", "sum_ratio_vref", "sum_ratio_min", "sum_ratio_max", "sum_ratio_worst", "itail_pin_v",
           "r_switch_kohm", "sat_margin_mv", "idd_pd_na", "i_pins_pd_na", "settle_wake_ns", "settle_ns",
           "c_tsel01", "c_tsel10", "c_tsel11", "idd_run_ua"]

C_LOW_MAX, C_HIGH_MIN = 0.15, 0.85
C_FLOOR, C_CEILING = 0.05, 0.95
C_MID_TOL = 0.02
SLOPE_MAX = 1.1
SELECT_TOL = 0.01
SUM_TOL = 0.10
R_SWITCH_MAX_KOHM = 20.0
IDD_PD_MAX_NA = 40.0
SETTLE_MAX_NS = 10.0
SEEDS = 30


def cases():
    found = []
    for label, fet, temp, vdd, passives, code8, in_use in CORNERS + CROSSINGS:
        for code in sorted({0, 8, 15, in_use} - {None}):
            found.append(Case(label, fet, temp, vdd, passives, code8 * CODE_RATIO[code], code))
    for label, fet, temp, vdd, passives, _, _ in CORNERS:
        for itail in RANGE_ENDS:
            found.append(Case(label, fet, temp, vdd, passives, itail, None))
    return found


def case_name(case, seed=None):
    name = (f"{case.fet}_{case.temp}c_{case.vdd:g}v_{case.passives}_"
            f"{case.itail * 1e6:.1f}ua").replace("-", "m").replace(".", "p")
    return name if seed is None else f"{name}_seed{seed}"


def header(case, seed=None):
    text = model_header(case.fet, case.passives, case.temp, case.vdd)
    if seed is not None:
        text, count = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text, flags=re.M)
        text, again = re.subn(r"^\.option seed=\d+$", f".option seed={seed}", text, flags=re.M)
        if count != 1 or again != 1:
            sys.exit("converter_cvin: the model header has no single mismatch switch and seed")
    return text


def device_models(body):
    # the deck names each probed device by instance, and its model is taken from the netlist
    models = dict(re.findall(r"^(x\w+) (?:\S+ ){4}sky130_fd_pr__(\w+)", NETLIST.read_text(), flags=re.M))

    def model(match):
        if match.group(1) not in models:
            sys.exit(f"converter_cvin: {match.group(1)} is not a device of {NETLIST}")
        return f"@m.xconv.{match.group(1)}.msky130_fd_pr__{models[match.group(1)]}["

    return re.sub(r"@m\.xconv\.(\w+)\.msky130_fd_pr__\w+\[", model, body)


def run_case(case, workroot, seed=None):
    workdir = workroot / case_name(case, seed)
    workdir.mkdir(parents=True, exist_ok=True)

    title, body = DECK.read_text().split("\n", 1)
    body, count = re.subn(r"^\.param itail_bench = \S+$", f".param itail_bench = {case.itail:.4g}",
                          body, flags=re.M)
    if count != 1:
        sys.exit(f"converter_cvin: {DECK} has no single itail_bench parameter")
    body = device_models(body)
    deck = "\n".join([title, header(case, seed), f".include {CELLS}", f".include {NETLIST.resolve()}", body])
    try:
        log = run(deck, "run", workdir)
    except SimulationError as error:
        return case, seed, None, str(error)

    figures = {}
    curve = []
    try:
        for line in log.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                if match.group(1) in figures:
                    return case, seed, None, f"{match.group(1)} printed twice"
                figures[match.group(1)] = float(match.group(2))
            elif line.startswith("curve "):
                curve.append([float(x) for x in line.split()[1:]])
    except ValueError as error:
        return case, seed, None, f"unreadable output ({error})"
    missing = [f for f in FIGURES if f not in figures]
    if missing:
        return case, seed, None, f"missing figures {', '.join(missing)}"
    if len(curve) < 17:
        return case, seed, None, f"{len(curve)} curve points"
    return case, seed, {"figures": figures, "curve": curve}, None


def misses(case, f, nominal=True):
    found = []
    if f["c_0v4"] > C_LOW_MAX:
        found.append("C(0.4)")
    if f["c_1v4"] < C_HIGH_MIN:
        found.append("C(1.4)")
    if f["c_low_min"] < C_FLOOR or f["c_high_max"] > C_CEILING:
        found.append("floor")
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
    if nominal and case.fet == "tt" and abs(f["c_0v9"] - 0.5) > C_MID_TOL:
        found.append("C(VREF)")
    if case.fet == "ff" and case.vdd == 1.98 and f["idd_pd_na"] >= IDD_PD_MAX_NA:
        found.append("power-down")
    if f["settle_ns"] > SETTLE_MAX_NS:
        found.append("settling")
    return found


def title(case):
    code = f"code {case.code}" if case.code is not None else "range end"
    return f"{case.label}, {case.itail * 1e6:.1f} uA ({code})"


def limits_text():
    return "\n".join([
        f"Limits: C(0.4 V) <= {C_LOW_MAX} and C(1.4 V) >= {C_HIGH_MIN}; C within {C_FLOOR} to {C_CEILING} "
        "from 0.4 to 1.4 V;",
        f"dC/dVIN <= {SLOPE_MAX} /V in 50 mV steps from 0 V to VDD; monotonic when no 50 mV step lowers C by "
        "more than 0.001;",
        f"IFAST + ISLOW within {SUM_TOL:.0%} of its value at VREF from 0.4 to 1.4 V; VCTRL switch below "
        f"{R_SWITCH_MAX_KOHM:g} kOhm;",
        f"C(VREF) = 0.5 within {C_MID_TOL} at tt; select within {SELECT_TOL} of the curve; power-down below "
        f"{IDD_PD_MAX_NA:g} nA at ff 1.98 V;",
        f"C within 2% of its settled value {SETTLE_MAX_NS:g} ns after a 50 mV step at either end.",
    ])


def report(results):
    lines = ["Converter C(VIN), schematic with estimated wire loads",
             "VREF, VTLO and VTHI through 1 kOhm, VCTRL through 10 kOhm, ITAIL from a bench source,",
             "outputs into copies of the ring core's receiving diodes, switches, clamps and gate loads.",
             "ITAIL is the bias block's code 8 current at each corner times the band DAC's ratio of the",
             "code, or an end of the 5.5 to 55 uA range. IFAST rises with VIN.",
             limits_text(), ""]

    lines.append(f"{'case':<30}{'C(0.4)':>8}{'C(0.9)':>8}{'C(1.4)':>8}{'min':>7}{'max':>7}{'dC/dV':>7}"
                 f"{'floor':>7}{'sum':>7}{'dev':>7}{'pin':>6}{'sat':>6}{'R':>6}{'pd':>6}{'wake':>6}{'step':>6}"
                 f"{'run':>7}  result")
    lines.append(f"{'':<30}{'':>8}{'':>8}{'':>8}{'':>7}{'':>7}{'1/V':>7}{'uA':>7}{'':>7}{'':>7}{'V':>6}{'mV':>6}"
                 f"{'kOhm':>6}{'nA':>6}{'ns':>6}{'ns':>6}{'uA':>7}")
    for case, result in results.items():
        f = result["figures"]
        found = misses(case, f)
        verdict = "met" if not found else "MISSED " + ", ".join(found)
        lines.append(f"{title(case):<30}{f['c_0v4']:>8.4f}{f['c_0v9']:>8.4f}{f['c_1v4']:>8.4f}"
                     f"{f['c_low_min']:>7.3f}{f['c_high_max']:>7.3f}{f['dc_dvin_max']:>7.3f}{f['floor_ua']:>7.2f}"
                     f"{f['sum_ratio_vref']:>7.3f}{f['sum_ratio_worst'] - 1:>7.3f}{f['itail_pin_v']:>6.2f}"
                     f"{f['sat_margin_mv']:>6.0f}{f['r_switch_kohm']:>6.2f}{f['idd_pd_na']:>6.1f}"
                     f"{f['settle_wake_ns']:>6.1f}{f['settle_ns']:>6.1f}{f['idd_run_ua']:>7.1f}  {verdict}")
    lines.append("")
    lines.append("min and max are C's extremes from 0.4 to 1.4 V, floor the smaller output's least current")
    lines.append("there, sum (IFAST + ISLOW) / ITAIL at VREF and dev its worst deviation from that value,")
    lines.append("pin the ITAIL pin's voltage at VREF, and run the supply current with VCTRL at VREF, ITAIL")
    lines.append("included.")
    lines.append("")

    lines.append("Curve every 0.1 V at code 8, C then (IFAST + ISLOW) / ITAIL")
    code8 = [case for case in results if case.code == 8 and case.label in ("tt", "ss", "ff")]
    lines.append(f"{'VCTRL':>6}" + "".join(f"{'C ' + c.label:>10}" for c in code8)
                 + "".join(f"{'sum ' + c.label:>10}" for c in code8))
    for step in range(19):
        row = f"{step * 0.1:>6.1f}"
        for c in code8:
            curve = results[c]["curve"]
            row += f"{curve[step][1]:>10.4f}" if step < len(curve) else f"{'':>10}"
        for c in code8:
            curve = results[c]["curve"]
            row += f"{curve[step][2]:>10.4f}" if step < len(curve) else f"{'':>10}"
        lines.append(row)
    return "\n".join(lines) + "\n"


def mismatch_report(case, results):
    lines = [f"Converter mismatch, {len(results)} seeds, {title(case)}, schematic with estimated wire loads",
             "Kit mismatch models on (MC_MM_SWITCH = 1), ngspice seed 1 to 30, one draw for every device.", ""]
    rows = [("C(0.4 V)", "c_0v4"), ("C(0.9 V)", "c_0v9"), ("C(1.4 V)", "c_1v4"),
            ("C least from 0.4 to 1.4 V", "c_low_min"), ("C most from 0.4 to 1.4 V", "c_high_max"),
            ("floor current (uA)", "floor_ua"), ("largest dC/dVIN (1/V)", "dc_dvin_max"),
            ("settling after 50 mV (ns)", "settle_ns"), ("IFAST + ISLOW deviation", "sum_deviation")]
    for result in results.values():
        result["figures"]["sum_deviation"] = abs(result["figures"]["sum_ratio_worst"] - 1)
    lines.append(f"{'figure':<30}{'mean':>9}{'sd':>9}{'min':>9}{'max':>9}{'worst seed':>12}")
    for label, key in rows:
        values = {seed: result["figures"][key] for seed, result in results.items()}
        pick = min if key in ("c_low_min", "floor_ua") else max
        worst = pick(values, key=values.get)
        series = list(values.values())
        lines.append(f"{label:<30}{statistics.mean(series):>9.4f}{statistics.pstdev(series):>9.4f}"
                     f"{min(series):>9.4f}{max(series):>9.4f}{worst:>12d}")
    # c(vref) = 0.5 is a nominal figure, so the seeds are held to the other limits
    failed = {seed: misses(case, result["figures"], nominal=False) for seed, result in results.items()}
    failed = {seed: found for seed, found in failed.items() if found}
    lines.append("")
    lines.append(limits_text())
    lines.append("C(VREF) is held to 0.5 only at the nominal run.")
    lines.append("seeds missing a limit: " + (", ".join(f"{seed} ({', '.join(found)})"
                                                      for seed, found in sorted(failed.items())) or "none"))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--mismatch", action="store_true", help="30 seeds at typical, code 8")
    args = parser.parse_args()

    workroot = Path(args.build) / "blocks" / ("converter_mismatch" if args.mismatch else "converter_cvin")
    workroot.mkdir(parents=True, exist_ok=True)
    if args.mismatch:
        label, fet, temp, vdd, passives, code8, _ = CORNERS[0]
        case = Case(label, fet, temp, vdd, passives, code8, 8)
        jobs = [(case, seed) for seed in range(1, SEEDS + 1)]
    else:
        jobs = [(case, None) for case in cases()]

    results = {}
    failures = []
    with ThreadPoolExecutor(args.jobs) as pool:
        for case, seed, result, error in pool.map(lambda job: run_case(job[0], workroot, job[1]), jobs):
            if error:
                failures.append(f"{title(case)}{'' if seed is None else f' seed {seed}'}: {error}")
            else:
                results[case if seed is None else seed] = result
    if failures:
        sys.exit("converter_cvin: " + "; ".join(failures))

    if args.mismatch:
        text = mismatch_report(jobs[0][0], results)
        out = Path(args.build) / "blocks" / "converter_mismatch.txt"
    else:
        text = report(results)
        out = Path(args.build) / "blocks" / "converter_cvin.txt"
    out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
