"""Band search, then the supply current averaged over whole CKOUT periods, test logic idle."""
import sys

from itaro import measure, spice, vco


def main():
    best, measured = vco.band_search()
    vdd = spice.corner()["vdd"]
    data = vco.run_oscillating("active", best, 0.9, 40, ["v(ckout)", "i(vdd)"])
    begin, period = measure.periods(data["time"], data["v_ckout"], vdd / 2, start=15e-9)
    if period.size < 16:
        raise measure.MeasureError(f"only {period.size} periods to average over")
    start, stop = begin[0], begin[0] + period[:16].sum()
    current = -measure.average(data["time"], data["i_vdd"], start, stop)
    print(f"band_code = {best}")
    print(f"idd_ma = {current * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"active bench failed: {error}", file=sys.stderr)
        sys.exit(1)
