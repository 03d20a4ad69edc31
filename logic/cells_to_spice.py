#!/usr/bin/env python3
"""Write the test logic, synthesised or routed, as an ngspice subcircuit of kit cells.

Yosys's own write_spice orders pins as the Liberty does and drops the power
pins, so every cell is connected here by pin name from the kit's .subckt lines.
Fill and tap cells, whose kit subcircuits hold no device, are left out.
"""

import argparse
import json
import re
import sys

PORTS = (
    ["vdd", "vss", "ref_clk", "en", "test_en", "win_long", "ckcnt", "tsel1", "tsel0"]
    + [f"count{bit}" for bit in range(11, -1, -1)]
    + ["valid", "phase"]
)
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1": "vdd", "0": "vss"}


def read_kit(path):
    pins = {}
    devices = {}
    logical = []
    with open(path) as kit:
        for line in kit:
            line = line.rstrip("\n")
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)
    subckt = None
    for line in logical:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            subckt = fields[1]
            pins[subckt] = [field for field in fields[2:] if "=" not in field]
            devices[subckt] = 0
        elif keyword == ".ends":
            subckt = None
        elif subckt is not None:
            devices[subckt] += 1
    empty = {name for name, count in devices.items() if count == 0}
    return pins, empty


def port_name(name, width, index):
    return name if width == 1 else f"{name}{index}"


def sanitise(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()


def name_nets(module):
    names = {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, int):
                names[bit] = port_name(name, width, index)
    taken = set(names.values()) | set(PORTS)
    public = sorted(
        (item for item in module["netnames"].items() if not item[1]["hide_name"]),
        key=lambda item: item[0],
    )
    for name, net in public:
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            candidate = sanitise(name if width == 1 else f"{name}_{index}")
            if candidate and candidate not in taken:
                names[bit] = candidate
                taken.add(candidate)
    return names, taken


def convert(netlist, kit_pins, kit_empty):
    module = netlist["modules"]["itaro_test"]
    names, taken = name_nets(module)
    missing = set(PORTS) - {"vdd", "vss"} - set(names.values())
    if missing:
        raise SystemExit(f"ports missing from the synthesised module: {sorted(missing)}")

    def net(bit):
        if isinstance(bit, str):
            if bit in CONSTANTS:
                return CONSTANTS[bit]
            raise SystemExit(f"undriven constant '{bit}' in the synthesised module")
        if bit not in names:
            name = f"n{bit}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
        return names[bit]

    drivers = {}
    loads = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if port["direction"] == "input":
                drivers.setdefault(net(bit), []).append(f"port {name}")
            else:
                loads.setdefault(net(bit), []).append(f"port {name}")

    lines = []
    counts = {}
    skipped = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_pins:
            raise SystemExit(f"cell {name} of type {kind} is not a kit subcircuit")
        if kind in kit_empty:
            if any(pin not in RAILS for pin in kit_pins[kind]):
                raise SystemExit(f"cell {name} ({kind}) has signal pins but no device")
            skipped[kind] = skipped.get(kind, 0) + 1
            continue
        directions = cell.get("port_directions", {})
        nodes = []
        for pin in kit_pins[kind]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                if directions.get(pin, "output") != "output":
                    raise SystemExit(f"input {pin} of cell {name} ({kind}) is unconnected")
                node = f"open{index}_{pin.lower()}"
                taken.add(node)
                nodes.append(node)
                continue
            if len(bits) != 1:
                raise SystemExit(f"pin {pin} of cell {name} is {len(bits)} bits wide")
            node = net(bits[0])
            nodes.append(node)
            if directions.get(pin) == "output":
                drivers.setdefault(node, []).append(f"{name} ({kind})")
            else:
                loads.setdefault(node, []).append(f"{name} ({kind})")
        extra = set(cell["connections"]) - set(kit_pins[kind])
        if extra:
            raise SystemExit(f"cell {name} ({kind}) has pins {sorted(extra)} that the kit lacks")
        counts[kind] = counts.get(kind, 0) + 1
        lines.append(f"x{index} {' '.join(nodes)} {kind}")

    # every loaded net needs exactly one driver
    for node, users in sorted(loads.items()):
        if node in CONSTANTS.values():
            continue
        found = drivers.get(node, [])
        if len(found) != 1:
            raise SystemExit(f"net {node} has {len(found)} drivers for {len(users)} loads")
    for node, found in sorted(drivers.items()):
        if len(found) > 1:
            raise SystemExit(f"net {node} is driven by {found}")

    return lines, counts, skipped, drivers, loads


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="kit standard-cell SPICE library")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--source", default="rtl/itaro_test.sv", help="origin named in the title")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = json.load(handle)
    lines, counts, skipped, drivers, loads = convert(netlist, *read_kit(args.kit))

    with open(args.output, "w") as out:
        out.write(f"* test logic as kit cells, generated from {args.source}\n")
        if skipped:
            listed = ", ".join(f"{number} {kind}" for kind, number in sorted(skipped.items()))
            out.write(f"* left out, as their kit subcircuits hold no device: {listed}\n")
        out.write("\n")
        out.write(f".subckt itaro_test {' '.join(PORTS)}\n")
        out.write("\n".join(lines))
        out.write("\n.ends\n")

    flops = sum(number for kind, number in counts.items() if "__df" in kind)
    print(f"{args.output}: {sum(counts.values())} cells, {flops} flip-flops, "
          f"{sum(skipped.values())} without devices left out", file=sys.stderr)
    print(f"ref_clk drives {', '.join(loads.get('ref_clk', [])) or 'nothing'}", file=sys.stderr)


if __name__ == "__main__":
    main()
