"""Block runs at the passive crossings (ss with low resistors, ff with high resistors), which
signoff's corners do not hold: the bias start-up deck and the function bench with the drawn ring
core's extracted netlist."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

from itaro import spice

CROSSINGS = ["ss_n40C_1v62_rlow", "ff_085C_1v98_rhigh"]


def bias_start(corner, folder):
    """The bias start-up deck under this corner's models, printing its figures."""
    deck = (spice.ROOT / "benches" / "bias_start.sp").read_text().splitlines()
    header = spice.header(corner, folder / "header.spice")
    body = [deck[0], f".include {header}", f".include {spice.ROOT / 'ip' / 'itaro_bias.spice'}"]
    body += [line for line in deck[1:] if not line.startswith(".include")]
    log = spice.run("\n".join(body) + "\n", "bias_start", folder)
    return spice.values(log, ["settle_ns", "ramp_iref_pct", "iring_ua", "itail_ua"])


def function(corner, folder):
    """Band search and CKDIV4 at VREF, the ring core taken from its extracted netlist."""
    netlist = spice.drawn_netlist(folder)
    env = dict(os.environ, ITARO_CORNER=corner, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist),
               PYTHONPATH=str(spice.ROOT))
    env.pop("SIGNOFF_HEADER", None)
    result = subprocess.run([sys.executable, str(spice.ROOT / "benches" / "function.py")], env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"function at {corner}: {result.stderr.strip()}")
    return spice.values(result.stdout, ["band_code", "f_vco_mhz", "fdiv4_mhz"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    args = parser.parse_args()
    lines = ["passive crossings, ring core extracted, other blocks schematic"]
    for corner in CROSSINGS:
        folder = Path(args.build).resolve() / "crossings" / corner
        folder.mkdir(parents=True, exist_ok=True)
        bias = bias_start(corner, folder)
        found = function(corner, folder)
        lines.append(f"{corner}: bias settle {bias['settle_ns']:.1f} ns, ramp {bias['ramp_iref_pct']:.1f} %, "
                     f"IRING {bias['iring_ua']:.2f} uA, ITAIL {bias['itail_ua']:.2f} uA; "
                     f"code {found['band_code']:.0f}, f {found['f_vco_mhz']:.1f} MHz, "
                     f"CKDIV4 {found['fdiv4_mhz']:.2f} MHz")
    text = "\n".join(lines) + "\n"
    (Path(args.build) / "crossings" / "passives.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"crossing runs failed: {error}", file=sys.stderr)
        sys.exit(1)
