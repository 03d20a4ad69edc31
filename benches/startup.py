"""Band search, then an EN edge from power-down at each VCTRL level; time until every period is
within 2% of settled, the worst over the levels."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from itaro import measure, spice, vco

EDGE_NS = 5.0
# the PLL wakes with VCTRL wherever its loop filter held it: both ends of the range and VREF
LEVELS = (0.4, 0.9, 1.4)


def wake(best, vctrl):
    """EN edge to every period within 2% of settled, in ns, with VCTRL held at vctrl."""
    vdd = spice.corner()["vdd"]
    en = f"pwl(0 0 {EDGE_NS}n 0 {EDGE_NS + 0.1}n {vdd})"
    name = f"startup_{vctrl:.1f}".replace(".", "p")
    # a 20 ps step, as in the tuning staircase: against 10 ps it moved the wakes at tt and at ff,
    # 85 C by at most 1.4 ns, about one period, where the first period within 2% falls
    data = vco.run_oscillating(name, best, vctrl, EDGE_NS + 160, ["v(ckout)", "v(en)"], en=en, start=False,
                               step="20p")
    # the edge is taken where the buffered EN crosses mid-supply
    edge = measure.crossings(data["time"], data["v_en"], vdd / 2, "rise")[0]
    return measure.settling_time(data["time"], data["v_ckout"], vdd / 2, edge, 0.02, 16) * 1e9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vctrl", type=float, nargs="+", default=list(LEVELS))
    levels = parser.parse_args().vctrl
    best, measured = vco.band_search()
    with ThreadPoolExecutor(max_workers=len(levels)) as pool:
        settles = list(pool.map(lambda level: wake(best, level), levels))
    print(f"band_code = {best}")
    for level, settle in zip(levels, settles):
        print(f"settle_{level:.1f}_ns = {settle:.3f}".replace(".", "p", 1))
    print(f"settle_ns = {max(settles):.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
