"""Ring core sizing from a delay table of the starved stage, made with ngspice at typical."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from itaro.spice import SimulationError, model_header, run

ROOT = Path(__file__).resolve().parent.parent

# starving current density of the ring: 30 uA into the w = 4.6 input diode
DENSITY_UA_PER_UM = 6.5
TARGET_MHZ = 810.0
SCALES = np.round(np.arange(1.0, 9.01, 0.25), 2)
# stage switches at twice the first cut's 1.6 and 0.5 um, and a wire load near the mean of the
# drawn ring nodes, which carry 4 to 9 fF each
SWITCH = 2
WIRE_FF = 5.0
SLOW = 4.0

HEADER = model_header("tt", "typical", 27, 1.8, "typical corner")

STAGE = """.subckt stage in out vp vn vdd vss s=1 k={k}
xps p vp vdd vdd sky130_fd_pr__pfet_01v8 w={4*s} l=0.5 ad={1.16*s} as={1.16*s} pd={8+0.58*s} ps={8+0.58*s}
xpw out in p vdd sky130_fd_pr__pfet_01v8 w={1.6*k} l=0.15 ad={0.464*k} as={0.464*k} pd={3.2*k+0.58} ps={3.2*k+0.58}
xnw out in q vss sky130_fd_pr__nfet_01v8 w={0.5*k} l=0.15 ad={0.145*k} as={0.145*k} pd={k+0.58} ps={k+0.58}
xns q vn vss vss sky130_fd_pr__nfet_01v8 w={4*s} l=0.5 ad={1.16*s} as={1.16*s} pd={8+0.58*s} ps={8+0.58*s}
cwo out vss {wire}f
.ends
""".replace("{k}", str(SWITCH)).replace("{wire}", str(WIRE_FF))


def delay_table(build):
    """50% delay and 10 to 90% transition of one stage against its current scale."""
    folder = build / "sizing" / "ring_core"
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for scale in SCALES:
        deck = HEADER + STAGE + f"""
vdd vdd 0 {{vdd}}
iring vdd vn 30u
xnd vn vn 0 0 sky130_fd_pr__nfet_01v8 w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78
xnt vp vn 0 0 sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 ad=0.667 as=0.667 pd=5.18 ps=5.18
xpd vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.5 ad=0.667 as=0.667 pd=5.18 ps=5.18
vin a 0 pulse(0 {{vdd}} 1n 150p 150p 1.5n 3.3n)
xdrive a b vp vn vdd 0 stage s={SLOW}
xdut b c vp vn vdd 0 stage s={scale:g}
xload c d vp vn vdd 0 stage s={SLOW}
.control
set num_threads=1
tran 1p 8n
meas tran dr trig v(b) val=0.9 fall=2 targ v(c) val=0.9 rise=2
meas tran df trig v(b) val=0.9 rise=2 targ v(c) val=0.9 fall=2
meas tran tr trig v(c) val=0.18 rise=2 targ v(c) val=1.62 rise=2
meas tran tf trig v(c) val=1.62 fall=2 targ v(c) val=0.18 fall=2
echo "row $&dr $&df $&tr $&tf"
.endc
.end
"""
        try:
            log = run(deck, f"stage_{scale:.2f}", folder)
        except SimulationError as error:
            sys.exit(f"stage table: {error}")
        match = re.search(r"^row ([-0-9.eE+]+) ([-0-9.eE+]+) ([-0-9.eE+]+) ([-0-9.eE+]+)$", log, re.M)
        if not match:
            sys.exit(f"stage table: the run at scale {scale:g} printed no row, see {folder}")
        dr, df, tr, tf = (float(value) for value in match.groups())
        rows.append((scale, (dr + df) / 2, (tr + tf) / 2))
    table = np.array(rows)
    np.savetxt(folder / "delay_table.txt", table, header="scale delay_s transition_s")
    return table


def at(table, scale, column):
    return float(np.interp(scale, table[:, 0], table[:, column]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(ROOT / "build"))
    build = Path(parser.parse_args().build)
    table = delay_table(build)
    if len(table) < 3:
        sys.exit("stage table is empty")
    delay = lambda s: at(table, s, 1)
    edge = lambda s: at(table, s, 2)

    # slow chain: s1 and s2 set the separation; 2.5 times the first cut's 1.6, the current that
    # the drawn nodes' wiring takes for about the first cut's delay
    slow = SLOW
    # f1 and s3 at the most current that keeps the separation above 180 ps, for about 15% of period
    # span, and their edges 50% longer than it, because a starved mixer half conducts over the
    # middle of its input edge only
    best = None
    for fast in SCALES:
        for last in SCALES:
            separation = 2 * delay(slow) + delay(last) - delay(fast)
            if separation < 180e-12:
                continue
            if edge(fast) >= 1.5 * separation and edge(last) >= 1.5 * separation:
                if best is None or fast + last > best[0] + best[1]:
                    best = (fast, last, separation)
    if best is None:
        sys.exit("no fast and s3 scale covers the separation")
    fast, last, separation = best
    # nor: past the knee, where a further quarter of the unit buys less than 1% of delay
    nor = min(s for s in SCALES if delay(s) / delay(s + 0.25) < 1.010)
    # d path at 1.2 times the s3 current: its stacked nmos still leaves it slower than the slow mixer half
    nand = round(1.2 * last, 2)

    period_guess = (2 * delay(nor) + delay(fast) + 2 * delay(slow) + delay(last)
                    + delay(nand) + delay(fast) + 0.5 * separation)
    print(f"stage table at typical: {len(table)} scales, unit {DENSITY_UA_PER_UM} uA/um of starving width")
    print(f"separation {separation * 1e12:.0f} ps, fast edge {edge(fast) * 1e12:.0f} ps, s3 edge {edge(last) * 1e12:.0f} ps")
    for name, scale in (("nor", nor), ("f1", fast), ("s1 s2", slow), ("s3", last), ("d path", nand)):
        width = 4 * scale
        print(f"{name:7s} scale {scale:4.2f}  {DENSITY_UA_PER_UM * width:5.1f} uA  starving w = {width:.2f} um, "
              f"delay {delay(scale) * 1e12:4.0f} ps")
    # mixer: the pmos half (z rising, the high width) at full weight 1.75 times as strong as s1; the
    # nmos half twice as strong, so z falls ahead of d and the low width stays with the d path
    itail = 20.0
    pmos_gain = round(1.75 * DENSITY_UA_PER_UM * 4 * slow / itail * 2) / 2
    nmos_gain = round(2.0 * pmos_gain)
    print(f"mixer   pmos half {pmos_gain:.1f} x itail, w = {pmos_gain * 4:.1f} um from the w = 4 pmos reference; "
          f"nmos half {nmos_gain:.0f} x itail, w = {nmos_gain * 2:.0f} um from the w = 2 input diode")
    print(f"rough period from the table at c = 0.5: {period_guess * 1e12:.0f} ps "
          f"({1e6 / (period_guess * 1e12):.0f} MHz); the ring's f(c) run gives the real one, "
          f"and the input diode's width sets it near {TARGET_MHZ:.0f} MHz at code 8")


if __name__ == "__main__":
    main()
