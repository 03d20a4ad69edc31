import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BLOCKS = ["itaro_bias", "itaro_converter", "itaro_ring_core", "itaro_ring_plain", "itaro_outbuf"]


class SimulationError(RuntimeError):
    pass


def corner():
    """Process, supply and temperature of this run, from signoff or typical."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt_027C_1v80"),
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def _typical_header(path):
    # the same files signoff includes at its typical corner, for runs made outside it
    parts = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
             "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = ["* typical corner", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED / 'continuous' / part}.spice" for part in parts]
    lines += [f".include {COMBINED / 'corners' / 'tt.spice'}",
              f".include {COMBINED / 'corners' / 'tt' / 'specialized_cells.spice'}",
              f".include {COMBINED / 'rescap' / 'res_typical__cap_typical.spice'}",
              f".include {COMBINED / 'rescap' / 'res_typical__cap_typical__lin.spice'}",
              ".option seed=1", ".temp 27", ".param vdd=1.8"]
    path.write_text("\n".join(lines) + "\n")
    return path


def includes(top=True, logic="cosim", cells=True):
    """Include lines for a deck: models, blocks, top level, logic view and kit cells."""
    header = os.environ.get("SIGNOFF_HEADER")
    lines = [f".include {header or _typical_header(workdir() / 'typical_header.spice')}"]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        lines.append(f".include {netlist}")
    else:
        lines += [f".include {ROOT / 'ip' / (block + '.spice')}" for block in BLOCKS]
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


def run(deck, name, directory=None):
    """Run one ngspice deck in batch mode and return what it printed."""
    directory = Path(directory or workdir())
    path = directory / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory,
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
