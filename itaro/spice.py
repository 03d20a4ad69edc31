import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BLOCKS = ["itaro_bias", "itaro_converter", "itaro_ring_core", "itaro_ring_plain", "itaro_outbuf"]


class SimulationError(RuntimeError):
    pass


def corner():
    """Name, process, supply and temperature of this run: signoff's, else a corner named in
    ITARO_CORNER, else typical."""
    if "SIGNOFF_VDD" in os.environ:
        return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    name = os.environ.get("ITARO_CORNER", "tt_027C_1v80")
    process, vdd, temp, _ = CORNERS[name]
    return {"name": name, "process": process, "vdd": vdd, "temp": temp}


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run"))
    path.mkdir(parents=True, exist_ok=True)
    return path


CORNERS = {
    "tt_027C_1v80": ("tt", 1.8, 27, "typical"),
    "ss_n40C_1v62": ("ss", 1.62, -40, "high"),
    "ff_085C_1v98": ("ff", 1.98, 85, "low"),
    "ss_085C_1v62": ("ss", 1.62, 85, "high"),
    "ff_n40C_1v98": ("ff", 1.98, -40, "low"),
    "ss_n40C_1v98": ("ss", 1.98, -40, "high"),
    "ss_085C_1v98": ("ss", 1.98, 85, "high"),
    "ff_085C_1v62": ("ff", 1.62, 85, "low"),
    "ff_n40C_1v62": ("ff", 1.62, -40, "low"),
    "tt_n40C_1v62": ("tt", 1.62, -40, "typical"),
    # passives against transistors
    "ss_n40C_1v62_rlow": ("ss", 1.62, -40, "low"),
    "ff_085C_1v98_rhigh": ("ff", 1.98, 85, "high"),
}


def model_header(process, rescap, temp, vdd, title=None):
    """The kit's model includes for one process corner, passive corner ('typical', 'high' or
    'low'), temperature and supply, as signoff's own header has them."""
    level = {"typical": "nom"}.get(rescap, rescap)
    parts = [f"parameters_fet_{process}", f"parameters_res_{level}", f"parameters_cap_{level}",
             "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
             "models_capacitors"]
    lines = [f"* {title or f'{process} {temp} C {vdd} V, {rescap} passives'}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED / 'continuous' / part}.spice" for part in parts]
    lines += [f".include {COMBINED / 'corners' / (process + '.spice')}",
              f".include {COMBINED / 'corners' / process / 'specialized_cells.spice'}",
              f".include {COMBINED / 'rescap' / f'res_{rescap}__cap_{rescap}.spice'}",
              f".include {COMBINED / 'rescap' / f'res_{rescap}__cap_{rescap}__lin.spice'}",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def corner_header(name):
    """The model header of a named corner."""
    process, vdd, temp, rescap = CORNERS[name]
    return model_header(process, rescap, temp, vdd, name)


def write_whole(path, text):
    """Write text to path by replacing the file whole, since several threads of one bench may
    write the same file; returns path."""
    scratch = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    scratch.write_text(text)
    os.replace(scratch, path)
    return path


def header(name, path):
    """A model header for one corner, with the files signoff includes, for runs made outside it."""
    return write_whole(path, corner_header(name))


def includes(top=True, logic="cosim", cells=True):
    """Include lines for a deck: models, blocks, top level, logic view and kit cells."""
    given = os.environ.get("SIGNOFF_HEADER")
    corner_name = corner()["name"]
    lines = [f".include {given or header(corner_name, workdir() / (corner_name + '_header.spice'))}"]
    given_netlist = os.environ.get("SIGNOFF_NETLIST")
    sources = [Path(given_netlist)] if given_netlist else [ROOT / "ip" / f"{block}.spice" for block in BLOCKS]
    lines.append(f".include {folded_netlist(sources, workdir() / 'cells_folded.spice')}")
    if cells:
        lines.append(f".include {CELLS}")
    if top:
        lines.append(f".include {ROOT / 'ip' / 'itaro_vco.spice'}")
    if logic:
        view = {"cosim": "itaro_test_cosim.spice", "cells": "itaro_test_cells.spice"}[logic]
        path = ROOT / "build" / "logic" / view
        if not path.exists():
            raise SimulationError(f"{path} is missing: run make logic first")
        lines.append(f".include {path}")
    return "\n".join(lines)


def fold(text):
    """The netlist with parallel copies of one kit transistor folded into one instance.

    Copies in one subcircuit with the same model, sizes and junctions, the same gate and body and
    the same two channel nets (either way round, with the junctions swapped to match) become the
    first copy with m = N, the simulator's multiplier, and mult = N, which scales the kit's
    mismatch to that of N units. A transistor whose four terminals share one net carries no
    current and no charge, so it is left out; the extracted layout's shorted dummies are such.
    The circuit is the same, and each transistor costs the simulator as much as a copy does.
    """
    text = re.sub(r"\n\+", " ", text)
    out, groups = [], None
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd", "sa": "sb", "sb": "sa"}

    def flush():
        # each folded instance keeps the place of its first copy
        for first, count, place in groups.values():
            out[place] = first + (f" mult={count} m={count}" if count > 1 else "")

    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            out.append(line)
            groups = {}
            continue
        if head.startswith(".ends") and groups is not None:
            flush()
            groups = None
            out.append(line)
            continue
        transistor = (groups is not None and head.startswith("x") and len(words) > 5
                      and words[5].lower().startswith("sky130_fd_pr__") and "fet" in words[5].lower()
                      and all("=" in word for word in words[6:]))
        if not transistor:
            out.append(line)
            continue
        drain, gate, source, body = words[1:5]
        params = dict(word.lower().split("=", 1) for word in words[6:])
        if "m" in params or "mult" in params:
            out.append(line)
            continue
        if len({drain, gate, source, body}) == 1:
            continue
        if drain > source:
            drain, source = source, drain
            params = {swap.get(key, key): value for key, value in params.items()}
        key = (drain, gate, source, body, words[5].lower(), tuple(sorted(params.items())))
        if key in groups:
            groups[key][1] += 1
        else:
            sizes = " ".join(f"{name}={value}" for name, value in params.items())
            groups[key] = [f"{words[0]} {drain} {gate} {source} {body} {words[5]} {sizes}", 1, len(out)]
            out.append(None)
    return "\n".join(out) + "\n"


def folded_netlist(sources, path):
    """The given netlists, joined and folded, written to path; returns path."""
    text = "".join(Path(source).read_text() + "\n" for source in sources)
    return write_whole(path, fold(text))


def drawn_netlist(folder):
    """One netlist of the analog blocks with the ring core taken from its extracted layout, for
    runs made outside signoff; returns its path."""
    extracted = EXTRACTED / "itaro_ring_core.spice"
    if not extracted.exists():
        raise SimulationError(f"{extracted} is missing: run signoff extract first")
    parts = [ROOT / "ip" / f"{block}.spice" for block in ("itaro_bias", "itaro_converter", "itaro_outbuf")]
    path = Path(folder) / "cells.spice"
    path.write_text("".join(part.read_text() + "\n" for part in parts + [extracted]))
    return path


def run(deck, name, directory=None):
    """Run one ngspice deck in batch mode and return what it printed."""
    directory = Path(directory or workdir())
    path = directory / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run([os.environ.get("NGSPICE", "ngspice"), "-b", path.name], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{name}: {detail} (see {directory / (name + '.log')})")
    return log


def values(log, names):
    """Numbers that a deck printed as 'name = number'."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise SimulationError(f"the run printed no value for {name}")
        found[name] = float(match.group(1))
    return found
