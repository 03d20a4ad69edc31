"""Band search, then a VCTRL staircase from 0.4 to 1.4 V in 50 mV steps."""
import sys

import numpy as np

from itaro import measure, spice, vco

LEVELS = [round(0.4 + 0.05 * step, 3) for step in range(21)]


def main():
    log = open(spice.workdir() / "tuning.notes", "w")
    best, measured = vco.band_search(log=lambda line: print(line, file=log))
    freqs = np.array(vco.tuning_curve(best, LEVELS, "staircase"))
    for level, freq in zip(LEVELS, freqs):
        print(f"vctrl {level:.2f} V: {freq / 1e6:.2f} MHz", file=log)
    f_vref = float(freqs[LEVELS.index(0.9)])
    print(f"band_code = {best}")
    print(f"f_vref_mhz = {f_vref / 1e6:.3f}")
    print(f"f_low_mhz = {freqs.min() / 1e6:.3f}")
    print(f"f_high_mhz = {freqs.max() / 1e6:.3f}")
    print(f"span_below_mhz = {(f_vref - freqs.min()) / 1e6:.3f}")
    print(f"span_above_mhz = {(freqs.max() - f_vref) / 1e6:.3f}")
    print(f"kvco_max_mhz_per_v = {measure.kvco(LEVELS, freqs) / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
