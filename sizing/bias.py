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

# targets
IREF = 10e-6
K = 4
GMID_PAIR = 20.0
L_PAIR = 0.5
GMID_LOOP_PMOS = 10.0
L_LOOP_PMOS = 0.5
I_BUFFER = 20e-6
GMID_DAC = 11.5
L_DAC = 0.5
W_FINGER = 2.5
W_FINGER_MIN = 1.3
W_FINGER_MAX = 3.4
GMID_SPLIT = 11.0
L_SPLIT = 1.0
SPLIT_INSTANCES = 5
W_RES = 0.69
I_STARTUP_TT = 5e-6
W_CUT = 3.0
START_LEVEL_MAX = 0.2
L_SINK = 2.0
L_KICK = 0.5
IRING_CODE8 = 30e-6
ITAIL_CODE8 = 20e-6
STEP_OUTER = 0.088
STEP_CENTRE = 0.0585
RANGE_MIN = 3.0
CENTRE_STEPS = (7, 8, 9, 10)


def corner_header(corner):
    process, _, rescap, temp, vdd = CORNERS[corner]
    return model_header(process, rescap, temp, vdd, corner)


def vdd_of(corner):
    return CORNERS[corner][4]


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


def gm_over_id(model, length, polarity, width=1.0, corner="tt"):
    """Current density (A/um) and gm/ID of one device with source and body at the rail."""
    sign = 1 if polarity == "n" else -1
    body = mos("xm", "d", "g", "0", "0", model, width, length)
    body += f"vd d 0 {0.4 * sign}\nvg g 0 0\n"
    control = (f"dc vg 0 {1.3 * sign} {0.005 * sign}\n"
               "let vgs = abs(v(g))\nlet id = abs(i(vd))\nlet gmid = abs(deriv(id) / id)")
    vgs, current, gmid = simulate(f"gmid_{model}_{length}_{width}", corner, body, control,
                                  ["vgs", "id", "gmid"])
    density = current / width
    keep = (density > 1e-10) & (vgs > 0.1)
    return vgs[keep], density[keep], gmid[keep]


def density_at(model, length, polarity, target, width=1.0):
    vgs, density, gmid = gm_over_id(model, length, polarity, width)
    # the weak-inversion plateau comes first, so search from the strong end
    above = np.nonzero(gmid >= target)[0]
    if above.size == 0:
        sys.exit(f"bias.py: {model} never reaches gm/id = {target}")
    k = above[-1]
    return density[k], vgs[k]


def main():
    print("itaro_bias sizes (tt, 1.8 V, 27 C unless stated)")

    # beta multiplier pair
    density, vgs = density_at("nfet_01v8", L_PAIR, "n", GMID_PAIR)
    w_pair = round(IREF / density, 1)
    print(f"pair unit  nfet_01v8 w={w_pair} l={L_PAIR}  gm/id = {GMID_PAIR:.0f} at "
          f"{density * 1e6:.3f} uA/um, vgs = {vgs:.3f} V")

    body = mos("xm1", "g", "g", "0", "0", "nfet_01v8", w_pair, L_PAIR)
    body += f"iref 0 g {IREF}\n"
    for k in range(K):
        body += mos(f"xm2{k}", "d", "g", "s", "0", "nfet_01v8", w_pair, L_PAIR)
    body += "vd d 0 0.8\nvs s 0 0\n"
    control = "dc vs 0 0.1 0.0005\nlet vsource = v(s)\nlet i2 = -i(vd)"
    vsource, i2 = simulate("pair", "tt", body, control, ["vsource", "i2"])
    vs_at_iref = interpolate(IREF, i2, vsource)
    r_loop = vs_at_iref / IREF
    print(f"loop resistor target {r_loop / 1e3:.2f} kOhm  from vs = {vs_at_iref * 1e3:.1f} mV "
          f"for {IREF * 1e6:.0f} uA in {K} pair units")

    # res_high_po length
    lengths = [2.0, 4.0, 8.0, 16.0, 32.0]
    body = "va a 0 1\n"
    for k, length in enumerate(lengths):
        body += f"vm{k} a r{k} 0\nxr{k} r{k} 0 0 sky130_fd_pr__res_high_po w={W_RES} l={length}\n"
    control = "op\nlet r = vector(5)\n" + "".join(f"let r[{k}] = 1 / i(vm{k})\n" for k in range(len(lengths)))
    (resistance,) = simulate("res", "tt", body, control, ["r"])
    slope, offset = np.polyfit(lengths, resistance, 1)

    def res_length(target):
        return round((target - offset) / slope, 2)

    l_loop = res_length(r_loop)
    print(f"loop resistor res_high_po w={W_RES} l={l_loop}  {slope:.1f} Ohm/um + {offset:.0f} Ohm")

    # loop pmos mirror
    density, vgs = density_at("pfet_01v8", L_LOOP_PMOS, "p", GMID_LOOP_PMOS)
    w_loop_pmos = round(IREF / density, 1)
    print(f"loop mirror pfet_01v8 w={w_loop_pmos} l={L_LOOP_PMOS}  gm/id = {GMID_LOOP_PMOS:.0f} at "
          f"{density * 1e6:.3f} uA/um, vsg = {vgs:.3f} V")

    # dac pmos density, every dac device made of fingers near one width
    density_dac, vgs = density_at("pfet_01v8", L_DAC, "p", GMID_DAC, W_FINGER)
    fingers_ref = round(I_BUFFER / (density_dac * W_FINGER))
    print(f"dac reference pfet_01v8 {fingers_ref} x w={W_FINGER} l={L_DAC}  gm/id = {GMID_DAC} at "
          f"{density_dac * 1e6:.3f} uA/um in a {W_FINGER} um finger, vsg = {vgs:.3f} V")
    print(f"buffer nfet_01v8 2 x pair unit  {I_BUFFER * 1e6:.0f} uA from twice the pair current")

    # splitter: five equal instances, gate at vss while running, three for IRING and two for ITAIL
    density_split, vgs = density_at("pfet_01v8", L_SPLIT, "p", GMID_SPLIT)
    w_split = round((IRING_CODE8 + ITAIL_CODE8) / SPLIT_INSTANCES / density_split, 2)
    print(f"splitter pfet_01v8 {SPLIT_INSTANCES} x w={w_split} l={L_SPLIT}  gm/id = {GMID_SPLIT} at "
          f"{density_split * 1e6:.3f} uA/um at code 8, vsg = {vgs:.3f} V")

    # loop current at each corner, from the core alone started in its running state
    loop_current = {}
    loop_gate = {}
    for corner in CORNERS:
        body = "vdd vdd 0 {vdd}\n"
        body += mos("xm1", "n", "n", "0", "0", "nfet_01v8", w_pair, L_PAIR)
        for k in range(K):
            body += mos(f"xm2{k}", "p", "n", "s", "0", "nfet_01v8", w_pair, L_PAIR)
        body += f"xr s 0 0 sky130_fd_pr__res_high_po w={W_RES} l={l_loop}\n"
        body += mos("xp1", "p", "p", "vdd", "vdd", "pfet_01v8", w_loop_pmos, L_LOOP_PMOS)
        body += "vm nm n 0\n" + mos("xp2", "nm", "p", "vdd", "vdd", "pfet_01v8", w_loop_pmos, L_LOOP_PMOS)
        body += f".ic v(n)=0.6 v(p)={vdd_of(corner) - 1.0:.2f}\n"
        control = ("let iloop = -1\nlet vgate = -1\ntran 0.1n 300n uic\n"
                   "meas tran iloop avg i(vm) from=250n to=300n\n"
                   "meas tran vgate avg v(n) from=250n to=300n")
        current, gate = simulate("loop", corner, body, control, ["iloop", "vgate"])
        if current[0] < 1e-6 or gate[0] <= 0:
            sys.exit(f"bias.py: the loop core at {corner} sits at {current[0] * 1e6:.3f} uA")
        loop_current[corner] = current[0]
        loop_gate[corner] = gate[0]
    print("loop current " + ", ".join(f"{c} {loop_current[c] * 1e6:.2f} uA at loop_n = {loop_gate[c]:.3f} V"
                                      for c in CORNERS))

    def reference(corner):
        scale = loop_current[corner] / loop_current["tt"]
        text = "vdd vdd 0 {vdd}\n"
        for k in range(fingers_ref):
            text += mos(f"xref{k}", "pd", "pd", "vdd", "vdd", "pfet_01v8", W_FINGER, L_DAC)
        text += f"ib pd 0 {I_BUFFER * scale}\n"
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

    # start-up leg: pull-up against the cut device, and what the kick devices carry
    start_lengths = [1.0, 2.0, 4.0, 8.0, 16.0]
    currents = {}
    for corner in CORNERS:
        body = "vdd vdd 0 {vdd}\n"
        for k, length in enumerate(start_lengths):
            body += f"vm{k} d{k} 0 0\n" + mos(f"xp{k}", f"d{k}", "0", "vdd", "vdd", "pfet_01v8",
                                              0.42, length)
        control = ("op\nlet ip = vector(%d)\n" % len(start_lengths)
                   + "".join(f"let ip[{k}] = i(vm{k})\n" for k in range(len(start_lengths))))
        (currents[corner],) = simulate("pullup", corner, body, control, ["ip"])
    l_start = round(float(np.exp(interpolate(np.log(I_STARTUP_TT), np.log(currents["tt"]),
                                             np.log(start_lengths)))), 1)

    def pull_up(corner):
        return float(np.exp(interpolate(np.log(l_start), np.log(start_lengths), np.log(currents[corner]))))

    spread = ", ".join(f"{c} {pull_up(c) * 1e6:.2f} uA" for c in CORNERS)
    print(f"start-up pull-up pfet_01v8 w=0.42 l={l_start}  {spread}")

    for corner in CORNERS:
        body = "vdd vdd 0 {vdd}\nvcut cd 0 0\n"
        body += f"vgate g 0 {loop_gate[corner]}\n"
        body += mos("xcut", "cd", "g", "0", "0", "nfet_01v8_lvt", W_CUT, 0.5)
        control = "dc vcut 0 0.6 0.002\nlet vds = v(cd)\nlet icut = -i(vcut)"
        vds, cut = simulate("cut", corner, body, control, ["vds", "icut"])
        if cut.max() < pull_up(corner):
            sys.exit(f"bias.py: the cut device at {corner} never outruns the pull-up")
        level = interpolate(pull_up(corner), cut, vds)
        body = "vdd vdd 0 {vdd}\n"
        body += "vsink sd 0 0.4\n" + mos("xsink", "sd", "vdd", "0", "0", "nfet_01v8", 0.42, L_SINK)
        body += "vkick kd 0 0.8\n" + mos("xkick", "kd", "vdd", "ks", "0", "nfet_01v8", 0.42, L_KICK)
        body += f"vks ks 0 {loop_gate[corner] * 0.5}\n"
        control = "op\nlet isink = -i(vsink)\nlet ikick = -i(vkick)"
        sink, kick = simulate("kick", corner, body, control, ["isink", "ikick"])
        print(f"start-up at {corner}: cut nfet_01v8_lvt w={W_CUT} l=0.5 holds the start node at "
              f"{level * 1e3:.0f} mV against the pull-up; sink l={L_SINK} {sink[0] * 1e6:.1f} uA, "
              f"kick l={L_KICK} {kick[0] * 1e6:.1f} uA while the start node is high")
        if level > START_LEVEL_MAX:
            sys.exit(f"bias.py: the cut device at {corner} leaves the start node above {START_LEVEL_MAX} V")


if __name__ == "__main__":
    main()
