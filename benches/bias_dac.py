#!/usr/bin/env python3

import argparse
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from itaro.spice import SimulationError, model_header, run  # noqa: E402

NETLIST = ROOT / "ip" / "itaro_bias.spice"

# the five sign-off corners, both supply crossings and both passive crossings
CORNERS = {
    "tt_027C_1v80": ("tt", "typical", 27, 1.8),
    "ss_n40C_1v62": ("ss", "high", -40, 1.62),
    "ff_085C_1v98": ("ff", "low", 85, 1.98),
    "ss_085C_1v62": ("ss", "high", 85, 1.62),
    "ff_n40C_1v98": ("ff", "low", -40, 1.98),
    "ss_n40C_1v98": ("ss", "high", -40, 1.98),
    "ff_085C_1v62": ("ff", "low", 85, 1.62),
    "ss_n40C_1v62_rlow": ("ss", "low", -40, 1.62),
    "ff_085C_1v98_rhigh": ("ff", "high", 85, 1.98),
}
SIGNOFF = ("tt_027C_1v80", "ss_n40C_1v62", "ff_085C_1v98", "ss_085C_1v62", "ff_n40C_1v98")

CENTRE_STEPS = (11, 12, 13, 14)
STEP_CENTRE_MAX = 5.0
STEP_OUTER_MAX = 9.0
RANGE_MIN = 3.0
RATIO_SPREAD_MAX = 2.0
SUPPLY_LEVELS = (1.62, 1.68, 1.74, 1.80, 1.86, 1.92, 1.98)
COMPLIANCE_MAX = 2.0
COMPLIANCE_LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
LINE_LOAD_MAX = 0.4e-12
MARGIN_MIN = 45.0
NOISE_FREQUENCIES = (1e6, 10e6)

RING_LOAD = "sky130_fd_pr__nfet_01v8 w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78"
RING_SWITCH = "sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98"
FLOOR_LOAD = "sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"
TAIL_LOAD = "sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58"
TAIL_CASCODE = "sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58"


def header(corner):
    process, passives, temp, vdd = CORNERS[corner]
    return model_header(process, passives, temp, vdd, corner)


def bits(code, copy):
    lines = []
    for bit in range(4):
        level = "high" if code >> bit & 1 else "0"
        lines.append(f"rband{bit}_{copy} {level} band{bit}_{copy} 1k")
    return "".join(line + "\n" for line in lines)


def instance(code, copy, ring, tail, floor=None):
    """One bias copy at a band code; its floor output feeds its own load unless a node is given."""
    pins = " ".join(f"band{bit}_{copy}" for bit in (3, 2, 1, 0))
    text = bits(code, copy) + f"x{copy} vdd 0 en {pins} {ring} {tail} {floor or 'ifloor_' + copy} itaro_bias\n"
    if floor is None:
        text += input_load(f"ifloor_{copy}", copy, "floor")
    return text


def input_load(node, copy, name):
    """The input that the line feeds: the ring core's diode behind its switch (ring), the ring
    core's slow mixer diode behind its switch (floor), or the converter's two diodes under their
    cascodes (tail)."""
    load = f"{name}_load_{copy}"
    lines = f"c{name}_{copy} {node} 0 {'20f' if name == 'floor' else '30f'}\nv{name}_{copy} {node} {load} 0\n"
    if name in ("ring", "floor"):
        diode = RING_LOAD if name == "ring" else FLOOR_LOAD
        return (lines + f"x{name}_switch_{copy} {load} high {name}_gate_{copy} 0 {RING_SWITCH}\n"
                + f"x{name}_load_{copy} {load} {name}_gate_{copy} 0 0 {diode}\n")
    return lines + "".join(f"x{name}_cascode_{half}_{copy} {load} vref_in {name}_diode_{copy} 0 {TAIL_CASCODE}\n"
                           f"x{name}_load_{half}_{copy} {name}_diode_{copy} {load} 0 0 {TAIL_LOAD}\n"
                           for half in "ab")


class Bench:
    def __init__(self, work):
        self.work = work.resolve()

    def simulate(self, name, corner, body, control, netlist=NETLIST, supply="{vdd}", enable="edge"):
        """Run one deck with the bias netlist and return the 'row' lines it echoes. EN rises at
        10 ns (edge), is high throughout (on), or rises at 10 ns to the supply node (follow)."""
        self.work.mkdir(parents=True, exist_ok=True)
        sources = {"edge": "ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})\n",
                   "on": "ven en_drive 0 {vdd}\n",
                   "follow": "ben en_drive 0 v=v(vdd)*(time>10n)\n"}
        deck = (f"bias dac {name}, {corner}\n" + header(corner)
                + f".include {netlist}\n"
                + f"vsupply vdd 0 {supply}\nvhigh high 0 {{vdd}}\n"
                + "vref_source vref_drive 0 0.9\nrref vref_drive vref_in 1k\n"
                + sources[enable] + "ren en_drive en 1k\n"
                + body + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")
        try:
            log = run(deck, f"{name}_{corner}", self.work)
        except SimulationError as error:
            sys.exit(f"bias_dac.py: {error}")
        rows = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) > 2 and words[0] == "row":
                try:
                    rows[words[1]] = [float(word) for word in words[2:]]
                except ValueError:
                    sys.exit(f"bias_dac.py: {name} at {corner} printed an unreadable row: {line}")
        return rows

    def code_table(self, corner):
        body = ""
        for code in range(16):
            body += instance(code, f"c{code}", f"iring_c{code}", f"itail_c{code}")
            body += input_load(f"iring_c{code}", f"c{code}", "ring")
            body += input_load(f"itail_c{code}", f"c{code}", "tail")
        control = "save " + " ".join(f"i(vring_c{code}) i(vtail_c{code})" for code in range(16)) + "\n"
        control += "tran 0.1n 200n 0 0.5n\n"
        for code in range(16):
            control += (f"let ring{code} = -1\nlet tail{code} = -1\n"
                        f"meas tran ring{code} avg i(vring_c{code}) from=150n to=200n\n"
                        f"meas tran tail{code} avg i(vtail_c{code}) from=150n to=200n\n"
                        f"echo row c{code} $&ring{code} $&tail{code}\n")
        rows = self.simulate("codes", corner, body, control)
        table = []
        for code in range(16):
            row = rows.get(f"c{code}")
            if row is None or len(row) != 2 or min(row) <= 0:
                sys.exit(f"bias_dac.py: code {code} at {corner} has no current")
            table.append(row)
        return table

    def supply(self, corner):
        """IRING at code 8 for each supply level of a staircase, from the EN edge at the lowest."""
        hold = 100e-9
        points = [(0.0, SUPPLY_LEVELS[0])]
        for k in range(1, len(SUPPLY_LEVELS)):
            edge = k * hold
            points += [(edge, SUPPLY_LEVELS[k - 1]), (edge + 1e-9, SUPPLY_LEVELS[k])]
        points.append((len(SUPPLY_LEVELS) * hold, SUPPLY_LEVELS[-1]))
        staircase = "pwl(" + " ".join(f"{t:.4g} {v}" for t, v in points) + ")"
        body = instance(8, "s", "iring_s", "itail_s").replace("rband3_s high", "rband3_s vdd")
        body += input_load("iring_s", "s", "ring") + input_load("itail_s", "s", "tail")
        control = f"save i(vring_s)\ntran 0.1n {len(SUPPLY_LEVELS) * hold:.4g} 0 0.5n\n"
        names = []
        for k in range(len(SUPPLY_LEVELS)):
            end = (k + 1) * hold
            names.append(f"s{k}")
            control += f"let s{k} = -1\nmeas tran s{k} avg i(vring_s) from={end - 30e-9:.4g} to={end:.4g}\n"
        control += "echo row supply " + " ".join(f"$&{name}" for name in names) + "\n"
        rows = self.simulate("supply", corner, body, control, supply=staircase, enable="follow")
        row = rows.get("supply")
        if row is None or len(row) != len(SUPPLY_LEVELS) or min(row) <= 0:
            sys.exit(f"bias_dac.py: the supply staircase at {corner} gave no current")
        return row

    def compliance(self):
        """IRING and ITAIL against their own drain voltage at ss, codes 8 and 15."""
        hold = 100e-9
        start = 200e-9
        points = [(0.0, COMPLIANCE_LEVELS[0])]
        for k, level in enumerate(COMPLIANCE_LEVELS):
            edge = start + k * hold
            if k:
                points += [(edge, COMPLIANCE_LEVELS[k - 1]), (edge + 1e-9, level)]
        points.append((start + len(COMPLIANCE_LEVELS) * hold, COMPLIANCE_LEVELS[-1]))
        staircase = "pwl(" + " ".join(f"{t:.4g} {v}" for t, v in points) + ")"
        body = ""
        copies = []
        for code in (8, 15):
            for output in ("ring", "tail"):
                copy = f"{output}{code}"
                copies.append((code, output, copy))
                forced = f"i{output}_{copy}"
                other = "tail" if output == "ring" else "ring"
                other_node = f"i{other}_{copy}"
                nodes = (forced, other_node) if output == "ring" else (other_node, forced)
                body += instance(code, copy, *nodes)
                body += f"vforce_{copy} {forced} 0 {staircase}\n"
                body += input_load(other_node, copy, other)
        control = "save " + " ".join(f"i(vforce_{copy})" for _, _, copy in copies) + "\n"
        control += f"tran 0.1n {start + len(COMPLIANCE_LEVELS) * hold:.4g} 0 0.5n\n"
        for _, _, copy in copies:
            names = []
            for k in range(len(COMPLIANCE_LEVELS)):
                end = start + (k + 1) * hold
                name = f"{copy}_{k}"
                names.append(name)
                control += (f"let {name} = -1\n"
                            f"meas tran {name} avg i(vforce_{copy}) from={end - 30e-9:.4g} to={end:.4g}\n")
            control += f"echo row {copy} " + " ".join(f"$&{name}" for name in names) + "\n"
        rows = self.simulate("compliance", "ss_n40C_1v62", body, control)
        result = []
        for code, output, copy in copies:
            row = rows.get(copy)
            if row is None or len(row) != len(COMPLIANCE_LEVELS) or min(row) <= 0:
                sys.exit(f"bias_dac.py: compliance copy {copy} has no current")
            spread = (max(row) - min(row)) / row[0] * 100
            result.append((code, output, row, spread))
        return result

    def running(self, corner, name, analysis, extra="", netlist=NETLIST):
        """An operating point of one copy at code 8, checked to be the running state, then one
        small-signal analysis."""
        body = ("rband3 high band3 1k\nrband2 0 band2 1k\nrband1 0 band1 1k\nrband0 0 band0 1k\n"
                "xdut vdd 0 en band3 band2 band1 band0 iring itail ifloor itaro_bias\n"
                + input_load("iring", "op", "ring") + input_load("itail", "op", "tail")
                + input_load("ifloor", "op", "floor")
                + extra)
        control = ("op\nlet iring_op = i(vring_op)\nlet ref_line = v(xdut.ref_n)\nlet start_node = v(xdut.start)\n"
                   "echo row state $&iring_op $&ref_line $&start_node\n" + analysis)
        rows = self.simulate(name, corner, body, control, netlist=netlist, enable="on")
        state = rows.get("state")
        if state is None or state[0] < 5e-6 or state[1] < 0.3 or state[2] > 0.2:
            sys.exit(f"bias_dac.py: the operating point of {name} at {corner} is not the running state")
        return rows

    def line_loads(self, corner):
        """Capacitance on each reference line at code 15, from the models' own device capacitances."""
        devices = []
        wires = {}
        for line in NETLIST.read_text().splitlines():
            words = line.split()
            if line.startswith("x") and "sky130_fd_pr__" in line and "res_high_po" not in line:
                devices.append((words[0], words[1], words[2], words[3], words[5]))
            elif line.startswith("cw_"):
                wires[words[1]] = float(words[3].rstrip("f")) * 1e-15
        lines = {"sense": ["sense"], "drive": ["drive"], "ref_n": ["ref_n"], "cascode": ["cascode"],
                 "dac_p with every unit gate": ["dac_p"] + [f"unit{j}" for j in range(1, 16)]}
        probes = [f"@m.xdut.{name}.m{model}" for name, *_, model in devices]
        probes = [f"{probe}[{quantity}]" for probe in probes for quantity in ("cgg", "capbd", "capbs")]
        body = ("rband3 high band3 1k\nrband2 high band2 1k\nrband1 high band1 1k\nrband0 high band0 1k\n"
                "xdut vdd 0 en band3 band2 band1 band0 iring itail ifloor itaro_bias\n"
                + input_load("iring", "op", "ring") + input_load("itail", "op", "tail")
                + input_load("ifloor", "op", "floor"))
        control = ("op\nlet ref_line = v(xdut.ref_n)\nlet start_node = v(xdut.start)\n"
                   "echo row state $&ref_line $&start_node\n"
                   + "".join(f"let c{k} = {probe}\necho row c{k} $&c{k}\n" for k, probe in enumerate(probes)))
        rows = self.simulate("lines", corner, body, control, enable="on")
        state = rows.get("state")
        if state is None or state[0] < 0.3 or state[1] > 0.2:
            sys.exit(f"bias_dac.py: the operating point at {corner} is not the running state")
        values = {}
        for k, probe in enumerate(probes):
            if f"c{k}" not in rows:
                sys.exit(f"bias_dac.py: no value for {probe}")
            values[probe] = rows[f"c{k}"][0]
        result = {}
        for label, nodes in lines.items():
            total = sum(wires.get(node, 0.0) for node in nodes)
            for name, drain, gate, source, model in devices:
                base = f"@m.xdut.{name}.m{model}"
                total += values[f"{base}[cgg]"] if gate in nodes else 0.0
                total += values[f"{base}[capbd]"] if drain in nodes else 0.0
                total += values[f"{base}[capbs]"] if source in nodes else 0.0
            result[label] = total
        return result

    def loop_gain(self, corner):
        """Return ratio of the core loop, broken at the follower's gate, which every path of the
        loop passes. A voltage and a current injection are combined as Middlebrook's method does."""
        text = NETLIST.read_text()
        pattern = re.compile(r"^xfollow follow drive ", re.M)
        if not pattern.search(text):
            sys.exit("bias_dac.py: the follower is not where the loop bench expects it")
        broken = pattern.sub("xfollow follow broken ", text)
        broken = broken.replace(".ends", "vinject broken drive dc 0 ac {vac}\niinject 0 broken dc 0 ac {iac}\n.ends")
        path = self.work / "itaro_bias_broken.spice"
        self.work.mkdir(parents=True, exist_ok=True)
        path.write_text(broken)
        results = []
        for tag, vac, iac in (("voltage", 1, 0), ("current", 0, 1)):
            analysis = (f"ac dec 20 10k 3g\nlet drive = v(xdut.drive)\nlet gate = v(xdut.broken)\n"
                        f"let back = -v.xdut.vinject#branch\n"
                        f"wrdata loop_{tag}_{corner}.txt real(drive) imag(drive) real(gate) imag(gate) "
                        f"real(back) imag(back)\n")
            self.running(corner, f"loop_{tag}", analysis, extra=f".param vac={vac} iac={iac}\n", netlist=path)
            data = np.loadtxt(self.work / f"loop_{tag}_{corner}.txt")
            results.append(data)
        frequency = results[0][:, 0]
        drive = results[0][:, 1] + 1j * results[0][:, 3]
        gate = results[0][:, 5] + 1j * results[0][:, 7]
        back = results[1][:, 9] + 1j * results[1][:, 11]
        t_voltage = -drive / gate
        t_current = -back / (back + 1)
        loop = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
        magnitude = 20 * np.log10(np.abs(loop))
        phase = np.degrees(np.unwrap(np.angle(loop)))
        below = np.nonzero(magnitude < 0)[0]
        if magnitude[0] <= 0 or below.size == 0:
            sys.exit(f"bias_dac.py: the loop gain at {corner} never crosses unity")
        k = below[0]
        fraction = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
        crossing = np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1]))
        crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
        return magnitude[0], crossing, 180 + crossing_phase - phase[0]

    def noise(self, corner):
        """Noise current density of IRING at code 8 into its ring-core diode and the largest shares of
        its power, from .noise with IRING turned into a voltage by a noiseless CCVS."""
        names = []
        text = NETLIST.read_text()
        for line in text.splitlines():
            words = line.split()
            if line.startswith("x") and "sky130_fd_pr__" in line:
                model = words[5]
                if "res_high_po" in line:
                    names.append(f"onoise_r.xdut.{words[0]}.rbody")
                    names.append(f"onoise_r.xdut.{words[0]}.rbody_1overf")
                else:
                    names.append(f"onoise.m.xdut.{words[0]}.m{model}")
        analysis = "noise v(sense_out) vnoise dec 10 1k 100meg 1\nsetplot noise1\n"
        analysis += "wrdata noise_spectra.txt onoise_spectrum " + " ".join(names) + "\n"
        extra = "hsense sense_out 0 vring_op 1\nvnoise noise_in 0 dc 0 ac 1\nrnoise noise_in 0 1meg\n"
        self.running(corner, "noise", analysis, extra=extra)
        data = np.loadtxt(self.work / "noise_spectra.txt")
        frequency = data[:, 0]
        total = data[:, 1]
        parts = {name: data[:, 2 * k + 3] for k, name in enumerate(names)}
        result = []
        for target in NOISE_FREQUENCIES:
            density = float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(total))))
            groups = {}
            for name, values in parts.items():
                value = float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(np.maximum(values, 1e-40)))))
                group = group_of(name)
                groups[group] = groups.get(group, 0.0) + value ** 2 / density ** 2
            largest = sorted(((share, group) for group, share in groups.items()), reverse=True)[:3]
            resistor = groups.get("xsense_res", 0.0)
            flicker = groups.get("xsense_res flicker", 0.0)
            result.append((target, density, largest, resistor, flicker))
        return result


def group_of(name):
    """The device group of a noise vector, its name without digits (xbuffer7 and xunit11b count as
    xbuffer and xunit)."""
    match = re.search(r"xdut\.(x\w+)", name)
    group = re.sub(r"\d+[ab]?", "", match.group(1)) if match else name
    return group + " flicker" if name.endswith("_1overf") else group


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    build = pathlib.Path(args.build).resolve()
    bench = Bench(build / "blocks" / "bias_dac")
    table_path = build / "blocks" / "bias_dac.txt"

    lines = ["itaro_bias band dac, schematic, from an EN-edge transient (currents averaged 150 to 200 ns)",
             "loads: the ring core's switched W=4.6 diode (IRING) and the converter's two W=8 diodes under W=16 cascodes at 0.9 V (ITAIL), 30 fF each", ""]
    missed = []
    with ThreadPoolExecutor(args.jobs) as pool:
        tables = dict(zip(CORNERS, pool.map(bench.code_table, CORNERS)))
        supplies = dict(zip(SIGNOFF, pool.map(bench.supply, SIGNOFF)))

    summary = []
    for corner, table in tables.items():
        lines.append(corner)
        lines.append("code  iring_ua  itail_ua  ring_step_pct  tail_step_pct  ring/tail")
        ratios = []
        worst = {"centre": 0.0, "outer": 0.0}
        for code, (ring, tail) in enumerate(table):
            ratios.append(ring / tail)
            if code:
                ring_step = (ring / table[code - 1][0] - 1) * 100
                tail_step = (tail / table[code - 1][1] - 1) * 100
                kind = "centre" if code in CENTRE_STEPS else "outer"
                worst[kind] = max(worst[kind], ring_step, tail_step)
                if min(ring_step, tail_step) <= 0:
                    missed.append(f"{corner}: step {code - 1} to {code} is not monotonic")
                steps = f"{ring_step:13.2f}  {tail_step:13.2f}"
            else:
                steps = f"{'':13}  {'':13}"
            lines.append(f"{code:4d}  {ring * 1e6:8.3f}  {tail * 1e6:8.3f}  {steps}  {ring / tail:9.4f}")
        ring_range = table[15][0] / table[0][0]
        tail_range = table[15][1] / table[0][1]
        spread = (max(ratios) / min(ratios) - 1) * 100
        lines.append(f"largest step, codes 10 to 14: {worst['centre']:.2f} % (limit {STEP_CENTRE_MAX} %)")
        lines.append(f"largest step elsewhere: {worst['outer']:.2f} % (limit {STEP_OUTER_MAX} %)")
        lines.append(f"code 15 over code 0: IRING {ring_range:.3f}, ITAIL {tail_range:.3f} (at least {RANGE_MIN})")
        lines.append(f"IRING/ITAIL spread over the codes: {spread:.2f} % (limit {RATIO_SPREAD_MAX} %)")
        lines.append("")
        summary.append((corner, table[8][0], worst["centre"], worst["outer"], min(ring_range, tail_range), spread))
        if worst["centre"] > STEP_CENTRE_MAX:
            missed.append(f"{corner}: centre step {worst['centre']:.2f} %")
        if worst["outer"] > STEP_OUTER_MAX:
            missed.append(f"{corner}: outer step {worst['outer']:.2f} %")
        if min(ring_range, tail_range) < RANGE_MIN:
            missed.append(f"{corner}: range {min(ring_range, tail_range):.3f}")
        if spread > RATIO_SPREAD_MAX:
            missed.append(f"{corner}: ratio spread {spread:.2f} %")

    typical = tables["tt_027C_1v80"][8][0]
    lines.append("summary: corner, IRING at code 8 (uA and share of tt), largest steps, range, ratio spread")
    for corner, ring, centre, outer, ring_range, spread in summary:
        lines.append(f"{corner:20s} {ring * 1e6:7.2f} {ring / typical:6.3f}  {centre:5.2f} %  {outer:5.2f} %  "
                     f"{ring_range:6.3f}  {spread:5.2f} %")
    lines.append("")

    lines.append("IRING at code 8 against the supply, each level held 100 ns after an EN edge at 1.62 V")
    lines.append("corner          " + "  ".join(f"{level:.2f} V" for level in SUPPLY_LEVELS) + "   1.62 V over 1.98 V")
    for corner, row in supplies.items():
        values = "  ".join(f"{value * 1e6:6.2f}" for value in row)
        lines.append(f"{corner[:2]}, {CORNERS[corner][2]:>3} C     {values}   {row[0] / row[-1]:.3f}")
        if any(later >= earlier for earlier, later in zip(row, row[1:])):
            missed.append(f"{corner}: IRING does not fall at every step of the supply")
    lines.append("(the supply sense takes IRING down as the supply rises, at every step)")
    lines.append("")

    lines.append("output compliance at ss, 1.62 V, -40 C: own drain forced from 0.5 to 1.0 V in 0.1 V steps,"
                 " the other output on its diode")
    lines.append("code  output  " + "  ".join(f"{level:.1f} V" for level in COMPLIANCE_LEVELS) + "   spread_pct")
    for code, output, currents, spread in bench.compliance():
        values = "  ".join(f"{current * 1e6:5.2f}" for current in currents)
        lines.append(f"{code:4d}  {output:6s}  {values}   {spread:.2f}")
        if spread > COMPLIANCE_MAX:
            missed.append(f"compliance of {output} at code {code}: {spread:.2f} %")
    lines.append(f"(limit {COMPLIANCE_MAX} %)")
    lines.append("")

    lines.append("reference line loads at code 15, device capacitances at the operating point plus wire estimates")
    for corner in SIGNOFF:
        loads = bench.line_loads(corner)
        lines.append(f"{corner}: " + ", ".join(f"{name} {value * 1e15:.0f} fF" for name, value in loads.items()))
        for name, value in loads.items():
            if value > LINE_LOAD_MAX:
                missed.append(f"{corner}: {name} carries {value * 1e15:.0f} fF")
    lines.append(f"(limit {LINE_LOAD_MAX * 1e15:.0f} fF a line)")
    lines.append("")

    lines.append("core loop gain at code 8, broken at the follower's gate (voltage and current injection)")
    for corner in SIGNOFF:
        gain, crossing, margin = bench.loop_gain(corner)
        lines.append(f"{corner}: {gain:.1f} dB at 10 kHz, unity at {crossing / 1e6:.1f} MHz, "
                     f"phase margin {margin:.1f} deg")
        if margin < MARGIN_MIN:
            missed.append(f"{corner}: phase margin {margin:.1f} deg")
    lines.append(f"(phase margin at least {MARGIN_MIN:.0f} deg)")
    lines.append("")

    lines.append("IRING noise at code 8, tt, into the ring-core diode (.noise; res_high_po has no flicker "
                 "noise in the kit's models)")
    for frequency, density, largest, resistor, flicker in bench.noise("tt_027C_1v80"):
        parts = ", ".join(f"{group} {share * 100:.0f} %" for share, group in largest)
        lines.append(f"{frequency / 1e6:g} MHz: {density * 1e12:.2f} pA/rtHz; largest shares of the power: {parts}; "
                     f"sense resistor {resistor * 100:.1f} %, its flicker {flicker * 100:.1f} %")
    lines.append("")
    lines += [f"missed: {item}" for item in missed] or ["every figure within its limit"]

    # The table is written even when a limit is missed, so that the miss is recorded.
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
