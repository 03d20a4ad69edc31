#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from itaro.spice import COMBINED, SimulationError, model_header, run

NETLIST = Path(__file__).resolve().parent.parent / "ip" / "itaro_converter.spice"

CORNERS = {
    "tt": ("tt", "typical", 27, 1.8),
    "ss": ("ss", "high", -40, 1.62),
    "ff": ("ff", "low", 85, 1.98),
    "ss_low_r": ("ss", "low", -40, 1.62),
    "ff_1v62": ("ff", "low", 85, 1.62),
    "ff_high_r": ("ff", "high", 85, 1.98),
}

VREF = 0.9
I_STAGE = 12e-6
UNITS = 8
FLOOR_UNITS = 1
UNIT_CANDIDATES = {
    "nfet_01v8": ((1, 1), (1, 1.5), (1, 2), (2, 4)),
    "pfet_01v8": ((1.5, 1.5), (2, 2), (3, 2), (4, 4)),
}
VDSAT_MAX = {"nfet_01v8": 0.2, "pfet_01v8": 0.2}
FLOOR_SIGMA_MAX = 0.02
LINE_MAX = {"nfet_01v8": 0.5e-12, "pfet_01v8": 1.5e-12}
COX = 8.4e-15

# itail from the bias block at band codes 0, 8 and 15, and the range that the converter is held to
ITAIL_CODE0 = {"ss": 12.9e-6, "ss_low_r": 17.4e-6}
ITAIL_CODE8 = {"tt": 20.0e-6, "ss": 23.7e-6, "ff": 15.3e-6, "ss_low_r": 31.9e-6, "ff_1v62": 15.0e-6}
ITAIL_CODE15 = {"ff": 25.9e-6, "ss_low_r": 54.0e-6}
ITAIL_LEAST, ITAIL_MOST = 5.5e-6, 55e-6

SLOPE_MAX = 1.1
# 0.03 under the limit, so that a small shift of the models or of itail does not cross it
SLOPE_MARGIN = 0.03
DEGEN_LENGTHS = (84, 88, 92, 96, 100)
CASC_LENGTHS = (100, 110, 120, 130, 140)
# fold units keep 20 mV for mismatch, which took 23 mV from one over 30 seeds at tt
CASC_MARGIN_MIN = 0.02
LIFT_LENGTHS = (15, 20, 25, 30, 35)
COMP_SIZES = (4, 5, 6, 7)
PHASE_MIN = 60.0

MUX_NFET_L, MUX_PFET_L = 0.15, 0.35
MUX_R_TARGET = 10e3
LOGIC_LEAK_MAX = 50e-12


def header(corner):
    fet, passives, temp, vdd = CORNERS[corner]
    return model_header(fet, passives, temp, vdd, corner)


def mos(name, d, g, s, b, model, w, l):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} "
            f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")


def simulate(workdir, name, corner, circuit, analysis, vectors, saves=()):
    data = workdir / f"{name}.dat"
    data.unlink(missing_ok=True)
    plain = [v for v in vectors if re.fullmatch(r"[vi]\([^()]*\)", v)]
    text = "\n".join([
        f"converter sizing table {name}",
        header(corner),
        circuit,
        ".control",
        "set num_threads=1",
        f"save {' '.join(plain)} {' '.join(saves)}",
        analysis,
        "set wr_singlescale",
        f"wrdata {data.name} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])
    try:
        run(text, name, workdir)
    except SimulationError as error:
        sys.exit(f"converter sizing: {error}")
    if not data.exists():
        sys.exit(f"converter sizing: {data} was not written")
    table = np.loadtxt(data, ndmin=2)
    if table.size == 0 or table.shape[1] != len(vectors) + 1:
        sys.exit(f"converter sizing: {data} is empty or malformed")
    return table.T


def device(name, model):
    return f"@m.{name}.msky130_fd_pr__{model}"


def mismatch_constants():
    # threshold matching constants of the kit, mV um, for one device
    text = (COMBINED / "continuous" / "models_global.spice").read_text()
    found = {}
    for model in ("nfet_01v8", "pfet_01v8"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model} = (\S+)", text)
        if not match:
            sys.exit(f"converter sizing: no matching constant for {model} in the kit")
        found[model] = float(match.group(1)) * 1e3
    return found


def resistor_table(workdir):
    circuit = "\n".join([
        "va a 0 1",
        "vb b 0 0",
        "xr1 a b 0 sky130_fd_pr__res_high_po w=0.69 l=20",
        "vc c 0 1",
        "xr2 c b 0 sky130_fd_pr__res_high_po w=0.69 l=200",
    ])
    _, i20, i200 = simulate(workdir, "res_high_po", "tt", circuit, "dc va 1 1 1", ["i(va)", "i(vc)"])
    r20, r200 = 1 / abs(float(i20[0])), 1 / abs(float(i200[0]))
    per_um = (r200 - r20) / 180
    return r20 - 20 * per_um, per_um


def unit_table(workdir, model, w, l, corner):
    # a diode unit at the stage's unit current: gm/id and vdsat
    current = I_STAGE / UNITS
    if model.startswith("n"):
        circuit = "\n".join([f"iu 0 d {current}", mos("xu", "d", "d", "0", "0", model, w, l)])
    else:
        vdd = CORNERS[corner][3]
        circuit = "\n".join([f"vs s 0 {vdd}", f"iu d 0 {current}", mos("xu", "d", "d", "s", "s", model, w, l)])
    dev = device("xu", model)
    _, gm, ids, vdsat = simulate(workdir, f"unit_{model}_{w:g}_{l:g}_{corner}", corner, circuit, "op",
                                 [f"{dev}[gm]", f"{dev}[id]", f"{dev}[vdsat]"],
                                 [f"{dev}[gm]", f"{dev}[id]", f"{dev}[vdsat]"])
    return float(abs(gm[0] / ids[0])), float(abs(vdsat[0]))


def floor_sigma(sigma_n, sigma_p):
    # c's floor is (fold - tails) / (stage + 2 floors); fold and tails copy the same reference
    fold = UNITS + FLOOR_UNITS
    ratio = fold / UNITS
    pmos = sigma_p * np.sqrt(1 / fold + 1 / UNITS)
    sink = sigma_n * np.sqrt(2 / UNITS)
    tails = sigma_n * np.sqrt(2 / UNITS)
    delta = np.hypot(ratio * np.hypot(pmos, sink), tails)
    floor = FLOOR_UNITS / UNITS
    return delta / (1 + 2 * floor) ** 2


def block(netlist, **lengths):
    text = netlist
    for name, value in lengths.items():
        key = {"degen": "xdegen", "casc": "xcasc_res", "ref": "xref_res", "lift": "xlift"}.get(name)
        if key:
            text, count = re.subn(rf"^({key} .* l=)\S+", rf"\g<1>{value:g}", text, flags=re.M)
        else:
            text, count = re.subn(r"^(xref_comp .* w=)\S+( l=)\S+", rf"\g<1>{value:g}\g<2>{value:g}", text,
                                  flags=re.M)
        if count != 1:
            sys.exit(f"converter sizing: no single {key or 'xref_comp'} in the netlist")
    return text


def bench(netlist, itail, extra=""):
    # the block with the ring core's input diodes as its load, vctrl selected
    return "\n".join([
        netlist,
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vvin vctrl 0 0.9",
        f"vref vref 0 {VREF}",
        f"iin vdd itail {itail}",
        "xconv vdd 0 en 0 0 vctrl 0 0 vref itail ifast islow itaro_converter",
        "vfast ifast lf 0",
        "vslow islow ls 0",
        mos("xlf", "lf", "lf", "0", "0", "nfet_01v8", 2, 0.5),
        mos("xls", "ls", "ls", "0", "0", "nfet_01v8", 2, 0.5),
        extra,
    ])


def steering(workdir, name, netlist, corner, itail, saves=()):
    vdd = CORNERS[corner][3]
    columns = simulate(workdir, name, corner, bench(netlist, itail), f"dc vvin 0 {vdd} 0.01",
                       ["i(vfast)", "i(vslow)", *saves], saves)
    vin, fast, slow = columns[:3]
    mix = fast / (fast + slow)
    low = float(np.interp(0.4, vin, mix))
    high = float(np.interp(1.4, vin, mix))
    slope = float(np.max((mix[5:] - mix[:-5]) / (vin[5:] - vin[:-5])))
    inside = (vin > 0.395) & (vin < 1.405)
    return low, high, slope, [column[inside] for column in columns[3:]]


def fold_margin(workdir, netlist, length, corner, itail):
    dev = device("xconv.xfold_vin1", "pfet_01v8")
    _, _, _, (vds, vdsat) = steering(workdir, f"fold_{corner}_{length}", block(netlist, casc=length),
                                     corner, itail, [f"{dev}[vds]", f"{dev}[vdsat]"])
    return float(np.min(np.abs(vds) - np.abs(vdsat)))


def cell_margin(workdir, netlist, length, corner, itail):
    # the gain cell's pair and tail, worst from 0.4 to 1.4 V
    saves = []
    for name in ("xconv.xcell_slow", "xconv.xcell_fast", "xconv.xcell_tail1"):
        dev = device(name, "nfet_01v8")
        saves += [f"{dev}[vds]", f"{dev}[vdsat]"]
    _, _, _, columns = steering(workdir, f"lift_{corner}_{itail * 1e6:.1f}_{length}",
                                block(netlist, lift=length), corner, itail, saves)
    return float(min(np.min(np.abs(columns[k]) - np.abs(columns[k + 1])) for k in range(0, len(columns), 2)))


def loop_phase(workdir, netlist, size, corner, itail):
    # loop gain of the reference amplifier, broken at its sense input
    text = block(netlist, comp=size).replace("xamp_sense amp_mirror refx amp_tail",
                                              "vinject refx sense 0 ac 1\nxamp_sense amp_mirror sense amp_tail")
    if "vinject" not in text:
        sys.exit("converter sizing: no reference amplifier sense input in the netlist")
    freq, mag, phase = simulate(workdir, f"loop_{corner}_{size}", corner, bench(text, itail),
                                "ac dec 40 1e4 1e10",
                                ["db(-v(xconv.refx)/v(xconv.sense))", "180/pi*cph(-v(xconv.refx)/v(xconv.sense))"])
    if mag[0] <= 0 or mag[-1] >= 0:
        sys.exit(f"converter sizing: the reference loop at {corner} has no unity-gain crossing")
    cross = int(np.argmax(mag < 0))
    unity = float(np.interp(0, [mag[cross], mag[cross - 1]], [freq[cross], freq[cross - 1]]))
    margin = 180 + float(np.interp(unity, freq, phase)) - float(phase[0])
    return unity, margin


def mux_table(workdir):
    # both switch terminals at the same level, so gds is the on-conductance
    circuit = "\n".join([
        "vdd vdd 0 {vdd}",
        "va a 0 0.9",
        "vb b a 0",
        mos("xn", "b", "vdd", "a", "0", "nfet_01v8_lvt", 1, MUX_NFET_L),
        mos("xp", "b", "0", "a", "vdd", "pfet_01v8_lvt", 1, MUX_PFET_L),
    ])
    gds = [f"{device('xn', 'nfet_01v8_lvt')}[gds]", f"{device('xp', 'pfet_01v8_lvt')}[gds]"]
    vin, gn, gp = simulate(workdir, "mux_gds", "ss", circuit, "dc va 0.4 1.4 0.01", gds, gds)
    return vin, gn + gp


def logic_leakage(workdir):
    circuit = "\n".join([
        "vdd vdd 0 {vdd}",
        "v15 d15 0 0",
        mos("xp15", "d15", "vdd", "vdd", "vdd", "pfet_01v8", 0.84, 0.15),
        "v25 d25 0 0",
        mos("xp25", "d25", "vdd", "vdd", "vdd", "pfet_01v8", 0.84, 0.25),
        "vn dn 0 {vdd}",
        mos("xn15", "dn", "0", "0", "0", "nfet_01v8", 0.42, 0.15),
    ])
    _, p15, p25, n15 = simulate(workdir, "logic_leak", "ff", circuit, "dc v15 0 0 1",
                                ["i(v15)", "i(v25)", "i(vn)"])
    return abs(float(p15[0])), abs(float(p25[0])), abs(float(n15[0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    args = parser.parse_args()
    workdir = Path(args.build) / "sizing" / "converter"
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = NETLIST.read_text()

    # reference resistor: vref across it gives the stage current
    head, per_um = resistor_table(workdir)
    ref_l = round((VREF / I_STAGE - head) / per_um)

    # current units: the smallest that keeps the floor's copy error within its bound
    avt = mismatch_constants()
    units = {}
    for model, candidates in UNIT_CANDIDATES.items():
        corner = "ss" if model.startswith("n") else "ff"
        rows = []
        for w, l in candidates:
            gm_id, vdsat = unit_table(workdir, model, w, l, corner)
            rows.append((w, l, gm_id, vdsat, avt[model] / np.sqrt(w * l) * gm_id * 1e-3))
        units[model] = rows
    gates = {"nfet_01v8": 3 * UNITS + 3, "pfet_01v8": 3 * UNITS + 2 * FLOOR_UNITS}
    choices = [(n, p) for n in units["nfet_01v8"] for p in units["pfet_01v8"]
               if n[3] <= VDSAT_MAX["nfet_01v8"] and p[3] <= VDSAT_MAX["pfet_01v8"]
               and n[0] * n[1] * gates["nfet_01v8"] * COX <= LINE_MAX["nfet_01v8"]
               and p[0] * p[1] * gates["pfet_01v8"] * COX <= LINE_MAX["pfet_01v8"]
               and floor_sigma(n[4], p[4]) <= FLOOR_SIGMA_MAX]
    if not choices:
        sys.exit("converter sizing: no pair of units meets the floor's copy error within the line limits")
    unit_n, unit_p = min(choices, key=lambda pair: floor_sigma(pair[0][4], pair[1][4]))

    # degeneration: the shortest resistor that keeps dC/dVIN within its limit at code 0 at ss
    slopes = {}
    for length in DEGEN_LENGTHS:
        text = block(netlist, degen=length)
        slopes[length] = max(steering(workdir, f"degen_{corner}_{length}", text, corner, itail)[2]
                             for corner, itail in ITAIL_CODE0.items())
    fitting = [length for length in DEGEN_LENGTHS if slopes[length] <= SLOPE_MAX - SLOPE_MARGIN]
    if not fitting:
        sys.exit("converter sizing: no degeneration length keeps dC/dVIN within its limit")
    degen_l = min(fitting)
    ends = {corner: steering(workdir, f"ends_{corner}", block(netlist, degen=degen_l), corner, itail)[:3]
            for corner, itail in (("ss", ITAIL_CODE0["ss"]), ("ff", ITAIL_CODE15["ff"]), ("tt", ITAIL_CODE8["tt"]))}

    # cascode bias: the shortest resistor that keeps the folds saturated, so the folds sit highest
    margins = {length: min(fold_margin(workdir, netlist, length, corner, ITAIL_CODE8[corner])
                           for corner in ("ss", "ss_low_r", "ff", "ff_1v62"))
               for length in CASC_LENGTHS}
    fitting = [length for length in CASC_LENGTHS if margins[length] >= CASC_MARGIN_MIN]
    if not fitting:
        sys.exit("converter sizing: no cascode bias keeps the folds saturated")
    casc_l = min(fitting)

    # lift: the most saturation margin for the gain cell at both ends of the itail range
    lift_cases = (("ss", ITAIL_MOST), ("ss_low_r", ITAIL_MOST), ("ff", ITAIL_LEAST), ("ff_high_r", ITAIL_LEAST))
    lifts = {length: min(cell_margin(workdir, netlist, length, corner, itail) for corner, itail in lift_cases)
             for length in LIFT_LENGTHS}
    lift_l = max(lifts, key=lifts.get)
    if lifts[lift_l] <= 0:
        sys.exit("converter sizing: no lift keeps the gain cell saturated over the itail range")

    # reference loop compensation
    phases = {size: min(loop_phase(workdir, netlist, size, corner, itail)[1]
                        for corner, itail in (("ff", ITAIL_CODE15["ff"]), ("ss", ITAIL_CODE0["ss"]),
                                              ("tt", ITAIL_CODE8["tt"]), ("ss_low_r", ITAIL_CODE15["ss_low_r"])))
              for size in COMP_SIZES}
    fitting = [size for size in COMP_SIZES if phases[size] >= PHASE_MIN]
    if not fitting:
        sys.exit("converter sizing: no compensation capacitor gives the phase margin")
    comp = min(fitting)
    unity_tt, _ = loop_phase(workdir, netlist, comp, "tt", ITAIL_CODE8["tt"])

    vin, g_on = mux_table(workdir)
    worst = int(np.argmin(g_on))
    mux_w = max(float(np.ceil(1 / (MUX_R_TARGET * g_on[worst]) * 10) / 10), 0.42)

    leak15, leak25, leak_n = logic_leakage(workdir)
    logic_pfet_l = 0.15 if leak15 < LOGIC_LEAK_MAX else 0.25

    line_n = unit_n[0] * unit_n[1] * gates["nfet_01v8"] * COX
    line_p = unit_p[0] * unit_p[1] * gates["pfet_01v8"] * COX
    print(f"converter sizes (stage current {I_STAGE * 1e6:g} uA from vref, tt 27 C 1.8 V unless noted)")
    print(f"reference  res_high_po W=0.69 L={ref_l}: {(head + per_um * ref_l) / 1e3:.1f} kOhm "
          f"({head:.0f} Ohm + {per_um:.1f} Ohm/um)")
    for model, rows in units.items():
        print(f"units      {model}, {I_STAGE / UNITS * 1e6:g} uA a unit, at "
              f"{'ss' if model.startswith('n') else 'ff'}: " + ", ".join(
                  f"W={w:g} L={l:g} gm/id {g:.1f} vdsat {v:.3f} V sigma {s:.2%}" for w, l, g, v, s in rows))
    print(f"           chosen nfet_01v8 W={unit_n[0]:g} L={unit_n[1]:g} and pfet_01v8 W={unit_p[0]:g} "
          f"L={unit_p[1]:g}: floor sigma {floor_sigma(unit_n[4], unit_p[4]):.4f} of C "
          f"(limit {FLOOR_SIGMA_MAX}), gate lines {line_n * 1e15:.0f} fF and {line_p * 1e15:.0f} fF "
          f"(limits {LINE_MAX['nfet_01v8'] * 1e15:.0f} and {LINE_MAX['pfet_01v8'] * 1e15:.0f} fF)")
    print(f"degen      res_high_po W=0.69 L={degen_l}: largest dC/dVIN at ss code 0 by length " +
          ", ".join(f"{k} {v:.3f}" for k, v in slopes.items()) +
          f" (limit {SLOPE_MAX}, chosen at most {SLOPE_MAX - SLOPE_MARGIN:.2f})")
    print("           C(0.4 V) / C(1.4 V) / dC/dVIN: " + ", ".join(
        f"{corner} {low:.3f} / {high:.3f} / {slope:.3f}" for corner, (low, high, slope) in ends.items()))
    print(f"cascode    res_high_po W=0.69 L={casc_l}: worst fold saturation margin by length (at least "
          f"{CASC_MARGIN_MIN * 1e3:g} mV) " +
          ", ".join(f"{k} {v * 1e3:.0f} mV" for k, v in margins.items()))
    print(f"lift       res_high_po W=0.69 L={lift_l}: worst gain cell saturation margin at ss and ss low R "
          f"with {ITAIL_MOST * 1e6:g} uA and ff and ff high R with {ITAIL_LEAST * 1e6:g} uA by length " +
          ", ".join(f"{k} {v * 1e3:.0f} mV" for k, v in lifts.items()))
    print(f"loop       cap_mim_m3_1 {comp}x{comp} um: phase margin by size " +
          ", ".join(f"{k} {v:.1f}" for k, v in phases.items()) +
          f" deg (limit {PHASE_MIN:g}), unity gain {unity_tt / 1e6:.1f} MHz at tt")
    print(f"mux        nfet_01v8_lvt W={mux_w:g} L={MUX_NFET_L:g}, pfet_01v8_lvt W={mux_w:g} "
          f"L={MUX_PFET_L:g}: worst ss {1 / g_on[worst] / 1e3:.1f} kOhm um at {vin[worst]:.2f} V, "
          f"{1 / (mux_w * g_on[worst]) / 1e3:.1f} kOhm")
    print(f"logic      pfet_01v8 L={logic_pfet_l:g}: ff 85 C off current of W=0.84 "
          f"{leak15 * 1e12:.0f} pA at L=0.15, {leak25 * 1e12:.0f} pA at L=0.25; "
          f"nfet_01v8 W=0.42 L=0.15 {leak_n * 1e12:.0f} pA")


if __name__ == "__main__":
    main()
