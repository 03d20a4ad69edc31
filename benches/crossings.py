"""Block runs at the passive crossings (ss with low resistors, ff with high resistors), which
signoff's corners do not hold: the bias start-up deck, and the function and start-up benches with
the drawn ring core's extracted netlist."""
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


def whole_vco(bench, corner, folder, names):
    """One bench of the whole VCO in its own folder, the ring core taken from its extracted
    netlist; returns the named figures that it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = spice.drawn_netlist(folder)
    env = dict(os.environ, ITARO_CORNER=corner, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist),
               PYTHONPATH=str(spice.ROOT))
    env.pop("SIGNOFF_HEADER", None)
    result = subprocess.run([sys.executable, str(spice.ROOT / "benches" / f"{bench}.py")], env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"{bench} at {corner}: {result.stderr.strip()}")
    return spice.values(result.stdout, names)


def function(corner, folder):
    """Band search and CKDIV4 at VREF."""
    return whole_vco("function", corner, folder, ["band_code", "f_vco_mhz", "fdiv4_mhz"])


def startup(corner, folder):
    """Band search and the wake with VCTRL at 0.4, 0.9 and 1.4 V."""
    return whole_vco("startup", corner, folder / "startup",
                     ["band_code", "settle_0p4_ns", "settle_0p9_ns", "settle_1p4_ns"])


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
        wake = startup(corner, folder)
        lines.append(f"{corner}: wake with code {wake['band_code']:.0f} {wake['settle_0p4_ns']:.1f} / "
                     f"{wake['settle_0p9_ns']:.1f} / {wake['settle_1p4_ns']:.1f} ns at VCTRL 0.4 / 0.9 / 1.4 V")
    text = "\n".join(lines) + "\n"
    (Path(args.build) / "crossings" / "passives.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"crossing runs failed: {error}", file=sys.stderr)
        sys.exit(1)
