"""Start-up with VCTRL at each end of its range, each under one mismatch sample, at typical: the
whole VCO with the drawn ring core's extracted netlist."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from itaro import spice

CASES = [(0.4, 1), (1.4, 2)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    args = parser.parse_args()
    lines = ["start-up at typical under mismatch, ring core extracted, other blocks schematic"]
    for vctrl, seed in CASES:
        folder = Path(args.build).resolve() / "startup_ends" / f"vctrl_{vctrl:.1f}_seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        header = spice.corner_header("tt_027C_1v80")
        header, switched = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header, flags=re.M)
        header, seeded = re.subn(r"^\.option seed=\d+$", f".option seed={seed}", header, flags=re.M)
        if switched != 1 or seeded != 1:
            raise spice.SimulationError("the model header has no single mismatch switch and seed")
        (folder / "header.spice").write_text(header)
        netlist = spice.drawn_netlist(folder)
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(netlist), ITARO_CORNER="tt_027C_1v80", PYTHONPATH=str(spice.ROOT))
        result = subprocess.run([sys.executable, str(spice.ROOT / "benches" / "startup.py"), "--vctrl", str(vctrl)],
                                env=env, capture_output=True, text=True)
        if result.returncode != 0:
            raise spice.SimulationError(f"start-up at {vctrl} V, seed {seed}: {result.stderr.strip()}")
        found = spice.values(result.stdout, ["band_code", "settle_ns"])
        lines.append(f"VCTRL {vctrl:.1f} V, seed {seed}: code {found['band_code']:.0f}, "
                     f"settled within 2% {found['settle_ns']:.1f} ns after EN")
    text = "\n".join(lines) + "\n"
    (Path(args.build) / "startup_ends" / "startup_ends.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"start-up runs failed: {error}", file=sys.stderr)
        sys.exit(1)
