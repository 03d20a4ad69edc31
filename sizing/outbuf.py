"""Output buffer sizing from an edge table of the CKOUT driver, made with ngspice at typical."""
import argparse
import os
import re
import sys
from pathlib import Path

from itaro.spice import SimulationError, model_header, run

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

EDGE_LIMIT_PS = 100.0
# nmos widths tried for the driver; its l = 0.18 pfet is three times as wide
WIDTHS = [0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0]

HEADER = model_header("tt", "typical", 27, 1.8, "typical corner") + f".include {CELLS}\n"


def mos(name, drain, gate, source, body, kind, width, length):
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def edge_table(build):
    """10 to 90% edges of the driver into its bench load, behind the minimum ring tap and a 2x stage."""
    folder = build / "sizing" / "outbuf"
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for width in WIDTHS:
        deck = "\n".join([
            HEADER, "vdd vdd 0 {vdd}", "vin n 0 pulse(0 {vdd} 0.5n 150p 150p 0.5n 1.25n)",
            mos("xtapp", "tap", "n", "vdd", "vdd", "pfet_01v8", 0.84, 0.18),
            mos("xtapn", "tap", "n", "0", "0", "nfet_01v8", 0.42, 0.15),
            mos("xmidp", "mid", "tap", "vdd", "vdd", "pfet_01v8", 1.68, 0.18),
            mos("xmidn", "mid", "tap", "0", "0", "nfet_01v8", 0.84, 0.15),
            mos("xoutp", "out", "mid", "vdd", "vdd", "pfet_01v8", 3 * width, 0.18),
            mos("xoutn", "out", "mid", "0", "0", "nfet_01v8", width, 0.15),
            "xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_4", "cload out 0 20f",
            ".control", "set num_threads=1", "tran 1p 4n",
            "meas tran rise trig v(out) val=0.18 rise=2 targ v(out) val=1.62 rise=2",
            "meas tran fall trig v(out) val=1.62 fall=2 targ v(out) val=0.18 fall=2",
            "meas tran tapr trig v(tap) val=0.18 rise=2 targ v(tap) val=1.62 rise=2",
            'echo "row $&rise $&fall $&tapr"', ".endc", ".end"])
        try:
            log = run(deck, f"driver_{width:g}", folder)
        except SimulationError as error:
            sys.exit(f"driver table: {error}")
        match = re.search(r"^row (\S+) (\S+) (\S+)$", log, re.M)
        if not match:
            sys.exit(f"driver table: the run at w = {width:g} printed no row, see {folder}")
        rise, fall, tap = (float(value) * 1e12 for value in match.groups())
        rows.append((width, rise, fall, tap))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(ROOT / "build"))
    rows = edge_table(Path(parser.parse_args().build))
    if not rows:
        sys.exit("driver table is empty")
    print("ckout driver into a kit inv_4 and 20 fF, typical, behind the minimum ring tap and a 2x stage")
    print("   wn    wp  rise ps  fall ps  tap edge ps")
    for width, rise, fall, tap in rows:
        print(f"{width:5.2f} {3 * width:5.2f} {rise:8.1f} {fall:8.1f} {tap:12.1f}")
    fit = [row for row in rows if max(row[1], row[2]) <= EDGE_LIMIT_PS]
    if not fit:
        sys.exit(f"no driver width gives edges within {EDGE_LIMIT_PS:g} ps")
    width = fit[0][0]
    print(f"ckout driver: wn = {width:g} um, wp = {3 * width:g} um, the narrowest with edges "
          f"within {EDGE_LIMIT_PS:g} ps, so the tap's own load stays small")


if __name__ == "__main__":
    main()
