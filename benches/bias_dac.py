#!/usr/bin/env python3

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
from bias import CORNERS, corner_header  # noqa: E402
from itaro.spice import SimulationError, run  # noqa: E402

WORK = ROOT / "build" / "blocks" / "bias_dac"
TABLE = ROOT / "build" / "blocks" / "bias_dac.txt"
NETLIST = ROOT / "ip" / "itaro_bias.spice"

CENTRE_STEPS = (7, 8, 9, 10)
STEP_CENTRE_MAX = 6.0
STEP_OUTER_MAX = 9.0
RANGE_MIN = 3.0
RATIO_SPREAD_MAX = 2.0
COMPLIANCE_MAX = 2.0
COMPLIANCE_LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
LINE_LOAD_MAX = 0.4e-12

RING_LOAD = "sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
TAIL_LOAD = "sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def bits(code, copy):
    lines = []
    for bit in range(4):
        level = "high" if code >> bit & 1 else "0"
        lines.append(f"rband{bit}_{copy} {level} band{bit}_{copy} 1k")
    return "".join(line + "\n" for line in lines)


def instance(code, copy, ring, tail):
    pins = " ".join(f"band{bit}_{copy}" for bit in (3, 2, 1, 0))
    return bits(code, copy) + f"x{copy} vdd 0 en {pins} {ring} {tail} itaro_bias\n"


def diode_load(node, copy, name, model):
    return (f"c{name}_{copy} {node} 0 30f\n"
            f"v{name}_{copy} {node} {name}_load_{copy} 0\n"
            f"x{name}_load_{copy} {name}_load_{copy} {name}_load_{copy} 0 0 {model}\n")


def simulate(name, corner, body, control):
    WORK.mkdir(parents=True, exist_ok=True)
    deck = (f"bias dac {name}, {corner}\n" + corner_header(corner)
            + f".include {NETLIST}\n"
            + "vsupply vdd 0 {vdd}\nvhigh high 0 {vdd}\n"
            + "ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})\nren en_drive en 1k\n"
            + body + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")
    try:
        log = run(deck, f"{name}_{corner}", WORK)
    except SimulationError as error:
        sys.exit(f"bias_dac.py: {error}")
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == "row":
            rows[words[1]] = [float(word) for word in words[2:]]
    return rows


def code_table(corner):
    body = ""
    for code in range(16):
        body += instance(code, f"c{code}", f"iring_c{code}", f"itail_c{code}")
        body += diode_load(f"iring_c{code}", f"c{code}", "ring", RING_LOAD)
        body += diode_load(f"itail_c{code}", f"c{code}", "tail", TAIL_LOAD)
    control = "save " + " ".join(f"i(vring_c{code}) i(vtail_c{code})" for code in range(16)) + "\n"
    control += "tran 0.1n 300n 0 0.5n\n"
    for code in range(16):
        control += (f"let ring{code} = -1\nlet tail{code} = -1\n"
                    f"meas tran ring{code} avg i(vring_c{code}) from=250n to=300n\n"
                    f"meas tran tail{code} avg i(vtail_c{code}) from=250n to=300n\n"
                    f"echo row c{code} $&ring{code} $&tail{code}\n")
    rows = simulate("codes", corner, body, control)
    table = []
    for code in range(16):
        row = rows.get(f"c{code}")
        if row is None or len(row) != 2 or min(row) <= 0:
            sys.exit(f"bias_dac.py: code {code} at {corner} has no current")
        table.append(row)
    return table


def compliance():
    """IRING and ITAIL against their own drain voltage at ss, codes 8 and 15."""
    hold = 100e-9
    start = 300e-9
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
            body += diode_load(other_node, copy, other, RING_LOAD if other == "ring" else TAIL_LOAD)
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
    rows = simulate("compliance", "ss", body, control)
    result = []
    for code, output, copy in copies:
        row = rows.get(copy)
        if row is None or len(row) != len(COMPLIANCE_LEVELS) or min(row) <= 0:
            sys.exit(f"bias_dac.py: compliance copy {copy} has no current")
        currents = row
        spread = (max(currents) - min(currents)) / currents[0] * 100
        result.append((code, output, currents, spread))
    return result


def line_loads(corner):
    """Capacitance on each reference line at code 15, from the models' own device capacitances."""
    text = NETLIST.read_text()
    devices = []
    wires = {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("x") and "sky130_fd_pr__" in line and "res_high_po" not in line:
            devices.append((words[0], words[1], words[2], words[3], words[5]))
        elif line.startswith("cw_"):
            wires[words[1]] = float(words[3].rstrip("f")) * 1e-15
    lines = {"loop_n": ["loop_n"], "loop_p": ["loop_p"],
             "dac_p with every unit gate": ["dac_p"] + [f"unit{j}" for j in range(1, 16)]}
    probes = [f"@m.xdut.{name}.m{model}" for name, *_, model in devices]
    probes = [f"{probe}[{quantity}]" for probe in probes for quantity in ("cgg", "capbd", "capbs")]
    body = ("rband3 high band3 1k\nrband2 high band2 1k\nrband1 high band1 1k\nrband0 high band0 1k\n"
            "ren_on high en_on 1k\n"
            "xdut vdd 0 en_on band3 band2 band1 band0 iring itail itaro_bias\n"
            + diode_load("iring", "op", "ring", RING_LOAD) + diode_load("itail", "op", "tail", TAIL_LOAD))
    control = ("op\n"
               "let dac_line = v(xdut.dac_p)\nlet start_node = v(xdut.start)\n"
               "echo row state $&dac_line $&start_node\n"
               + "".join(f"let c{k} = {probe}\necho row c{k} $&c{k}\n" for k, probe in enumerate(probes)))
    rows = simulate("lines", corner, body, control)
    state = rows.get("state")
    if state is None or state[0] > CORNERS[corner][4] - 0.3 or state[1] > 0.2:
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


def main():
    lines = ["itaro_bias band dac, schematic, from an EN-edge transient (currents averaged 250 to 300 ns)",
             "loads: nfet_01v8 diodes W=4 L=0.5 (IRING) and W=2 L=0.5 (ITAIL), 30 fF each", ""]
    missed = []
    for corner in CORNERS:
        _, _, _, temp, vdd = CORNERS[corner]
        table = code_table(corner)
        lines.append(f"{corner}, {vdd} V, {temp} C")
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
        lines.append(f"largest step, codes 6 to 10: {worst['centre']:.2f} % (limit {STEP_CENTRE_MAX} %)")
        lines.append(f"largest step elsewhere: {worst['outer']:.2f} % (limit {STEP_OUTER_MAX} %)")
        lines.append(f"code 15 over code 0: IRING {ring_range:.3f}, ITAIL {tail_range:.3f} (at least {RANGE_MIN})")
        lines.append(f"IRING/ITAIL spread over the codes: {spread:.2f} % (limit {RATIO_SPREAD_MAX} %)")
        lines.append("")
        if worst["centre"] > STEP_CENTRE_MAX:
            missed.append(f"{corner}: centre step {worst['centre']:.2f} %")
        if worst["outer"] > STEP_OUTER_MAX:
            missed.append(f"{corner}: outer step {worst['outer']:.2f} %")
        if min(ring_range, tail_range) < RANGE_MIN:
            missed.append(f"{corner}: range {min(ring_range, tail_range):.3f}")
        if spread > RATIO_SPREAD_MAX:
            missed.append(f"{corner}: ratio spread {spread:.2f} %")

    lines.append("output compliance at ss, 1.62 V, -40 C: own drain forced from 0.5 to 1.0 V in 0.1 V steps,"
                 " the other output on its diode")
    lines.append("code  output  " + "  ".join(f"{level:.1f} V" for level in COMPLIANCE_LEVELS) + "   spread_pct")
    for code, output, currents, spread in compliance():
        values = "  ".join(f"{current * 1e6:5.2f}" for current in currents)
        lines.append(f"{code:4d}  {output:6s}  {values}   {spread:.2f}")
        if spread > COMPLIANCE_MAX:
            missed.append(f"compliance of {output} at code {code}: {spread:.2f} %")
    lines.append(f"(limit {COMPLIANCE_MAX} %)")
    lines.append("")

    lines.append("reference line loads at code 15, device capacitances at the operating point plus wire estimates")
    for corner in CORNERS:
        loads = line_loads(corner)
        lines.append(f"{corner}: " + ", ".join(f"{label} {value * 1e15:.0f} fF" for label, value in loads.items()))
        for label, value in loads.items():
            if value > LINE_LOAD_MAX:
                missed.append(f"{corner}: {label} carries {value * 1e15:.0f} fF")
    lines.append(f"(limit {LINE_LOAD_MAX * 1e15:.0f} fF a line)")
    lines.append("")
    lines += [f"missed: {item}" for item in missed] or ["every figure within its limit"]

    # The table is written even when a limit is missed, so that the miss is recorded.
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
