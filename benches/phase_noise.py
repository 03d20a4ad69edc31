"""Phase noise at 1 MHz offset, an estimate from .noise of a ring stage while it charges its output.

ngspice has no periodic noise analysis, so the stage is held with its output at mid-supply and
its input at one rail, where the starving device and its switch carry the charging current, and
the impulse-sensitivity estimate for a ring of identical stages is applied:

    L(df) = pi^2 f0^2 S_i / (3 eta^3 I^2 (2 pi df)^2)

with S_i the output noise current density at df, I the charging current, f0 = 800 MHz and
eta = 0.75. The number of stages cancels. The rising and the falling half are run apart and
their S_i / I^2 averaged.
"""
import math
import re
import sys

from itaro import spice

F0 = 800e6
OFFSET = 1e6
ETA = 0.75


def stage_sizes():
    """Widths of the ring core's s1 stage, read from its netlist."""
    text = (spice.ROOT / "ip" / "itaro_ring_core.spice").read_text()
    sizes = {}
    for device in ("xs1ps", "xs1pw", "xs1nw", "xs1ns", "xnd", "xnt", "xpd"):
        match = re.search(rf"^{device} .* w=(\S+) l=(\S+)", text, re.M)
        if not match:
            raise RuntimeError(f"{device} is missing from the ring core")
        sizes[device] = (float(match.group(1)), float(match.group(2)))
    return sizes


def mos(name, drain, gate, source, body, kind, size):
    width, length = size
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def half(vdd, size, level, name):
    """Charging current and its noise density at the offset, with the input at one rail."""
    lines = ["itaro ring stage noise", spice.includes(top=False, logic=None, cells=False),
             f"vdd vdd 0 {vdd}",
             "* ring bias replica at the nominal 30 uA",
             "iring vdd vn 30u",
             mos("xnd", "vn", "vn", "0", "0", "nfet_01v8", size["xnd"]),
             mos("xnt", "vp", "vn", "0", "0", "nfet_01v8", size["xnt"]),
             mos("xpd", "vp", "vp", "vdd", "vdd", "pfet_01v8", size["xpd"]),
             "* the s1 stage with input and output held at mid-supply",
             f"vin in 0 dc {level} ac 1",
             mos("xps", "p", "vp", "vdd", "vdd", "pfet_01v8", size["xs1ps"]),
             mos("xpw", "out", "in", "p", "vdd", "pfet_01v8", size["xs1pw"]),
             mos("xnw", "out", "in", "q", "0", "nfet_01v8", size["xs1nw"]),
             mos("xns", "q", "vn", "0", "0", "nfet_01v8", size["xs1ns"]),
             "vsense out mid 0",
             f"vmid mid 0 {vdd / 2}",
             "* noise current out of the stage as a voltage, 1 V per A",
             "hsense current 0 vsense 1",
             ".control",
             "set num_threads=1",
             "op",
             "let istage = abs(i(vsense))",
             "echo \"stage $&istage\"",
             "noise v(current) vin dec 20 100k 10meg",
             "setplot noise1",
             f"wrdata {name}.txt onoise_spectrum",
             ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", name)
    match = re.search(r"^stage ([-+0-9.eE]+)$", log, re.M)
    if not match:
        raise RuntimeError("the stage current was not printed")
    current = float(match.group(1))
    rows = [line.split() for line in (spice.workdir() / f"{name}.txt").read_text().splitlines() if line.strip()]
    freq = [float(row[0]) for row in rows]
    density = [float(row[1]) for row in rows]
    if len(freq) < 2 or not freq[0] <= OFFSET <= freq[-1]:
        raise RuntimeError("the noise run does not cover the offset")
    # log-log interpolation at the offset
    index = max(i for i in range(len(freq) - 1) if freq[i] <= OFFSET)
    ratio = math.log(OFFSET / freq[index]) / math.log(freq[index + 1] / freq[index])
    amplitude = math.exp(math.log(density[index]) + ratio * (math.log(density[index + 1]) - math.log(density[index])))
    return current, amplitude


def main():
    vdd = spice.corner()["vdd"]
    size = stage_sizes()
    rising = half(vdd, size, 0.0, "stage_rising")
    falling = half(vdd, size, vdd, "stage_falling")
    ratio = sum(amplitude ** 2 / current ** 2 for current, amplitude in (rising, falling)) / 2
    phase_noise = math.pi ** 2 * F0 ** 2 * ratio / (3 * ETA ** 3 * (2 * math.pi * OFFSET) ** 2)
    for label, (current, amplitude) in (("rising", rising), ("falling", falling)):
        print(f"{label}_current_ua = {current * 1e6:.3f}")
        print(f"{label}_noise_pa_per_rthz = {amplitude * 1e12:.4f}")
    print(f"l_1mhz_dbc = {10 * math.log10(phase_noise):.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"phase_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
