#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

# finger counts, every other device is one finger; f1 and s3 starve through 5.5 um fingers, the
# mixer's nmos finger, s1 and s2 through 4 um, the nand through 3.3 um and the nor through
# 5.75 um, since 11, 13.2, 16 and 23 um share no finger that gives each an even count in four slots
FINGERS = {
    "xnd": 4, "xnt": 2, "xpd": 2, "xnfd": 2, "xnft": 2, "xpfd": 2, "xnsd": 2, "xnst": 2, "xpsd": 2,
    "xf1ps": 2, "xf1ns": 2, "xs3ps": 2, "xs3ns": 2, "xs1ps": 4, "xs1ns": 4, "xs2ps": 4, "xs2ns": 4,
    "xdps": 4, "xdns": 4, "xnorps": 4, "xnorns": 4,
    # pmos switches round a shared drain, which halves the drain on the ring node; the 1 um nmos
    # switches stay whole, because two fingers of 0.5 um drive 8% less
    "xf1pw": 2, "xs1pw": 2, "xs2pw": 2, "xs3pw": 2, "xnorpa": 2, "xnorpb": 2, "xdloadp": 2,
    "xmfpw": 2, "xmspw": 2,
    "xmfps": 8, "xmsps": 8, "xmfns": 8, "xmsns": 8,
}

# starving slots of every stage tile, besides its two end dummies
SLOTS = 4

# the row, left to right, after the bias and power-down devices; s1 and s2 move the extracted
# frequency most for each femtofarad, so they get the shortest runs and n the longest
STAGES = ["mixer", "f1", "nor", "d", "s3", "s2", "s1"]
TILES = set(STAGES) - {"mixer"}

# mixer starving pairs on the fast switch's side of z, f for the fast half and s for the slow
# half; the other side is their mirror image with the halves swapped
MIXER_SIDE = "fssf"

# the nmos bias row starts this much to the right, so that no pmos stub meets an nmos stub of
# another net whose track order would make them cross
BIAS_SHIFT = 0.2

BIAS_ORDER = {
    "p": ["xe1p", "xe2p", "xs1p", "xs2p", "xs3p", "xc1p", "xc2p", "xc3p",
          "xndcl", "xpdcl", "xpd", "xnfdcl", "xpfdcl", "xpfd", "xnsdcl", "xpsdcl", "xpsd"],
    "n": ["xe1n", "xe2n", "xs1n", "xs2n", "xs3n", "xc1n", "xc2n", "xc3n",
          "xnd", "xndsw", "xnt", "xntsw", "xnfd", "xnfdsw", "xnft", "xnftsw",
          "xnsd", "xnsdsw", "xnst", "xnstsw"],
}

# met2 tracks between the switches and the starving devices of each row, from the channel
# outward; a net that is also in the channel reaches it through one of its stubs
ROW_TRACKS = {
    "p": [["en"], ["nor_m", "mf_p"], ["clps", "s2_p", "s1_p", "nor_p", "f1_p", "ms_p", "s3_p", "d_p"],
          ["vps"], ["vpf"], ["vp"]],
    "n": [["vss"], ["clamp"], ["sws", "s2_n", "s1_n", "nor_n", "f1_n", "ms_n", "s3_n", "d_m"],
          ["vt", "vtf", "vts", "mf_n", "d_n"], ["iring", "ifast", "islow"], ["vns"], ["vnf"],
          ["vn"]],
}

# met2 tracks of the channel, from the pmos side down, over the inner edges of both tap rings;
# s3 and z, the longest pair of ring nodes that switch in opposite phase, sit three tracks apart,
# since two apart ran the extracted core 5% slower
TRACKS = [
    ["enb", "clamp", "vp", "vpf", "vps", "s3", "s1"], ["end", "vn", "vns"],
    ["clampb", "en", "f1", "d"], ["swb", "vnf", "z", "s2"], ["sw", "n"],
]

GRID = 0.005
SD = 0.29
CUT = 0.17
GAP = 1.4
NARROW_GAP = 0.65
INNER_OFFSET = 0.6
HEAD = 0.35
BAR = (0.35, 0.62)
PITCH = 0.46
ROW_PITCH = 0.46
SUPPLY = {"p": "vdd", "n": "vss"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def read_netlist(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    ports, devices = None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0].lower() == "x":
            values = dict(word.split("=") for word in words[6:])
            devices[words[0].lower()] = {
                "d": words[1], "g": words[2], "s": words[3], "b": words[4], "model": words[5],
                "w": float(values["w"]), "l": float(values["l"])}
    return ports, devices


class Island:
    """Gates side by side on one diffusion, with one more diffusion net than gates. Each gate net
    other than the supply gets a bar and a contact head beside the island."""

    def __init__(self, kind, w, l, diffs, gates, heads=None, lvt=False):
        self.kind, self.w, self.l, self.diffs, self.gates, self.lvt = kind, w, l, diffs, gates, lvt
        nets = [net for net in dict.fromkeys(gates) if net != SUPPLY[kind]]
        sides = ["right"] if len(nets) == 1 else ["left", "right"]
        self.heads = heads or {net: ("inner", side) for net, side in zip(nets, sides)}
        self.link = None

    @property
    def width(self):
        return snap(len(self.diffs) * SD + len(self.gates) * self.l)

    def strip(self, net):
        return self.diffs.index(net) * (SD + self.l) + SD / 2

    def mirrored(self, swap):
        flip = {"left": "right", "right": "left"}
        heads = {swap.get(net, net): (level, flip[side]) for net, (level, side) in self.heads.items()}
        return Island(self.kind, self.w, self.l, [swap.get(net, net) for net in self.diffs[::-1]],
                      [swap.get(net, net) for net in self.gates[::-1]], heads, self.lvt)


def finger_width(name, device):
    fingers = FINGERS.get(name, 1)
    width = snap(device["w"] / fingers)
    if abs(width * fingers - device["w"]) > 0.005 * device["w"]:
        sys.exit(f"{name}: {fingers} fingers cannot make w = {device['w']}")
    if width < 0.42:
        sys.exit(f"{name}: a finger of {width} um is below the kit's narrowest model")
    return width


def device_island(devices, name):
    device = devices[name]
    fingers = FINGERS.get(name, 1)
    kind = "p" if "pfet" in device["model"] else "n"
    if device["b"] != SUPPLY[kind]:
        sys.exit(f"{name}: body on {device['b']}")
    if fingers == 1:
        diffs = [device["d"], device["s"]]
    else:
        diffs = [device["s"] if index % 2 == 0 else device["d"] for index in range(fingers + 1)]
    return Island(kind, finger_width(name, device), device["l"], diffs, [device["g"]] * fingers,
                  lvt="lvt" in device["model"])


def starving_island(devices, name):
    """The used slots sit in the middle of the tile with their sources outside, so every unused
    slot and end dummy has drain, gate and source on the supply."""
    island = device_island(devices, name)
    fingers = len(island.gates)
    supply = SUPPLY[island.kind]
    if fingers % 2 or fingers > SLOTS or island.diffs[0] != supply:
        sys.exit(f"{name}: {fingers} fingers do not fit {SLOTS} slots with sources outside")
    left = 1 + (SLOTS - fingers) // 2
    right = 2 + SLOTS - fingers - left
    island.diffs = [supply] * left + island.diffs + [supply] * right
    island.gates = [supply] * left + island.gates + [supply] * right
    return island


def pair_island(kind, first, second, diffs):
    return Island(kind, first["w"], first["l"], diffs, [first["g"], second["g"]])


def stack_island(devices, output, rail):
    """Two series devices of two fingers each, the output device's pair round the output and the
    rail device's round its source, so each gate net keeps its bar on one side."""
    a, b = devices[output], devices[rail]
    if FINGERS.get(output, 1) != 2 or FINGERS.get(rail, 1) != 2 or a["s"] != b["d"]:
        sys.exit(f"{output} and {rail} are not a stack of two fingers each")
    w = finger_width(output, a)
    if finger_width(rail, b) != w:
        sys.exit(f"{output} and {rail} differ in finger size")
    kind = "p" if "pfet" in a["model"] else "n"
    return Island(kind, w, a["l"], [b["d"], b["s"], a["s"], a["d"], a["s"]],
                  [b["g"], b["g"], a["g"], a["g"]])


def clamp_island(devices, name, side):
    """An output clamp beside the switch that drives the same output, its drain strip facing the
    switch and joined to it on met1, so the output takes one stub to the channel, not two. Its
    gate head sits beyond the island's outer edge, clear of that join."""
    device = devices[name]
    island = device_island(devices, name)
    if side == "left":
        island.diffs = island.diffs[::-1]
    island.heads = {device["g"]: ("outer", "right")}
    island.link = device["d"]
    return island


def tile_islands(devices, stage, kind):
    """Starving device outside, switches and clamp beside the channel."""
    prefix = "x" + stage
    outer = [starving_island(devices, f"{prefix}{kind}s")]
    clamp = {"nor": "xcln", "d": "xcld"}.get(stage, "xcl" + stage)
    if stage == "nor" and "xnorpb" in devices:
        a, b = devices[f"xnor{kind}a"], devices[f"xnor{kind}b"]
        if kind == "p":
            inner = [stack_island(devices, "xnorpb", "xnorpa")]
        else:
            inner = [clamp_island(devices, clamp, "left"),
                     pair_island(kind, a, b, [a["s"], a["d"], b["s"]])]
    elif stage == "d":
        a, b = devices[f"xd{kind}a"], devices[f"xd{kind}b"]
        if kind == "p":
            inner = [pair_island(kind, a, b, [a["s"], a["d"], b["s"]])]
        else:
            inner = [clamp_island(devices, clamp, "left"),
                     pair_island(kind, a, b, [a["d"], a["s"], b["s"]])]
    else:
        switch = "xnor" + kind + "a" if stage == "nor" else prefix + kind + "w"
        inner = [device_island(devices, switch)]
        if kind == "n":
            inner.insert(0, clamp_island(devices, clamp, "left"))
    return outer, inner


def mixer_islands(devices, kind):
    """Both halves' starving pairs interleaved common-centroid outside, switches mirrored about z
    beside the channel."""
    slow_name, fast_name = f"xms{kind}s", f"xmf{kind}s"
    slow, fast = devices[slow_name], devices[fast_name]
    supply = SUPPLY[kind]
    w = finger_width(slow_name, slow)
    if finger_width(fast_name, fast) != w or slow["l"] != fast["l"]:
        sys.exit("mixer halves differ in finger size")
    if 4 * len(MIXER_SIDE) != FINGERS[slow_name] + FINGERS[fast_name]:
        sys.exit("the mixer side pattern does not hold the fingers of both halves")
    halves = {"s": slow, "f": fast}
    # the slow switch faces the stage tiles, because s3 has the longer run and the larger share
    # of the period
    fast_left = STAGES.index("s3") > STAGES.index("mixer")
    pattern = MIXER_SIDE if fast_left else MIXER_SIDE.translate(str.maketrans("fs", "sf"))
    diffs, gates = [supply, supply], [supply]
    for half in pattern:
        diffs += [halves[half]["d"], supply]
        gates += [halves[half]["g"], halves[half]["g"]]
    # gates of the two halves alternate, so one half's bar runs inside and the other's outside
    outside, inside = halves[pattern[0]], halves[pattern[1]]
    heads = {outside["g"]: ("inner", "left"), inside["g"]: ("outer", "right")}
    left = Island(kind, w, slow["l"], diffs, gates, heads)
    right = left.mirrored({slow["g"]: fast["g"], fast["g"]: slow["g"],
                           slow["d"]: fast["d"], fast["d"]: slow["d"]})
    a, b = devices[f"xmf{kind}w"], devices[f"xms{kind}w"]
    if not fast_left:
        a, b = b, a
    switch = pair_island(kind, a, b, [a["s"], a["d"], b["s"]])
    if a["d"] != b["d"] or a["w"] != b["w"] or a["l"] != b["l"]:
        sys.exit("mixer switches are not a mirrored pair")
    inner = [switch] + ([clamp_island(devices, "xclz", "right")] if kind == "n" else [])
    return [left, right], inner


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.stubs = []
        self.links = []
        self.origin = {"p": 0.0, "n": 0.0}
        self.base = {}
        self.outer = {}
        self.row_track = {}
        self.row_nets = {kind: {net for nets in ROW_TRACKS[kind] for net in nets} for kind in "pn"}
        self.left, self.right = 1e9, -1e9

    def rect(self, layer, x1, y1, x2, y2, kind=None):
        if kind:
            y1, y2 = self.y(y1, kind), self.y(y2, kind)
        self.cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                                      (snap(max(x1, x2)), snap(max(y1, y2))), *LAYERS[layer]))

    def y(self, y, kind):
        return self.origin["p"] + y if kind == "p" else self.origin["n"] - y

    def cut(self, layer, x, y, kind=None):
        x, y = snap(x), snap(y)
        self.rect(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2, kind)

    def poly_contact(self, x, y, kind, to_met1):
        self.cut("licon", x, y, kind)
        self.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185, kind)
        self.rect("li1", x - 0.085, y - 0.17, x + 0.085, y + 0.17, kind)
        if to_met1:
            self.cut("mcon", x, y, kind)

    def label(self, text, x, y, layer):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer][0],
                                  texttype=LAYERS[layer][1]))

    def stub(self, net, x, y_in, y_out, kind):
        self.stubs.append((net, x, y_in, y_out, kind))

    def island(self, x0, island, sub):
        """Draws an island in the inner or outer part of its row. Supply strips of the outer part
        run on li1 to the rail, those of the inner part take a stub to the row's supply track."""
        kind, w, l = island.kind, island.w, island.l
        base = self.base[(kind, sub)]
        supply = SUPPLY[kind]
        step = SD + l
        x1 = x0 + island.width

        def rect(layer, x_a, y_a, x_b, y_b):
            self.rect(layer, x_a, base + y_a, x_b, base + y_b, kind)

        rect("diff", x0, 0, x1, w)
        rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, -0.125, x1 + 0.125, w + 0.125)
        if island.lvt:
            rect("lvtn", x0 - 0.18, -0.18, x1 + 0.18, w + 0.18)

        # source and drain strips
        count = int((w - 0.29) / 0.34 + 1e-6) + 1
        span = (count - 1) * 0.34 + CUT
        bottom = snap((w - span) / 2)
        for index, net in enumerate(island.diffs):
            xc = x0 + index * step + SD / 2
            for row in range(count):
                self.cut("licon", xc, base + bottom + CUT / 2 + row * 0.34, kind)
            if net == supply and sub == "outer":
                rect("li1", xc - 0.085, bottom - 0.08, xc + 0.085, self.outer[kind] + 0.2 - base)
                continue
            rect("li1", xc - 0.085, bottom - 0.08, xc + 0.085, bottom + span + 0.08)
            # met1 covers only the end of the strip that faces its track, so the met1 of a drain
            # and of its sources never run side by side
            mcons = int((span + 0.16 - CUT) / 0.36 + 1e-6) + 1
            first = snap(w / 2 - (mcons - 1) * 0.18)
            keep = 1 if w < 1.2 else (mcons + 1) // 2
            if sub == "inner" and (net in self.row_nets[kind] or net == supply):
                first = snap(first + (mcons - keep) * 0.36)
            mcons = keep
            for row in range(mcons):
                self.cut("mcon", xc, base + first + row * 0.36, kind)
            if net == island.link:
                self.links.append((net, xc, base + first - CUT / 2 - 0.06,
                                   base + first + CUT / 2 + 0.06, kind))
                continue
            self.stub(net, xc, base + first - CUT / 2 - 0.06,
                      base + first + (mcons - 1) * 0.36 + CUT / 2 + 0.06, kind)

        # gates, each net with a bar to its head beside the island
        centres = [x0 + SD + index * step + l / 2 for index in range(len(island.gates))]
        for net, xc in zip(island.gates, centres):
            level = "outer" if net == supply else island.heads[net][0]
            low = -BAR[1] if level == "inner" else -0.13
            high = w + BAR[1] if level == "outer" else w + 0.13
            rect("poly", xc - l / 2, low, xc + l / 2, high)
        for net, (level, side) in island.heads.items():
            xs = [xc for gate, xc in zip(island.gates, centres) if gate == net]
            hx = x0 - HEAD if side == "left" else x1 + HEAD
            y1, y2 = (-BAR[1], -BAR[0]) if level == "inner" else (w + BAR[0], w + BAR[1])
            rect("poly", min(min(xs) - l / 2, hx - 0.165), y1, max(max(xs) + l / 2, hx + 0.165), y2)
            self.poly_contact(hx, base + (y1 + y2) / 2, kind, True)
            self.stub(net, hx, base + (y1 + y2) / 2 - 0.145, base + (y1 + y2) / 2 + 0.145, kind)

        # dummy gates tied outward to the supply
        run = []
        for net, xc in zip(island.gates + [None], centres + [None]):
            if net == supply:
                run.append(xc)
                continue
            if run:
                if l < 0.33 or sub != "outer":
                    sys.exit("dummy gates need an outer island of l = 0.33 um or more")
                rect("poly", run[0] - l / 2, w + BAR[0], run[-1] + l / 2, w + BAR[1])
                for xd in run:
                    self.poly_contact(xd, base + w + (BAR[0] + BAR[1]) / 2, kind, False)
                    rect("li1", xd - 0.085, w + BAR[0], xd + 0.085, self.outer[kind] + 0.2 - base)
                run = []

        self.left = min(self.left, x0 - HEAD - 0.185)
        self.right = max(self.right, x1 + HEAD + 0.185)
        return x1

    def ring(self, kind):
        """Tap ring around one row, its outer side under the supply rail."""
        x1, x2 = self.left - 0.5, self.right + 0.5
        y_in, y_out = -1.0, self.outer[kind]
        tap = 0.41
        edges = [(x1 - tap, y_in - tap, x2 + tap, y_in), (x1 - tap, y_out, x2 + tap, y_out + tap),
                 (x1 - tap, y_in, x1, y_out), (x2, y_in, x2 + tap, y_out)]
        implant = "nsdm" if kind == "p" else "psdm"
        for ex1, ey1, ex2, ey2 in edges:
            self.rect("tap", ex1, ey1, ex2, ey2, kind)
            self.rect("li1", ex1, ey1, ex2, ey2, kind)
            self.rect(implant, ex1 - 0.125, ey1 - 0.125, ex2 + 0.125, ey2 + 0.125, kind)
            horizontal = ex2 - ex1 > ey2 - ey1
            length = (ex2 - ex1) if horizontal else (ey2 - ey1)
            count = int((length - 1.2 - CUT) / 0.34) + 1
            start = ((ex1 if horizontal else ey1) + length / 2) - (count - 1) * 0.17
            for index in range(count):
                along = snap(start + index * 0.34)
                if horizontal:
                    self.cut("licon", along, (ey1 + ey2) / 2, kind)
                else:
                    self.cut("licon", (ex1 + ex2) / 2, along, kind)
        rail = edges[1]
        self.rect("met1", rail[0], rail[1], rail[2], rail[3] + 0.4, kind)
        count = int((rail[2] - rail[0] - 1.2 - CUT) / 0.36) + 1
        start = (rail[0] + rail[2]) / 2 - (count - 1) * 0.18
        for index in range(count):
            self.cut("mcon", snap(start + index * 0.36), (rail[1] + rail[3]) / 2, kind)
        if kind == "p":
            self.rect("nwell", x1 - tap - 0.28, y_in - tap - 0.28, x2 + tap + 0.28,
                      y_out + tap + 0.28, kind)
        label_y = self.y((rail[1] + rail[3] + 0.4) / 2, kind)
        self.label(SUPPLY[kind], (x1 + x2) / 2, label_y, "met1_label")

        # a supply track between the row's parts ends on the ring's sides
        for index, nets in enumerate(ROW_TRACKS[kind]):
            if SUPPLY[kind] in nets:
                y = self.row_track[kind] + index * ROW_PITCH
                for x in (x1 - tap / 2, x2 + tap / 2):
                    self.cut("mcon", x, y, kind)
                    self.stub(SUPPLY[kind], x, y - 0.145, y + 0.145, kind)

    def via(self, net, xs, y):
        """A met2 track across the stubs, with one via under a met1 pad for stubs too close for a
        via each."""
        clusters = []
        for x in sorted(xs):
            if clusters and x - clusters[-1][-1] < 0.4:
                clusters[-1].append(x)
            else:
                clusters.append([x])
        for cluster in clusters:
            x = cluster[0]
            self.metal.append((net, x - 0.13, y - 0.16, cluster[-1] + 0.13, y + 0.16))
            self.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", min(xs) - 0.16, y - 0.07, max(xs) + 0.16, y + 0.07)
        return min(xs), max(xs)

    def route(self, ports):
        """Stubs run on met1 to their net's track over their own row, or else to its track in the
        channel, with a via where they meet. Where a net with a track over one row has stubs in
        the other, each group of those is joined in the channel to its nearest stub in the first
        row."""
        channel = {net: self.first_track - index * PITCH
                   for index, nets in enumerate(TRACKS) for net in nets}
        over = {(net, kind): self.row_track[kind] + index * ROW_PITCH
                for kind in "pn" for index, nets in enumerate(ROW_TRACKS[kind]) for net in nets}
        self.metal, spans = [], {}
        for net in sorted({stub[0] for stub in self.stubs}):
            stubs = sorted(stub[1:] for stub in self.stubs if stub[0] == net)
            down = [stub for stub in stubs if (net, stub[3]) not in over]
            if down and net not in channel:
                sys.exit(f"{net} has no channel track")
            bridged = any((net, kind) in over for kind in "pn")
            groups = []
            for stub in down:
                if groups and (not bridged or stub[0] - groups[-1][-1][0] < 8.0):
                    groups[-1].append(stub)
                else:
                    groups.append([stub])
            for kind in "pn":
                mine = [stub for stub in stubs if stub[3] == kind]
                if (net, kind) not in over or not mine:
                    continue
                y = over[(net, kind)]
                for x, y_in, y_out, _ in mine:
                    self.metal.append((net, x - 0.115, self.y(min(y_in, y - 0.16), kind),
                                       x + 0.115, self.y(max(y_out, y + 0.16), kind)))
                spans.setdefault(kind, []).append(
                    self.via(net, [stub[0] for stub in mine], self.y(y, kind)) + (net,))
                for group in groups:
                    group.append(min(mine, key=lambda stub: min(abs(stub[0] - other[0])
                                                                for other in group)))
            for group in groups:
                y = channel[net]
                for x, _, y_out, kind in group:
                    self.metal.append((net, x - 0.115, min(self.y(y_out, kind), y),
                                       x + 0.115, max(self.y(y_out, kind), y)))
                spans.setdefault("channel", []).append(
                    self.via(net, [stub[0] for stub in group], y) + (net,))
            if net in ports and net not in SUPPLY.values():
                kind = "p" if (net, "p") in over else "n" if (net, "n") in over else None
                y = self.y(over[(net, kind)], kind) if kind else channel[net]
                self.label(net, stubs[0][0], y, "met2_label")
        for net, x, y_in, y_out, kind in self.links:
            target = min((stub for stub in self.stubs if stub[0] == net and stub[4] == kind),
                         key=lambda stub: abs(stub[1] - x))[1]
            y1, y2 = sorted((self.y(y_in, kind), self.y(y_out, kind)))
            self.metal.append((net, min(x, target) - 0.115, y1, max(x, target) + 0.115, y2))
        for _, x1, y1, x2, y2 in self.metal:
            self.rect("met1", x1, y1, x2, y2)
        return spans

    def check(self, spans):
        """Nets sharing a track must not overlap, and met1 of two nets must keep its spacing."""
        faults = []
        lines = [(nets, "channel") for nets in TRACKS]
        lines += [(nets, kind) for kind in "pn" for nets in ROW_TRACKS[kind]]
        for nets, where in lines:
            placed = sorted(span for span in spans.get(where, []) if span[2] in nets)
            for (_, high, net), (low, _, other) in zip(placed, placed[1:]):
                if net != other and low - high < 0.32 + 0.14:
                    faults.append(f"tracks of {net} and {other} overlap")
        metal = sorted(self.metal, key=lambda item: item[1])
        for index, (net, x1, y1, x2, y2) in enumerate(metal):
            for other, u1, v1, u2, v2 in metal[index + 1:]:
                if u1 >= x2 + 0.1399:
                    break
                if other != net and v1 < y2 + 0.1399 and y1 < v2 + 0.1399:
                    faults.append(f"met1 of {net} and {other} too close at x = {x1:.3f}")
        return faults


def places(islands, position):
    """Left edges of islands set one after another from position."""
    starts = []
    for island in islands:
        position += gap(island)
        starts.append(position)
        position += island.width
    return starts


def gap(island):
    """Diffusion spacing before an island: room for two facing heads, or for one."""
    return GAP if any(side == "left" for _, side in island.heads.values()) else NARROW_GAP


def draw(cell_name, netlist):
    ports, devices = read_netlist(netlist)
    plain = "xnorpb" not in devices
    groups = [("bias", {kind: ([device_island(devices, name) for name in BIAS_ORDER[kind]], [])
                        for kind in "pn"})]
    for stage in STAGES:
        if stage == "mixer":
            groups.append(("mixer", {kind: mixer_islands(devices, kind) for kind in "pn"}))
        else:
            groups.append((stage, {kind: tile_islands(devices, stage, kind) for kind in "pn"}))
    if plain:
        # the nor's d input, kept as a load, sits just left of the nand that drives it, so that
        # d stays short and clear of the nand's en junction, as it is in the nor ring
        load = ("load", {kind: ([device_island(devices, f"xdload{kind}")], []) for kind in "pn"})
        groups.insert([name for name, _ in groups].index("d"), load)

    # each row: switches from the channel out, its own tracks, then the starving devices
    layout = Layout(cell_name)
    for kind in "pn":
        inner = max(island.w for _, group in groups for island in group[kind][1])
        outer = max(island.w for _, group in groups for island in group[kind][0])
        layout.base[(kind, "inner")] = 0.0
        layout.row_track[kind] = snap(inner + 0.45)
        layout.base[(kind, "outer")] = snap(
            layout.row_track[kind] + (len(ROW_TRACKS[kind]) - 1) * ROW_PITCH + 0.95)
        layout.outer[kind] = snap(layout.base[(kind, "outer")] + outer + BAR[1] + 0.3)
    layout.first_track = -0.95
    layout.origin["n"] = snap(layout.first_track - (len(TRACKS) - 1) * PITCH - 0.95)
    if layout.origin["n"] + 1.41 > -1.69 - 0.34:
        sys.exit("the channel is too short to keep the p-tap ring clear of the n-well")

    # every stage tile has the same outline: its starving island, then the next tile
    end = -GAP
    for name, group in groups:
        if name in TILES:
            x = end + max(gap(group[kind][0][0]) for kind in "pn")
            rows = {kind: group[kind][1] for kind in "pn"}
            starts = {kind: places(rows[kind], x + INNER_OFFSET - NARROW_GAP) for kind in "pn"}

            # the nmos switch's output strip lines up under the pmos one, so that both output
            # stubs and both input heads share their x
            pmos = rows["p"][0]
            index, nmos = next((index, island) for index, island in enumerate(rows["n"])
                               if island.link is None)
            output = next(net for net in nmos.diffs if net in pmos.diffs)
            shift = starts["p"][0] + pmos.strip(output) - starts["n"][index] - nmos.strip(output)
            moved = "n" if shift > 0 else "p"
            starts[moved] = [start + abs(shift) for start in starts[moved]]

            for kind in "pn":
                end = layout.island(snap(x), group[kind][0][0], "outer")
                for island, start in zip(rows[kind], starts[kind]):
                    position = layout.island(snap(start), island, "inner")
                if position + HEAD + 0.185 > end + NARROW_GAP - INNER_OFFSET:
                    sys.exit(f"the {name} tile's switches are wider than its starving device")
            continue
        ends = []
        for kind in "pn":
            outer, inner = group[kind]
            position = end + (BIAS_SHIFT if name == "bias" and kind == "n" else 0)
            for island in outer:
                start = position + gap(island)
                position = layout.island(snap(start), island, "outer")
            if name == "mixer":
                left_end = start - GAP
                axis = (left_end + start) / 2
                position = axis - inner[0].width / 2 - gap(inner[0])
            for island in inner:
                position = layout.island(snap(position + gap(island)), island, "inner")
            ends.append(max(position, layout.right - HEAD - 0.185))
        end = max(ends)
    for kind in "pn":
        layout.ring(kind)
    faults = layout.check(layout.route(ports))
    return layout, faults


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for cell_name in ("itaro_ring_core", "itaro_ring_plain"):
        layout, faults = draw(cell_name, ROOT / "ip" / f"{cell_name}.spice")
        for fault in faults:
            print(f"{cell_name}: {fault}", file=sys.stderr)
            status = 1
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(layout.cell)
        library.write_gds(out / f"{cell_name}.gds")
        box = layout.cell.bounding_box()
        print(f"{cell_name}: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
    return status


if __name__ == "__main__":
    sys.exit(main())
