#!/usr/bin/env python3

import pathlib
import sys

import numpy as np

from itaro.spice import SimulationError, model_header, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"

CORNERS = {
    "tt": ("tt", "nom", "typical", 27, 1.8),
    "ss": ("ss", "high", "high", -40, 1.62),
    "ff": ("ff", "low", "low", 85, 1.98),
}
# crossings of the transistor and passive corners, where the blend must still leave a current
CROSSINGS = {
    "ss_rlow": ("ss", "low", "low", -40, 1.62),
    "ff_rhigh": ("ff", "high", "high", 85, 1.98),
    "ff_rhigh_cold": ("ff", "high", "high", -40, 1.98),
}
BLEND_FLOOR = 0.2

# reference core
I_SENSE = 8e-6
SENSE_DENSITY = 0.6e-6
L_SENSE = 1.0
SINK_RATIO = 0.4
L_SINK = 2.0
L_FOLLOW = 0.35
FOLLOW_STEP = 5.0
DRIVE_MIN = 0.15
W_HEADER = 4.0
W_FOLLOW_SWITCH = 4.0
W_COPY_SWITCH = 1.0
W_RES = 0.69
UNIT_W = 1.0
UNIT_L = 1.5
UNIT_CURRENT = 1.3e-6
# The dac is sized on the current of 16 units of the threshold reference alone, and its units on
# that reference's spread over corners; the blend delivers close to that current at tt.
BUFFER_UNITS = 16
BLEND_UNITS = 11

# ptat reference and supply sense, and the weights of the blend at the buffer node
# The weights and the two currents were chosen against the ring's need for 800 MHz over the
# corners (benches/band_law.py, make band-law), and the units sized for a mismatch sigma of
# about 8% of IRING.
PTAT_W = 2.8
PTAT_L = 1.4
PTAT_UNITS = 8
PTAT_PMOS_W = 5.6
PTAT_PMOS_L = 1.4
I_PTAT = 7.98e-6
PTAT_COPY = 3.032
SUPPLY_W = 0.84
SUPPLY_L = 2.0
I_SUPPLY = 14.68e-6
SUPPLY_COPY = 1.155
# floor of the slow mixer half, a copy of the supply sense at a seventh of its W/L
FLOOR_W = 0.42
FLOOR_L = 7.0

# cascode of the buffer
I_COPY = 2e-6
L_COPY = 0.5
W_CASCODE_DIODE = 0.84
L_CASCODE_DIODE = 4.0
GMID_CASCODE = 15.0
L_CASCODE = 0.35
BUFFER_VDS_MIN = 0.15

# start-up leg
I_PULL_TT = 3.5e-6
L_DROP = 2.0
L_LIFT = 1.0
W_CUT = 2.0
L_CUT = 0.5
CUT_MARGIN = 3.0

# band dac
GMID_DAC = 11.5
L_DAC = 0.5
W_FINGER = 2.5
W_FINGER_MIN = 1.15
W_FINGER_MAX = 3.8
GMID_SPLIT = 11.0
L_SPLIT = 1.0
SPLIT_INSTANCES = 5
IRING_CODE8 = 30e-6
ITAIL_CODE8 = 20e-6
STEP_OUTER = 0.088
STEP_CENTRE = 0.046
RANGE_MIN = 3.0
CENTRE_STEPS = (11, 12, 13, 14)


def corner_header(corner):
    process, _, rescap, temp, vdd = {**CORNERS, **CROSSINGS}[corner]
    return model_header(process, rescap, temp, vdd, corner)


def vdd_of(corner):
    return {**CORNERS, **CROSSINGS}[corner][4]


def mos(name, d, g, s, b, model, w, l):
    area = 0.29 * w
    perim = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:.4g} l={l:.4g} "
            f"ad={area:.4g} as={area:.4g} pd={perim:.4g} ps={perim:.4g}\n")


def simulate(name, corner, body, control, outputs):
    """Run one deck and return the vectors that it echoes; fail on an error or an empty vector."""
    OUT.mkdir(parents=True, exist_ok=True)
    echoes = "".join(f"echo vector {out} $&{out}\n" for out in outputs)
    deck = (f"{name} sizing table, {corner}\n" + corner_header(corner) + body
            + ".control\nset num_threads=1\n" + control + "\n" + echoes + ".endc\n.end\n")
    try:
        log = run(deck, f"{name}_{corner}", OUT)
    except SimulationError as error:
        sys.exit(f"bias.py: {error}")
    vectors = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == "vector" and words[1] in outputs:
            vectors[words[1]] = np.array([float(word) for word in words[2:]])
    result = []
    for out in outputs:
        data = vectors.get(out)
        if data is None or data.size == 0 or not np.all(np.isfinite(data)):
            sys.exit(f"bias.py: {name}_{corner} left {out} empty or not finite")
        result.append(data)
    (OUT / f"{name}_{corner}.txt").write_text(
        "".join(f"{out} " + " ".join(f"{v:.6e}" for v in data) + "\n" for out, data in zip(outputs, result)))
    return result


def interpolate(x, xs, ys):
    order = np.argsort(xs)
    return float(np.interp(x, np.asarray(xs)[order], np.asarray(ys)[order]))


def gm_over_id(model, length, polarity, width=1.0, corner="tt", vds=0.4):
    """Current per um of width, gate-source voltage and gm/ID of one device with its body at its
    source."""
    sign = 1 if polarity == "n" else -1
    body = mos("xm", "d", "g", "0", "0", model, width, length)
    body += f"vd d 0 {vds * sign}\nvg g 0 0\n"
    control = (f"dc vg 0 {1.3 * sign} {0.002 * sign}\n"
               "let vgs = abs(v(g))\nlet id = abs(i(vd))\nlet gmid = abs(deriv(id) / id)")
    vgs, current, gmid = simulate(f"gmid_{model}_{length}_{width}_{vds}", corner, body, control,
                                  ["vgs", "id", "gmid"])
    density = current / width
    keep = (density > 1e-11) & (vgs > 0.05)
    return vgs[keep], density[keep], gmid[keep]


def density_at(model, length, polarity, target, width=1.0, corner="tt"):
    vgs, density, gmid = gm_over_id(model, length, polarity, width, corner)
    # the weak-inversion plateau comes first, so search from the strong end
    above = np.nonzero(gmid >= target)[0]
    if above.size == 0:
        sys.exit(f"bias.py: {model} never reaches gm/id = {target}")
    k = above[-1]
    return density[k], vgs[k]


def vgs_at(model, length, polarity, density, corner="tt"):
    vgs, table, _ = gm_over_id(model, length, polarity, 1.0, corner)
    return float(np.interp(np.log(density), np.log(table), vgs))


def density_at_vgs(model, length, polarity, level, corner="tt", vds=0.4):
    vgs, table, _ = gm_over_id(model, length, polarity, 1.0, corner, vds)
    return float(np.exp(np.interp(level, vgs, np.log(table))))


def resistor_fits():
    """res_high_po resistance per um and end resistance at each corner."""
    lengths = [20.0, 40.0, 80.0, 160.0, 320.0]
    fits = {}
    for corner in CORNERS:
        body = "va a 0 1\n"
        for k, length in enumerate(lengths):
            body += f"vm{k} a r{k} 0\nxr{k} r{k} 0 0 sky130_fd_pr__res_high_po w={W_RES} l={length}\n"
        control = "op\nlet r = vector(5)\n" + "".join(f"let r[{k}] = 1 / i(vm{k})\n" for k in range(len(lengths)))
        (resistance,) = simulate("res", corner, body, control, ["r"])
        fits[corner] = np.polyfit(lengths, resistance, 1)
    return fits


def main():
    print("itaro_bias sizes (tt, 1.8 V, 27 C unless stated)")

    # sense device, whose vsg across the resistor sets the reference
    fits = resistor_fits()
    r_nominal = {c: np.polyval(fits[c], 160.0) for c in CORNERS}
    vsg = {c: vgs_at("pfet_01v8_lvt", L_SENSE, "p", SENSE_DENSITY, c) for c in CORNERS}
    vsg_sense = vsg["tt"]
    i_sink = SINK_RATIO * I_SENSE
    w_sense = round(i_sink / SENSE_DENSITY * L_SENSE, 1)
    share = {c: vsg[c] / r_nominal[c] / (vsg_sense / r_nominal["tt"]) for c in ("ss", "ff")}
    print(f"sense pfet_01v8_lvt w={w_sense} l={L_SENSE}  {SENSE_DENSITY * 1e6:.3f} uA/um, vsg = "
          f"{vsg_sense:.3f} V (ss {vsg['ss']:.3f}, ff {vsg['ff']:.3f}); vsg/r at ss {share['ss']:.2f}, "
          f"at ff {share['ff']:.2f} of tt")

    slope, offset = fits["tt"]
    l_res = round((vsg_sense / I_SENSE - offset) / slope, 1)
    print(f"sense resistor res_high_po w={W_RES}, {slope:.1f} Ohm/um + {offset:.0f} Ohm, first "
          f"l={l_res} for {vsg_sense / I_SENSE / 1e3:.1f} kOhm")

    # nmos reference unit, its diode and the sink of the sense device
    v_unit = vgs_at("nfet_01v8_lvt", UNIT_L, "n", UNIT_CURRENT / UNIT_W)
    vgs, table, gmid = gm_over_id("nfet_01v8_lvt", UNIT_L, "n")
    gmid_unit = float(np.interp(v_unit, vgs, gmid))
    diode_units = round(I_SENSE / UNIT_CURRENT)
    print(f"reference unit nfet_01v8_lvt w={UNIT_W} l={UNIT_L}  {UNIT_CURRENT * 1e6:.2f} uA, "
          f"vgs = {v_unit:.3f} V, gm/id = {gmid_unit:.1f}; diode {diode_units} units, "
          f"buffer {BLEND_UNITS} units ({BLEND_UNITS * UNIT_CURRENT * 1e6:.1f} uA)")
    w_sink = round(i_sink / 2 / density_at_vgs("nfet_01v8_lvt", L_SINK, "n", v_unit), 1)
    print(f"sink nfet_01v8_lvt 2 x w={w_sink} l={L_SINK}  {i_sink * 1e6:.2f} uA at the unit's vgs")

    # ptat reference, a beta multiplier of four units against one, and the supply sense
    lengths = [15.0, 25.0, 35.0, 45.0]

    def ptat(corner, length):
        body = "vdd vdd 0 {vdd}\nvtop vdd top 0\n"
        body += mos("xd", "p", "p", "top", "vdd", "pfet_01v8_lvt", PTAT_PMOS_W, PTAT_PMOS_L)
        body += mos("xm", "n", "p", "top", "vdd", "pfet_01v8_lvt", PTAT_PMOS_W, PTAT_PMOS_L)
        body += mos("xa", "n", "n", "0", "0", "nfet_01v8", PTAT_W, PTAT_L)
        body += mos("xb", "p", "n", "s", "0", "nfet_01v8", PTAT_W * PTAT_UNITS, PTAT_L)
        body += f"xr s 0 0 sky130_fd_pr__res_high_po w={W_RES} l={length}\n"
        body += ".nodeset v(n)=0.6 v(p)={vdd - 0.8}\n"
        (current,) = simulate(f"ptat_{length}", corner, body, "op\nlet iptat = i(vtop) / 2", ["iptat"])
        return float(current[0])

    table = [ptat("tt", length) for length in lengths]
    l_ptat = round(float(np.exp(interpolate(np.log(I_PTAT), np.log(table), np.log(lengths)))), 1)
    i_ptat = {c: ptat(c, l_ptat) for c in CORNERS}
    print(f"ptat reference: nfet_01v8 w={PTAT_W} l={PTAT_L} against {PTAT_UNITS} units, pfet_01v8_lvt "
          f"mirror w={PTAT_PMOS_W} l={PTAT_PMOS_L}, res_high_po l={l_ptat}; "
          + ", ".join(f"{c} {i_ptat[c] * 1e6:.2f} uA" for c in CORNERS))

    def supply(corner, length):
        body = "vdd vdd 0 {vdd}\nvs vdd top 0\n"
        body += mos("xd", "p", "p", "top", "vdd", "pfet_01v8_lvt", SUPPLY_W, SUPPLY_L)
        body += f"xr p 0 0 sky130_fd_pr__res_high_po w={W_RES} l={length}\n"
        (current,) = simulate(f"supply_{length}", corner, body, "op\nlet isupply = i(vs)", ["isupply"])
        return float(current[0])

    supply_lengths = [25.0, 35.0, 45.0, 55.0]
    table = [supply("tt", length) for length in supply_lengths]
    l_supply = round(float(np.exp(interpolate(np.log(I_SUPPLY), np.log(table), np.log(supply_lengths)))), 1)
    i_supply = {c: supply(c, l_supply) for c in CORNERS}
    print(f"supply sense: pfet_01v8_lvt diode w={SUPPLY_W} l={SUPPLY_L}, res_high_po l={l_supply}; "
          + ", ".join(f"{c} {i_supply[c] * 1e6:.2f} uA" for c in CORNERS))
    w_ptat_copy = round(PTAT_COPY * PTAT_W, 2)
    w_supply_copy = round(SUPPLY_COPY * SUPPLY_W, 2)
    print(f"blend at the buffer node: {BLEND_UNITS} units of the threshold reference, ptat copy nfet_01v8 "
          f"w={w_ptat_copy} l={PTAT_L}, supply copy pfet_01v8_lvt w={w_supply_copy} l={SUPPLY_L}")
    floor_ratio = (FLOOR_W / FLOOR_L) / (SUPPLY_W / SUPPLY_L)
    print(f"slow half floor pfet_01v8_lvt w={FLOOR_W} l={FLOOR_L}, {floor_ratio:.3f} of the supply sense: "
          + ", ".join(f"{c} {floor_ratio * i_supply[c] * 1e6:.2f} uA" for c in CORNERS))

    # buffer cascode and its gate
    w_copy = round(I_COPY / density_at_vgs("pfet_01v8_lvt", L_COPY, "p", vsg_sense), 2)
    d_cascode, v_cascode = density_at("nfet_01v8_lvt", L_CASCODE, "n", GMID_CASCODE)
    w_cascode = round(BUFFER_UNITS * UNIT_CURRENT / d_cascode, 1)
    print(f"cascode gate: copy pfet_01v8_lvt w={w_copy} l={L_COPY} ({I_COPY * 1e6:.0f} uA) into "
          f"nfet_01v8 w={W_CASCODE_DIODE} l={L_CASCODE_DIODE}; cascode nfet_01v8_lvt w={w_cascode} "
          f"l={L_CASCODE} at gm/id = {GMID_CASCODE:.0f}")

    # dac reference, buffer and splitter
    i_buffer = BUFFER_UNITS * UNIT_CURRENT
    density_dac, vgs = density_at("pfet_01v8", L_DAC, "p", GMID_DAC, W_FINGER)
    fingers_ref = round(i_buffer / (density_dac * W_FINGER))
    print(f"dac reference pfet_01v8 {fingers_ref} x w={W_FINGER} l={L_DAC}  gm/id = {GMID_DAC} at "
          f"{density_dac * 1e6:.3f} uA/um in a {W_FINGER} um finger, vsg = {vgs:.3f} V")
    density_split, vgs = density_at("pfet_01v8", L_SPLIT, "p", GMID_SPLIT)
    w_split = round((IRING_CODE8 + ITAIL_CODE8) / SPLIT_INSTANCES / density_split, 2)
    w_replica = round(i_buffer / density_split, 1)
    print(f"splitter pfet_01v8 {SPLIT_INSTANCES} x w={w_split} l={L_SPLIT}  gm/id = {GMID_SPLIT} at "
          f"{density_split * 1e6:.3f} uA/um at code 8, vsg = {vgs:.3f} V; replica w={w_replica} at the "
          f"same density")

    # start-up pull-up length
    start_lengths = [1.0, 2.0, 4.0, 8.0]
    pull = {}
    for corner in CORNERS:
        body = "vdd vdd 0 {vdd}\n"
        for k, length in enumerate(start_lengths):
            body += f"vm{k} d{k} 0 0\n" + mos(f"xp{k}", f"d{k}", "0", "vdd", "vdd", "pfet_01v8", 0.42, length)
        control = ("op\nlet ip = vector(%d)\n" % len(start_lengths)
                   + "".join(f"let ip[{k}] = i(vm{k})\n" for k in range(len(start_lengths))))
        (pull[corner],) = simulate("pullup", corner, body, control, ["ip"])
    l_pull = round(float(np.exp(interpolate(np.log(I_PULL_TT), np.log(pull["tt"]), np.log(start_lengths)))), 1)

    def pull_up(corner):
        return float(np.exp(interpolate(np.log(l_pull), np.log(start_lengths), np.log(pull[corner]))))

    print(f"start-up pull-up pfet_01v8 w=0.42 l={l_pull}  "
          + ", ".join(f"{c} {pull_up(c) * 1e6:.2f} uA" for c in CORNERS))
    print(f"start-up drop nfet_01v8 w=0.42 l={L_DROP}, lift nfet_01v8_lvt w=0.42 l={L_LIFT}, cut "
          f"nfet_01v8_lvt w={W_CUT} l={L_CUT}")
    print(f"header pfet_01v8 w={W_HEADER} l=0.35, follower switch nfet_01v8 w={W_FOLLOW_SWITCH} l=0.15, "
          f"copy switch pfet_01v8 w={W_COPY_SWITCH} l=0.35")

    # the core at each corner, started in its running state
    def core(corner, l_res, w_follow):
        text = "vdd vdd 0 {vdd}\nven en 0 {vdd}\nven_n en_n 0 0\n"
        text += mos("xheader", "top", "en_n", "vdd", "vdd", "pfet_01v8", W_HEADER, 0.35)
        text += f"xres top sense 0 sky130_fd_pr__res_high_po w={W_RES} l={l_res}\n"
        text += mos("xsense", "drive", "sense", "top", "vdd", "pfet_01v8_lvt", w_sense, L_SENSE)
        text += mos("xfollow", "follow", "drive", "sense", "sense", "pfet_01v8_lvt", w_follow, L_FOLLOW)
        text += mos("xswitch", "ref", "en", "follow", "0", "nfet_01v8", W_FOLLOW_SWITCH, 0.15)
        text += "vcore ref ref_n 0\n"
        for k in range(diode_units):
            text += mos(f"xdiode{k}", "ref_n", "ref_n", "0", "0", "nfet_01v8_lvt", UNIT_W, UNIT_L)
        for k in range(2):
            text += mos(f"xsink{k}", "drive", "ref_n", "0", "0", "nfet_01v8_lvt", w_sink, L_SINK)
        text += mos("xcopy_switch", "copy", "en_n", "top", "vdd", "pfet_01v8", W_COPY_SWITCH, 0.35)
        text += mos("xcopy", "cascode", "sense", "copy", "vdd", "pfet_01v8_lvt", w_copy, L_COPY)
        text += mos("xcascode_diode", "cascode", "cascode", "0", "0", "nfet_01v8", W_CASCODE_DIODE,
                    L_CASCODE_DIODE)
        for k in range(BUFFER_UNITS):
            text += mos(f"xbuffer{k}", "buffer", "ref_n", "0", "0", "nfet_01v8_lvt", UNIT_W, UNIT_L)
        text += mos("xcascode", "dac", "cascode", "buffer", "0", "nfet_01v8_lvt", w_cascode, L_CASCODE)
        text += "vbuffer dac_p dac 0\n"
        for k in range(fingers_ref):
            text += mos(f"xref{k}", "dac_d", "dac_p", "vdd", "vdd", "pfet_01v8", W_FINGER, L_DAC)
        text += mos("xreplica", "dac_p", "0", "dac_d", "vdd", "pfet_01v8", w_replica, L_SPLIT)
        text += mos("xcut", "start", "cascode", "0", "0", "nfet_01v8_lvt", W_CUT, L_CUT)
        text += "vstart start 0 0.3\n"
        text += f".nodeset v(drive)={vdd_of(corner) / 2:.2f} v(ref_n)=0.5 v(sense)={vdd_of(corner) - 0.6:.2f}\n"
        return text

    def run_core(corner, l_res, w_follow):
        control = ("op\nlet icore = i(vcore)\nlet ibuffer = i(vbuffer)\nlet icut = -i(vstart)\n"
                   "let vdrive = v(drive)\nlet vfollow = v(sense) - v(follow)\n"
                   "let vbuffer = v(buffer)\nlet vcascode = v(dac) - v(buffer)\nlet vsense = v(top) - v(sense)")
        names = ["icore", "ibuffer", "icut", "vdrive", "vfollow", "vbuffer", "vcascode", "vsense"]
        values = simulate("core", corner, core(corner, l_res, w_follow), control, names)
        return {name: float(value[0]) for name, value in zip(names, values)}

    # The resistor is trimmed to the core's own vsg at tt, which sits above the table's because
    # the sinks see more drain voltage than the table does.
    w_follow = FOLLOW_STEP
    for _ in range(3):
        while run_core("ss", l_res, w_follow)["vdrive"] < DRIVE_MIN:
            w_follow += FOLLOW_STEP
            if w_follow > 20 * FOLLOW_STEP:
                sys.exit("bias.py: no follower width holds the drive node above vss at ss")
        for _ in range(3):
            l_res = round((run_core("tt", l_res, w_follow)["vsense"] / I_SENSE - offset) / slope, 1)
    print(f"sense resistor res_high_po w={W_RES} l={l_res}  trimmed to {I_SENSE * 1e6:.0f} uA at tt in the core")
    print(f"follower pfet_01v8_lvt w={w_follow} l={L_FOLLOW}, body at its source, widened in {FOLLOW_STEP} um "
          f"steps until the drive node sits {DRIVE_MIN} V above vss at ss")
    state = {corner: run_core(corner, l_res, w_follow) for corner in CORNERS}
    for corner in CORNERS:
        s = state[corner]
        print(f"core at {corner}: resistor {s['icore'] * 1e6:.2f} uA (vsg {s['vsense']:.3f} V), buffer "
              f"{s['ibuffer'] * 1e6:.2f} uA; drive {s['vdrive']:.3f} V, follower vsd {s['vfollow']:.3f} V, "
              f"buffer vds {s['vbuffer']:.3f} V, cascode vds {s['vcascode']:.3f} V; cut "
              f"{s['icut'] * 1e6:.1f} uA against a {pull_up(corner) * 1e6:.2f} uA pull-up")
        if s["vdrive"] < 0.8 * DRIVE_MIN or min(s["vbuffer"], s["vcascode"]) < 0.6 * BUFFER_VDS_MIN:
            sys.exit(f"bias.py: the core at {corner} runs out of headroom")
        if s["icut"] < CUT_MARGIN * pull_up(corner):
            sys.exit(f"bias.py: the cut at {corner} does not outrun the pull-up {CUT_MARGIN} times")
    for corner in ("ss", "ff"):
        print(f"buffer current at {corner}: {state[corner]['ibuffer'] / state['tt']['ibuffer']:.3f} of tt")
    # The supply copy is a difference term: where it nears the sum of the other two, the resistor
    # corner, which it follows less than they do, would take the rest, so each corner and crossing
    # keeps a fifth of the sum.
    for corner in CROSSINGS:
        i_ptat[corner] = ptat(corner, l_ptat)
        i_supply[corner] = supply(corner, l_supply)
        state[corner] = run_core(corner, l_res, w_follow)
    for corner in list(CORNERS) + list(CROSSINGS):
        core = state[corner]["ibuffer"] * BLEND_UNITS / BUFFER_UNITS
        ptat_part = PTAT_COPY * i_ptat[corner]
        supply_part = SUPPLY_COPY * i_supply[corner]
        net = core + ptat_part - supply_part
        print(f"blend at {corner}: threshold {core * 1e6:.2f} + ptat {ptat_part * 1e6:.2f} - supply "
              f"{supply_part * 1e6:.2f} = {net * 1e6:.2f} uA, {net / (BUFFER_UNITS * UNIT_CURRENT):.3f} "
              f"times the dac's design current, {net / (core + ptat_part):.2f} of the sum")
        if net < BLEND_FLOOR * (core + ptat_part):
            sys.exit(f"bias.py: the supply copy takes too much of the blend at {corner}")

    def reference(corner):
        text = "vdd vdd 0 {vdd}\n"
        for k in range(fingers_ref):
            text += mos(f"xref{k}", "rd", "pd", "vdd", "vdd", "pfet_01v8", W_FINGER, L_DAC)
        text += mos("xreplica", "pd", "0", "rd", "vdd", "pfet_01v8", w_replica, L_SPLIT)
        text += f"ib pd 0 {state[corner]['ibuffer']}\n"
        scale = state[corner]["ibuffer"] / state["tt"]["ibuffer"]
        text += f"isum vdd s {(IRING_CODE8 + ITAIL_CODE8) * scale}\nvout out 0 0.7\n"
        for k in range(SPLIT_INSTANCES):
            text += mos(f"xs{k}", "out", "0", "s", "vdd", "pfet_01v8", w_split, L_SPLIT)
        return text

    # finger current against width at each corner's own reference current and drain bias
    widths = np.round(np.geomspace(0.42, 32.0, 64), 3)
    table = {}
    for corner in CORNERS:
        body = reference(corner)
        body += "ex xd 0 s 0 1\n"
        for k, width in enumerate(widths):
            body += f"vm{k} xd d{k} 0\n"
            body += mos(f"xu{k}", f"d{k}", "pd", "vdd", "vdd", "pfet_01v8", width, L_DAC)
        control = ("op\nlet iw = vector(%d)\n" % len(widths)
                   + "".join(f"let iw[{k}] = -i(vm{k})\n" for k in range(len(widths))))
        control += "let vsd = v(vdd) - v(s)\n"
        table[corner], vsd = simulate("width", corner, body, control, ["iw", "vsd"])
        if np.any(table[corner] <= 0):
            sys.exit("bias.py: unit current table has a sign error")
        print(f"unit vsd at code 8, {corner}: {vsd[0]:.3f} V")

    def finger_current(width, corner):
        return interpolate(width, widths, table[corner])

    def fingers(current):
        options = []
        for count in range(1, 64):
            width = interpolate(current / count, table["tt"], widths)
            if W_FINGER_MIN <= width <= W_FINGER_MAX:
                options.append((abs(np.log(width / W_FINGER)), count))
        if not options:
            sys.exit(f"bias.py: no finger count puts {current * 1e6:.2f} uA within "
                     f"{W_FINGER_MIN} to {W_FINGER_MAX} um")
        count = min(options)[1]
        return count, interpolate(current / count, table["tt"], widths)

    # Each unit is widened until its step reaches the aim at its worst corner, because the
    # narrow-width shift of a finger differs between corners and no single target suits all three.
    def choose(base_current):
        count, width = fingers(base_current)
        layout = [(count, round(width, 2))]
        totals = {c: count * finger_current(layout[0][1], c) for c in CORNERS}
        history = {c: [totals[c]] for c in CORNERS}
        for code in range(1, 16):
            aim = STEP_CENTRE if code in CENTRE_STEPS else STEP_OUTER
            count, _ = fingers(totals["tt"] * aim)

            def worst(width):
                return max(count * finger_current(width, c) / totals[c] for c in CORNERS)

            low, high = W_FINGER_MIN * 0.5, W_FINGER_MAX * 1.5
            for _ in range(40):
                middle = 0.5 * (low + high)
                low, high = (middle, high) if worst(middle) < aim else (low, middle)
            width = np.floor(low * 100) / 100
            layout.append((count, width))
            for c in CORNERS:
                totals[c] += count * finger_current(width, c)
                history[c].append(totals[c])
        return layout, history

    # the base finger count follows from code 8, which the steps above it do not change
    base = (IRING_CODE8 + ITAIL_CODE8) / 1.85
    for _ in range(6):
        layout, history = choose(base)
        base *= (IRING_CODE8 + ITAIL_CODE8) / history["tt"][8]
    if not all(W_FINGER_MIN <= width <= W_FINGER_MAX for _, width in layout):
        sys.exit(f"bias.py: a band finger falls outside {W_FINGER_MIN} to {W_FINGER_MAX} um")

    print(f"band units, each step aimed at {STEP_OUTER * 100:.2f} % ({STEP_CENTRE * 100:.2f} % for codes "
          f"{CENTRE_STEPS[0] - 1} to {CENTRE_STEPS[-1]}) at its worst corner (unit j is on for code >= j)")
    print(" j  fingers  w       uA at tt   step tt   step ss   step ff")
    for j, (count, width) in enumerate(layout):
        current = count * finger_current(width, "tt")
        steps = "".join(f"   {(history[c][j] / history[c][j - 1] - 1) * 100:6.2f}" for c in CORNERS) if j else ""
        print(f"{j:2d}   {count:2d}   {width:6.2f}   {current * 1e6:7.3f}  {steps}")
    for corner in CORNERS:
        ring_range = history[corner][15] / history[corner][0]
        print(f"range at {corner}: {ring_range:.3f}, code 8 carries {history[corner][8] * 1e6:.2f} uA "
              f"of ring and tail together")
        if ring_range < RANGE_MIN:
            sys.exit(f"bias.py: the range at {corner} falls below {RANGE_MIN}")


if __name__ == "__main__":
    main()
