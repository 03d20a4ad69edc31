"""Band search, then the test sequence with the logic in d_cosim: both 32-cycle counts against
the VCO frequency measured from the transistor waveform during each window."""
import sys

import numpy as np

from itaro import measure, spice, vco

REF_HZ = 100e6
WINDOW_CYCLES = 32
BITS = [f"count{bit}" for bit in range(11, -1, -1)]


def main():
    best, measured = vco.band_search()
    vdd = spice.corner()["vdd"]
    period_ns = 1e9 / REF_HZ
    ref_clk = f"pulse(0 {vdd} 15n 0.1n 0.1n {period_ns / 2 - 0.1:g}n {period_ns:g}n)"
    test_en = f"pwl(0 0 10n 0 10.1n {vdd})"
    lines = [f"itaro test mode", spice.includes(logic="cosim")]
    lines += vco.sources(vdd, best, 0.9, test_en=test_en, ref_clk=ref_clk)
    lines.append(vco.ring_start(vdd))
    slow = " ".join(f"v({name})" for name in ["valid", "phase"] + BITS)
    lines += [".control", "set num_threads=1",
              f"save v(ckout) {slow}",
              "tran 0.5n 1260n 0 20p",
              "wrdata testmode_ckout.txt v(ckout)",
              f"linearize {slow}",
              f"wrdata testmode_logic.txt {slow}",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "testmode")

    fast = measure.read_table(spice.workdir() / "testmode_ckout.txt", ["ckout"])
    logic = measure.read_table(spice.workdir() / "testmode_logic.txt", ["valid", "phase"] + BITS)
    rises = measure.crossings(logic["time"], logic["valid"], vdd / 2, "rise")
    if rises.size != 2:
        raise measure.MeasureError(f"VALID rose {rises.size} times, two expected")
    errors, counts = [], []
    for index, rise in enumerate(rises):
        # read the result in the middle of the 8-cycle VALID pulse
        sample = np.searchsorted(logic["time"], rise + 4 * period_ns * 1e-9)
        count = sum(int(logic[name][sample] > vdd / 2) << (11 - position) for position, name in enumerate(BITS))
        phase = int(logic["phase"][sample] > vdd / 2)
        if phase != index:
            raise measure.MeasureError(f"PHASE is {phase} during VALID pulse {index}")
        # the window closed a few reference cycles before VALID; its inside is measured here
        start = rise - (WINDOW_CYCLES + 3) * period_ns * 1e-9
        stop = rise - 3 * period_ns * 1e-9
        begin, period = measure.periods(fast["time"], fast["ckout"], vdd / 2, start=start, stop=stop)
        if period.size < 50:
            raise measure.MeasureError(f"only {period.size} CKOUT periods inside window {index}")
        f_vco = period.size / float(period.sum())
        expected = f_vco / 4 * WINDOW_CYCLES / REF_HZ
        counts.append((count, f_vco))
        errors.append(abs(count - expected))
    (low, f_low), (high, f_high) = counts
    print(f"band_code = {best}")
    print(f"count_vtlo = {low}")
    print(f"count_vthi = {high}")
    print(f"f_vtlo_mhz = {f_low / 1e6:.3f}")
    print(f"f_vthi_mhz = {f_high / 1e6:.3f}")
    print(f"count_error = {max(errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"testmode bench failed: {error}", file=sys.stderr)
        sys.exit(1)
