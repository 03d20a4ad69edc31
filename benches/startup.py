"""Band search, then an EN edge from power-down; time until every period is within 2% of settled."""
import argparse
import sys

from itaro import measure, spice, vco

EDGE_NS = 5.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vctrl", type=float, default=0.9)
    vctrl = parser.parse_args().vctrl
    best, measured = vco.band_search()
    vdd = spice.corner()["vdd"]
    en = f"pwl(0 0 {EDGE_NS}n 0 {EDGE_NS + 0.1}n {vdd})"
    data = vco.run_oscillating("startup", best, vctrl, EDGE_NS + 160, ["v(ckout)", "v(en)"], en=en, start=False)
    # the edge is taken where the buffered EN crosses mid-supply
    edge = measure.crossings(data["time"], data["v_en"], vdd / 2, "rise")[0]
    settle = measure.settling_time(data["time"], data["v_ckout"], vdd / 2, edge, 0.02, 16)
    print(f"band_code = {best}")
    print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
