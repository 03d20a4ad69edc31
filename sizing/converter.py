#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from itaro.spice import SimulationError, model_header, run

NETLIST = Path(__file__).resolve().parent.parent / "ip" / "itaro_converter.spice"

CORNERS = {
    "tt": {"label": "tt_027C_1v80", "fet": "tt", "res": "nom", "cap": "nom",
           "rescap": "typical", "temp": 27, "vdd": 1.8},
    "ss": {"label": "ss_n40C_1v62", "fet": "ss", "res": "high", "cap": "high",
           "rescap": "high", "temp": -40, "vdd": 1.62},
    "ff": {"label": "ff_085C_1v98", "fet": "ff", "res": "low", "cap": "low",
           "rescap": "low", "temp": 85, "vdd": 1.98},
}

ITAIL = 20e-6
ITAIL_MAX = 40e-6
VREF = 0.9
VIN_LOW, VIN_HIGH = 0.4, 1.4
UNIT_W, UNIT_L = 1.0, 0.5
CASCODE_N_W, CASCODE_N_L = 16, 0.5

PAIR_L = 0.8
PAIR_GM_ID = 21.0
PAIR_WIDTHS = (4, 8, 16, 32, 48, 64)
LVT_W = 32

SOURCE_L = 0.5
SOURCE_GM_ID = 13.5
SOURCE_WIDTHS = (2, 4, 6, 8, 12, 16)
CASCODE_P_L = 0.5
CASCODE_P_GM_ID = 17.0
CASCODE_P_WIDTHS = (4, 8, 12, 16, 24)
BIAS_LENGTHS = (0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
SOURCE_VSD = 0.25

RES_W = 0.69
RES_LENGTHS = tuple(range(50, 81))
END_MAX = 0.045

MUX_NFET_L, MUX_PFET_L = 0.15, 0.35
MUX_R_TARGET = 10e3
LOGIC_LEAK_MAX = 50e-12
LINE_MAX = 0.4e-12


def header(corner):
    c = CORNERS[corner]
    return model_header(c["fet"], c["rescap"], c["temp"], c["vdd"], c["label"])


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


def gm_id_table(workdir, name, corner, model, polarity, length, width, source, drain):
    # current per micron and gm/id against gate drive, source and drain held where the block
    # puts them
    sign = 1 if polarity == "n" else -1
    circuit = "\n".join([
        f"vs s 0 {source}",
        f"vd d 0 {drain}",
        f"vg g 0 {source}",
        f"vb b 0 {0 if polarity == 'n' else CORNERS[corner]['vdd']}",
        mos("xm", "d", "g", "s", "b", model, width, length),
    ])
    dev = device("xm", model)
    sweep = f"dc vg {source - sign * 0.6} {source + sign * 1.4} {sign * 0.002}"
    gate, idrain, gm, vdsat = simulate(workdir, name, corner, circuit, sweep,
                                       ["i(vd)", f"{dev}[gm]", f"{dev}[vdsat]"],
                                       [f"{dev}[gm]", f"{dev}[vdsat]"])
    current = np.abs(idrain)
    keep = current > 1e-12
    drive = sign * (gate - source)
    order = np.argsort(current[keep])
    density = current[keep][order] / width
    table = (density, drive[keep][order], (gm[keep] / current[keep])[order],
             np.abs(vdsat[keep])[order])
    if len(density) < 20:
        sys.exit(f"converter sizing: {name} table is empty")
    return table


def at_density(table, density):
    dens, drive, gm_id, vdsat = table
    if not dens[0] <= density <= dens[-1]:
        sys.exit(f"converter sizing: {density:.3g} A/um lies outside the table")
    return (float(np.interp(density, dens, drive)), float(np.interp(density, dens, gm_id)),
            float(np.interp(density, dens, vdsat)))


def input_cascode(workdir, corner, current):
    circuit = "\n".join([
        f"iin 0 itail {current}",
        "vref vref 0 0.9",
        mos("xd1", "top", "itail", "0", "0", "nfet_01v8", UNIT_W, UNIT_L),
        mos("xd2", "top", "itail", "0", "0", "nfet_01v8", UNIT_W, UNIT_L),
        mos("xc1", "itail", "vref", "top", "0", "nfet_01v8_lvt", CASCODE_N_W, CASCODE_N_L),
        mos("xc2", "itail", "vref", "top", "0", "nfet_01v8_lvt", CASCODE_N_W, CASCODE_N_L),
    ])
    _, top, gate = simulate(workdir, f"input_{corner}_{current * 1e6:g}u", corner, circuit,
                            "op", ["v(top)", "v(itail)"])
    return float(top[0]), float(gate[0])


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
                           [f"{device('xn', 'nfet_01v8_lvt')}[gds]",
                            f"{device('xp', 'pfet_01v8_lvt')}[gds]"],
                           [f"{device('xn', 'nfet_01v8_lvt')}[gds]",
                            f"{device('xp', 'pfet_01v8_lvt')}[gds]"])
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


def block(netlist, bias_l=None, res_l=None):
    text = netlist
    if bias_l is not None:
        text, count = re.subn(r"^(xbias_p .* l=)\S+", rf"\g<1>{bias_l:g}", text, flags=re.M)
        if count != 1:
            sys.exit("converter sizing: no single xbias_p in the netlist")
    if res_l is not None:
        text, count = re.subn(r"^(xdegen .* l=)\S+", rf"\g<1>{res_l:g}", text, flags=re.M)
        if count != 1:
            sys.exit("converter sizing: no single xdegen in the netlist")
    return text


def bench(netlist, current, vin=VREF):
    # the block with the ring core's input diodes as its load, vctrl selected
    return "\n".join([
        netlist,
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vvin vctrl 0 {vin}",
        f"vref vref 0 {VREF}",
        f"iin vdd itail {current}",
        "xconv vdd 0 en 0 0 vctrl 0 0 vref itail ifast islow itaro_converter",
        "vfast ifast lf 0",
        "vslow islow ls 0",
        mos("xlf", "lf", "lf", "0", "0", "nfet_01v8", 2, 0.5),
        mos("xls", "ls", "ls", "0", "0", "nfet_01v8", 2, 0.5),
    ])


def source_vsd(workdir, netlist, bias_l):
    dev = device("xconv.xsource_vin_a", "pfet_01v8")
    _, vsd = simulate(workdir, f"vsd_{bias_l:g}", "ss", bench(block(netlist, bias_l=bias_l), ITAIL),
                      "op", [f"{dev}[vds]"], [f"{dev}[vds]"])
    return abs(float(vsd[0]))


def steering(workdir, netlist, bias_l, res_l, corner):
    vin, fast, slow = simulate(workdir, f"steer_{corner}_{res_l:g}", corner,
                               bench(block(netlist, bias_l=bias_l, res_l=res_l), ITAIL),
                               f"dc vvin 0 {CORNERS[corner]['vdd']} 0.01", ["i(vfast)", "i(vslow)"])
    mix = fast / (fast + slow)
    low = float(np.interp(VIN_LOW, vin, mix))
    high = float(np.interp(VIN_HIGH, vin, mix))
    slope = float(np.max(np.diff(mix) / np.diff(vin)))
    return low, high, slope


def line_capacitance(workdir, netlist, node):
    # read at 10 GHz, far above the poles of the mirrors that hold each line
    circuit = bench(netlist, ITAIL) + f"\niprobe 0 xconv.{node} dc 0 ac 1"
    if node == "itail":
        circuit = bench(netlist, ITAIL) + "\niprobe 0 itail dc 0 ac 1"
    freq, imag = simulate(workdir, f"line_{node}", "tt", circuit, "ac lin 1 10e9 10e9",
                          [f"imag(1/v({'itail' if node == 'itail' else 'xconv.' + node}))"])
    return float(imag[0] / (2 * np.pi * freq[0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    args = parser.parse_args()
    workdir = Path(args.build) / "sizing" / "converter"
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = NETLIST.read_text()

    # an lvt pair needs too much vgs for the tail below it
    lvt = gm_id_table(workdir, "lvt_ss", "ss", "nfet_01v8_lvt", "n", 0.5, LVT_W, 0.35, 1.2)
    lvt_vgs = at_density(lvt, ITAIL / 2 / LVT_W)[0]

    # native pair near weak inversion
    native = gm_id_table(workdir, "native_tt", "tt", "nfet_03v3_nvt", "n", PAIR_L, 4, VREF - 0.05, 1.5)
    pair_w = next((w for w in PAIR_WIDTHS
                   if at_density(native, ITAIL / 2 / w)[1] >= PAIR_GM_ID), None)
    if pair_w is None:
        sys.exit("converter sizing: no pair width reaches the gm/id target")
    _, pair_gm_id, _ = at_density(native, ITAIL / 2 / pair_w)
    native_top = gm_id_table(workdir, "native_ss_top", "ss", "nfet_03v3_nvt", "n", PAIR_L, 4, 1.3,
                             1.45)
    native_low = gm_id_table(workdir, "native_ss_low", "ss", "nfet_03v3_nvt", "n", PAIR_L, 4, 0.45,
                             1.45)
    vgs_top = at_density(native_top, ITAIL_MAX / pair_w)[0]
    vgs_low = at_density(native_low, 0.05 * ITAIL / pair_w)[0]

    # tails and references copy the input unit, cascoded alike
    top_tt, gate_tt = input_cascode(workdir, "tt", ITAIL)
    top_ss, _ = input_cascode(workdir, "ss", ITAIL)
    top_ss_max, _ = input_cascode(workdir, "ss", ITAIL_MAX)

    # fold sources
    source = gm_id_table(workdir, "source_ss", "ss", "pfet_01v8", "p", SOURCE_L, 8, 1.62, 1.3)
    source_w = next((w for w in SOURCE_WIDTHS
                     if at_density(source, ITAIL / 2 / w)[1] >= SOURCE_GM_ID), None)
    if source_w is None:
        sys.exit("converter sizing: no source width reaches the gm/id target")
    _, source_gm_id, source_vdsat = at_density(source, ITAIL / 2 / source_w)

    # fold cascodes near weak inversion, so that the fold barely moves as the cascode's current
    # goes from the ends of the steering to a whole itail
    cascode = gm_id_table(workdir, "cascode_ss", "ss", "pfet_01v8", "p", CASCODE_P_L, 8, 1.35, 0.8)
    cascode_w = next((w for w in CASCODE_P_WIDTHS
                      if at_density(cascode, ITAIL / 2 / w)[1] >= CASCODE_P_GM_ID), None)
    if cascode_w is None:
        sys.exit("converter sizing: no cascode width reaches the gm/id target")
    _, cascode_gm_id, _ = at_density(cascode, ITAIL / 2 / cascode_w)
    swing = (at_density(cascode, ITAIL / 2 / cascode_w)[0]
             - at_density(cascode, 0.02 * ITAIL / 2 / cascode_w)[0])

    # cascode gate bias: diode length for the target vsd across each source at ss
    vsd = {length: source_vsd(workdir, netlist, length) for length in BIAS_LENGTHS}
    bias_l = min(vsd, key=lambda length: abs(vsd[length] - SOURCE_VSD))

    # degeneration: the longest resistor whose steering stays within END_MAX of both ends
    head, per_um = resistor_table(workdir)
    ends = {}
    for length in RES_LENGTHS:
        results = [steering(workdir, netlist, bias_l, length, corner) for corner in CORNERS]
        ends[length] = (max(max(low, 1 - high) for low, high, _ in results),
                        [slope for _, _, slope in results])
        if ends[length][0] > END_MAX:
            break
    fitting = [length for length in ends if ends[length][0] <= END_MAX]
    if not fitting:
        sys.exit("converter sizing: no degeneration length keeps the ends")
    res_l = max(fitting)
    res_end, res_slopes = ends[res_l]

    vin, g_on = mux_table(workdir)
    worst = int(np.argmin(g_on))
    mux_w = float(np.ceil(1 / (MUX_R_TARGET * g_on[worst]) * 10) / 10)
    mux_w = max(mux_w, 0.42)

    lines = {node: line_capacitance(workdir, netlist, node) for node in ("itail", "tail", "pgate", "vcasc")}
    over = [node for node, cap in lines.items() if cap > LINE_MAX]

    leak15, leak25, leak_n = logic_leakage(workdir)
    logic_pfet_l = 0.15 if leak15 < LOGIC_LEAK_MAX else 0.25

    print("converter sizes (tt 27 C 1.8 V unless noted, ITAIL = 20 uA)")
    print(f"lvt pair   nfet_01v8_lvt W={LVT_W} L=0.5 needs vgs = {lvt_vgs:.3f} V at "
          f"{ITAIL / 2 * 1e6:g} uA at ss, so the pair is native")
    print(f"pair       nfet_03v3_nvt W={pair_w:g} L={PAIR_L:g}: gm/id = {pair_gm_id:.1f} at "
          f"{ITAIL / 2 * 1e6:g} uA")
    print(f"           at ss: vgs = {vgs_top:.3f} V at {ITAIL_MAX * 1e6:g} uA with its source at 1.3 V, "
          f"{vgs_low:.3f} V at {0.05 * ITAIL * 1e6:g} uA with its source at 0.45 V")
    print(f"units      nfet_01v8 W={UNIT_W:g} L={UNIT_L:g}, itail diode two of them at "
          f"{gate_tt:.3f} V, cascodes nfet_01v8_lvt W={CASCODE_N_W} L={CASCODE_N_L}")
    print(f"           unit drains at {top_tt:.3f} V (tt), {top_ss:.3f} V (ss), "
          f"{top_ss_max:.3f} V (ss, {ITAIL_MAX * 1e6:g} uA)")
    print(f"source     pfet_01v8 W={source_w:g} L={SOURCE_L:g} a unit at {ITAIL / 2 * 1e6:g} uA: "
          f"gm/id = {source_gm_id:.1f}, vdsat = {source_vdsat:.3f} V at ss")
    print(f"cascode    pfet_01v8 W={cascode_w:g} L={CASCODE_P_L:g} a unit at {ITAIL / 2 * 1e6:g} uA: "
          f"gm/id = {cascode_gm_id:.1f}, vsg moves {swing:.3f} V at ss from 2% to 100% of itail")
    print(f"bias       pfet_01v8 W=1 L={bias_l:g}: source vsd = {vsd[bias_l]:.3f} V at ss "
          f"(target {SOURCE_VSD} V; " + ", ".join(f"L={k:g} {v:.3f} V" for k, v in vsd.items()) + ")")
    print(f"resistor   res_high_po W={RES_W:g} L={res_l:g}: {(head + per_um * res_l) / 1e3:.1f} kOhm "
          f"({head:.0f} Ohm + {per_um:.1f} Ohm/um)")
    print(f"           ends within {res_end:.4f} of 0 and 1 at {VIN_LOW} and {VIN_HIGH} V, largest "
          f"dC/dVIN " + ", ".join(f"{corner} {slope:.3f}" for corner, slope in zip(CORNERS, res_slopes))
          + " /V")
    print("           worst end by length: " + ", ".join(f"{k:g} {v[0]:.4f}" for k, v in ends.items()))
    print("lines      " + ", ".join(f"{node} {cap * 1e15:.0f} fF" for node, cap in lines.items())
          + f" (limit {LINE_MAX * 1e15:.0f} fF)")
    print(f"mux        nfet_01v8_lvt W={mux_w:g} L={MUX_NFET_L:g}, pfet_01v8_lvt W={mux_w:g} "
          f"L={MUX_PFET_L:g}: worst ss {1 / g_on[worst] / 1e3:.1f} kOhm um at {vin[worst]:.2f} V, "
          f"{1 / (mux_w * g_on[worst]) / 1e3:.1f} kOhm")
    print(f"logic      pfet_01v8 L={logic_pfet_l:g}: ff 85 C off current of W=0.84 "
          f"{leak15 * 1e12:.0f} pA at L=0.15, {leak25 * 1e12:.0f} pA at L=0.25; "
          f"nfet_01v8 W=0.42 L=0.15 {leak_n * 1e12:.0f} pA")
    if over:
        sys.exit("converter sizing: line capacitance over the limit on " + ", ".join(over))


if __name__ == "__main__":
    main()
