#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

CORNERS = {
    "tt": {"label": "tt_027C_1v80", "fet": "tt", "res": "nom", "cap": "nom",
           "rescap": "res_typical__cap_typical", "temp": 27, "vdd": 1.8},
    "ss": {"label": "ss_n40C_1v62", "fet": "ss", "res": "high", "cap": "high",
           "rescap": "res_high__cap_high", "temp": -40, "vdd": 1.62},
    "ff": {"label": "ff_085C_1v98", "fet": "ff", "res": "low", "cap": "low",
           "rescap": "res_low__cap_low", "temp": 85, "vdd": 1.98},
}

ITAIL = 20e-6
VREF = 0.9
VIN_LOW = 0.4
TAIL_W, TAIL_L = 1.0, 0.5
PAIR_L = 0.5
PAIR_GM_ID = 21.0
PAIR_WIDTHS = (4, 8, 12, 16, 24, 32, 48)
PAIR_VSB = 0.3
TAIL_KEEP = 0.85
RES_W = 0.69
MUX_NFET_L, MUX_PFET_L = 0.15, 0.35
MUX_R_TARGET = 10e3
LOGIC_LEAK_MAX = 50e-12


def header(corner):
    c = CORNERS[corner]
    base = f"{PDK_ROOT}/sky130A/libs.tech/combined"
    lines = [
        f"* {c['label']}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{c['fet']}.spice",
        f".include {base}/continuous/parameters_res_{c['res']}.spice",
        f".include {base}/continuous/parameters_cap_{c['cap']}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines += [
        f".include {base}/corners/{c['fet']}.spice",
        f".include {base}/corners/{c['fet']}/specialized_cells.spice",
        f".include {base}/rescap/{c['rescap']}.spice",
        f".include {base}/rescap/{c['rescap']}__lin.spice",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines)


def mos(name, d, g, s, b, model, w, l):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} "
            f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")


NGSPICE = "ngspice"


def simulate(workdir, name, corner, circuit, analysis, vectors):
    deck = workdir / f"{name}.sp"
    data = workdir / f"{name}.dat"
    data.unlink(missing_ok=True)
    saves = " ".join(v for v in vectors if v.startswith("@"))
    text = "\n".join([
        f"converter sizing table {name}",
        header(corner),
        circuit,
        ".control",
        "set num_threads=1",
        f"save all {saves}",
        analysis,
        "set wr_singlescale",
        f"wrdata {data.name} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])
    deck.write_text(text)
    run = subprocess.run([NGSPICE, "-b", deck.name], cwd=workdir,
                         capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, flags=re.I | re.M):
        sys.exit(f"converter sizing: ngspice failed on {deck}")
    if not data.exists():
        sys.exit(f"converter sizing: {data} was not written")
    table = np.loadtxt(data, ndmin=2)
    if table.size == 0 or table.shape[1] != len(vectors) + 1:
        sys.exit(f"converter sizing: {data} is empty or malformed")
    return table.T


def lvt_table(workdir):
    # per-micron table, source grounded and body held PAIR_VSB below it
    circuit = "\n".join([
        "vd d 0 0.6",
        "vg g 0 0.5",
        f"vb b 0 {-PAIR_VSB}",
        mos("xm", "d", "g", "0", "b", "nfet_01v8_lvt", 4, PAIR_L),
    ])
    dev = "@m.xm.msky130_fd_pr__nfet_01v8_lvt"
    vgs, idrain, gm = simulate(workdir, "lvt_gmid", "tt", circuit, "dc vg 0.2 0.9 0.002",
                               ["i(vd)", f"{dev}[gm]"])
    idrain = -idrain
    return vgs, idrain / 4, gm / idrain


def vgs_at(table, current, width):
    vgs, id_per_um, _ = table
    return float(np.interp(current / width, id_per_um, vgs))


def tail_tables(workdir):
    unit = mos("xd", "d", "d", "0", "0", "nfet_01v8", TAIL_W, TAIL_L)
    currents, vd = simulate(workdir, "tail_diode", "tt", f"id 0 d {ITAIL / 2}\n{unit}",
                            "dc id 1e-6 40e-6 1e-6", ["v(d)"])
    vgs_unit = float(np.interp(ITAIL / 2, currents, vd))
    circuit = "\n".join([
        f"vg g 0 {vgs_unit}",
        "vd d 0 0.3",
        mos("xt", "d", "g", "0", "0", "nfet_01v8", TAIL_W, TAIL_L),
    ])
    vds, idrain = simulate(workdir, "tail_output", "tt", circuit, "dc vd 0 0.8 0.002",
                           ["i(vd)"])
    return vgs_unit, vds, -idrain


def resistor_table(workdir):
    circuit = "\n".join([
        "va a 0 1",
        "vb b 0 0",
        f"xr1 a b 0 sky130_fd_pr__res_high_po w={RES_W} l=20",
        "vc c 0 1",
        f"xr2 c b 0 sky130_fd_pr__res_high_po w={RES_W} l=60",
    ])
    _, i20, i60 = simulate(workdir, "res_high_po", "tt", circuit, "dc va 1 1 1",
                           ["i(va)", "i(vc)"])
    r20, r60 = 1 / abs(float(i20[0])), 1 / abs(float(i60[0]))
    per_um = (r60 - r20) / 40
    return r20 - 20 * per_um, per_um


def mux_table(workdir):
    # both switch terminals at the same level, so gds is the on-conductance
    circuit = "\n".join([
        "vdd vdd 0 {vdd}",
        "va a 0 0.9",
        "vb b a 0",
        mos("xn", "b", "vdd", "a", "0", "nfet_01v8_lvt", 1, MUX_NFET_L),
        mos("xp", "b", "0", "a", "vdd", "pfet_01v8_lvt", 1, MUX_PFET_L),
    ])
    vin, gn, gp = simulate(workdir, "mux_gds", "ss", circuit, "dc va 0.4 1.4 0.01",
                           ["@m.xn.msky130_fd_pr__nfet_01v8_lvt[gds]",
                            "@m.xp.msky130_fd_pr__pfet_01v8_lvt[gds]"])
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


def line_capacitance(workdir, pair_w):
    # input diode, cascode and tails behind the closed enable gate; read at 10 GHz, far above
    # the loop that the cascode closes through the diode, which hides the capacitance below it
    circuit = "\n".join([
        "vdd vdd 0 {vdd}",
        f"iin 0 itail dc {ITAIL} ac 1",
        mos("xd1", "top", "itail", "0", "0", "nfet_01v8", TAIL_W, TAIL_L),
        mos("xd2", "top", "itail", "0", "0", "nfet_01v8", TAIL_W, TAIL_L),
        f"vref vref 0 {VREF}",
        mos("xca", "itail", "vref", "top", "0", "nfet_01v8_lvt", pair_w, PAIR_L),
        mos("xcb", "itail", "vref", "top", "0", "nfet_01v8_lvt", pair_w, PAIR_L),
        mos("xgn", "tail", "vdd", "itail", "0", "nfet_01v8_lvt", 0.42, MUX_NFET_L),
        mos("xgp", "tail", "0", "itail", "vdd", "pfet_01v8_lvt", 0.42, MUX_PFET_L),
        mos("xt1", "s1", "tail", "0", "0", "nfet_01v8", TAIL_W, TAIL_L),
        mos("xt2", "s2", "tail", "0", "0", "nfet_01v8", TAIL_W, TAIL_L),
        "vs1 s1 0 0.33",
        "vs2 s2 0 0.33",
    ])
    freq, _, imag = simulate(workdir, "line_cap", "tt", circuit, "ac lin 1 10e9 10e9",
                                ["real(1/v(itail))", "imag(1/v(itail))"])
    return float(imag[0] / (2 * np.pi * freq[0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args()
    global NGSPICE
    NGSPICE = args.ngspice
    workdir = Path(args.build) / "sizing" / "converter"
    workdir.mkdir(parents=True, exist_ok=True)

    # differential pair
    lvt = lvt_table(workdir)
    vgs, id_per_um, gm_id = lvt
    if len(vgs) < 10:
        sys.exit("converter sizing: lvt table is empty")
    pair_w = next((w for w in PAIR_WIDTHS
                   if np.interp(ITAIL / 2 / w, id_per_um, gm_id) >= PAIR_GM_ID), None)
    if pair_w is None:
        sys.exit("converter sizing: no pair width reaches the gm/id target")
    pair_gm_id = float(np.interp(ITAIL / 2 / pair_w, id_per_um, gm_id))
    vgs_full = vgs_at(lvt, ITAIL, pair_w)
    vgs_half = vgs_at(lvt, ITAIL / 2, pair_w)
    source_low = VREF - vgs_full
    source_balance = VREF - vgs_half

    # tail headroom sets the degeneration
    vgs_unit, vds, itail_unit = tail_tables(workdir)
    i_ref = float(np.interp(source_balance, vds, itail_unit))
    v_tail = float(np.interp(TAIL_KEEP * i_ref, itail_unit, vds))
    resistance = (source_low - v_tail) / (TAIL_KEEP * ITAIL / 2)

    # two pair devices at vref copy the pair at balance onto the input diode's drain
    cascode_w = 2 * pair_w
    diode_vds = VREF - vgs_at(lvt, ITAIL, cascode_w)

    head, per_um = resistor_table(workdir)
    res_l = round((resistance - head) / per_um, 1)

    vin, g_on = mux_table(workdir)
    worst = int(np.argmin(g_on))
    mux_w = float(np.ceil(1 / (MUX_R_TARGET * g_on[worst]) * 10) / 10)
    mux_w = max(mux_w, 0.42)

    line_c = line_capacitance(workdir, pair_w)

    leak15, leak25, leak_n = logic_leakage(workdir)
    logic_pfet_l = 0.15 if leak15 < LOGIC_LEAK_MAX else 0.25

    print("converter sizes (tt 27 C 1.8 V unless noted, ITAIL = 20 uA)")
    print(f"pair       nfet_01v8_lvt W={pair_w:g} L={PAIR_L:g}: gm/id = {pair_gm_id:.1f} at "
          f"{ITAIL / 2 * 1e6:g} uA, vgs = {vgs_half:.3f} V")
    print(f"           source at balance {source_balance:.3f} V, at VIN = {VIN_LOW} V "
          f"{source_low:.3f} V (vgs {vgs_full:.3f} V at {ITAIL * 1e6:g} uA)")
    print(f"tail       nfet_01v8 W={TAIL_W:g} L={TAIL_L:g}, input diode two of them: "
          f"vgs = {vgs_unit:.3f} V at {ITAIL / 2 * 1e6:g} uA a unit")
    print(f"           keeps {TAIL_KEEP:.0%} of its current down to vds = {v_tail:.3f} V")
    print(f"resistor   R = ({source_low:.3f} - {v_tail:.3f}) V / {TAIL_KEEP * ITAIL / 2 * 1e6:.1f} uA "
          f"= {resistance / 1e3:.1f} kOhm")
    print(f"           res_high_po W={RES_W:g} L={res_l:g}: {head:.0f} Ohm + "
          f"{per_um:.1f} Ohm/um")
    print(f"cascode    two nfet_01v8_lvt W={pair_w:g} L={PAIR_L:g} with their gates at vref: "
          f"diode vds = {diode_vds:.3f} V, the tails' vds at balance")
    print(f"itail line {line_c * 1e15:.0f} fF from the converter's own devices")
    print(f"mux        nfet_01v8_lvt W={mux_w:g} L={MUX_NFET_L:g}, pfet_01v8_lvt W={mux_w:g} "
          f"L={MUX_PFET_L:g}: worst ss {1 / g_on[worst] / 1e3:.1f} kOhm um at {vin[worst]:.2f} V, "
          f"{1 / (mux_w * g_on[worst]) / 1e3:.1f} kOhm")
    print(f"logic      pfet_01v8 L={logic_pfet_l:g}: ff 85 C off current of W=0.84 "
          f"{leak15 * 1e12:.0f} pA at L=0.15, {leak25 * 1e12:.0f} pA at L=0.25; "
          f"nfet_01v8 W=0.42 L=0.15 {leak_n * 1e12:.0f} pA")


if __name__ == "__main__":
    main()
