"""Phase noise at 1 MHz offset, an estimate from .noise of a ring stage and of the bias chain.

ngspice has no periodic noise analysis, so the stage is held with its output at mid-supply and
its input at one rail, where the starving device and its switch carry the charging current, and
the impulse-sensitivity estimate for a ring of identical stages is applied:

    L_stage(df) = pi^2 f0^2 S_i / (3 eta^3 I^2 (2 pi df)^2)

with S_i the output noise current density at df, I the charging current, f0 = 800 MHz and
eta = 0.75. The number of stages cancels. The rising and the falling half are run apart and
their S_i / I^2 averaged.

The bias chain's noise moves every starving current together and so the frequency:

    L_bias(df) = (alpha f0)^2 S_bias / (2 I_ring^2 df^2)

with S_bias the noise current density of IRING from .noise of the bias block at code 8 into a
replica of the ring's input diode, and alpha = dln f / dln I of the ring core at that current,
from two short transients with IRING and ITAIL both 5% apart. ITAIL's noise is taken as fully
correlated with IRING's, since both come from one reference. The converter's own noise, the VCTRL
source and the supply are left out.
"""
import math
import re
import sys

from itaro import measure, spice

F0 = 800e6
OFFSET = 1e6
ETA = 0.75
CODE = 8
SCALE = 1.05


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


def density_at(path, offset):
    """Noise density at the offset, by log-log interpolation of a wrdata spectrum."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    freq = [float(row[0]) for row in rows]
    density = [float(row[1]) for row in rows]
    if len(freq) < 2 or not freq[0] <= offset <= freq[-1]:
        raise RuntimeError("the noise run does not cover the offset")
    index = max(i for i in range(len(freq) - 1) if freq[i] <= offset)
    ratio = math.log(offset / freq[index]) / math.log(freq[index + 1] / freq[index])
    return math.exp(math.log(density[index]) + ratio * (math.log(density[index + 1]) - math.log(density[index])))


def half(vdd, size, level, iring, name):
    """Charging current and its noise density at the offset, with the input at one rail."""
    lines = ["itaro ring stage noise", spice.includes(top=False, logic=None, cells=False),
             f"vdd vdd 0 {vdd}",
             "* ring bias replica at the bias block's current",
             f"iring vdd vn {iring:.6g}",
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
    amplitude = density_at(spice.workdir() / f"{name}.txt", OFFSET)
    return current, amplitude


def bias_noise(vdd, size):
    """IRING and ITAIL at code 8, and IRING's noise density at the offset."""
    bits = " ".join("vdd" if (CODE >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    lines = ["itaro bias chain noise", spice.includes(top=False, logic=None, cells=False),
             f"vdd vdd 0 {vdd}",
             f"xbias vdd 0 vdd {bits} iring itail ifloor itaro_bias",
             "vsense iring ring_in 0",
             mos("xnd", "ring_in", "ring_in", "0", "0", "nfet_01v8", size["xnd"]),
             "vtail itail tail_in 0",
             mos("xtd", "tail_in", "tail_in", "0", "0", "nfet_01v8", (2.0, 0.5)),
             mos("xfd", "ifloor", "ifloor", "0", "0", "nfet_01v8", (2.0, 0.5)),
             "hsense current 0 vsense 1",
             "* the noise analysis needs an input; this one drives nothing",
             "vquiet quiet 0 dc 0 ac 1",
             "rquiet quiet 0 1k",
             ".control",
             "set num_threads=1",
             "op",
             "let iring = i(vsense)",
             "let itail = i(vtail)",
             "echo \"ring $&iring\"",
             "echo \"tail $&itail\"",
             "noise v(current) vquiet dec 20 100k 10meg",
             "setplot noise1",
             "wrdata bias_noise.txt onoise_spectrum",
             ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", "bias_noise")
    found = {}
    for key in ("ring", "tail"):
        match = re.search(rf"^{key} ([-+0-9.eE]+)$", log, re.M)
        if not match:
            raise RuntimeError(f"the bias run printed no {key} current")
        found[key] = abs(float(match.group(1)))
    return found["ring"], found["tail"], density_at(spice.workdir() / "bias_noise.txt", OFFSET)


def ring_frequency(vdd, iring, itail, name):
    """Frequency of the ring core alone at C = 0.5 with bench currents."""
    lines = [f"itaro ring at {iring * 1e6:.3f} uA", spice.includes(top=False, logic=None, cells=True),
             f"vdd vdd 0 {vdd}",
             f"ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})",
             f"xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1",
             f"iring vdd iring {iring:.6g}",
             f"ifast vdd ifast {itail / 2:.6g}",
             f"islow vdd islow {itail / 2:.6g}",
             "xcore vdd 0 en iring ifast islow n itaro_ring_core",
             mos("xtapp", "tap", "n", "vdd", "vdd", "pfet_01v8", (0.84, 0.18)),
             mos("xtapn", "tap", "n", "0", "0", "nfet_01v8", (0.42, 0.15)),
             ".control", "set num_threads=1", "save v(n)", "tran 10p 60n",
             f"wrdata {name}.txt v(n)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", name)
    data = measure.read_table(spice.workdir() / f"{name}.txt", ["n"])
    return measure.settled_frequency(data["time"], data["n"], vdd / 2, 8, 0.001, start=30e-9)


def main():
    vdd = spice.corner()["vdd"]
    size = stage_sizes()
    iring, itail, bias_density = bias_noise(vdd, size)
    rising = half(vdd, size, 0.0, iring, "stage_rising")
    falling = half(vdd, size, vdd, iring, "stage_falling")
    ratio = sum(amplitude ** 2 / current ** 2 for current, amplitude in (rising, falling)) / 2
    stage = math.pi ** 2 * F0 ** 2 * ratio / (3 * ETA ** 3 * (2 * math.pi * OFFSET) ** 2)
    low = ring_frequency(vdd, iring, itail, "ring_nominal")
    high = ring_frequency(vdd, iring * SCALE, itail * SCALE, "ring_scaled")
    alpha = math.log(high / low) / math.log(SCALE)
    bias = (alpha * F0) ** 2 * bias_density ** 2 / (2 * iring ** 2 * OFFSET ** 2)
    for label, (current, amplitude) in (("rising", rising), ("falling", falling)):
        print(f"{label}_current_ua = {current * 1e6:.3f}")
        print(f"{label}_noise_pa_per_rthz = {amplitude * 1e12:.4f}")
    print(f"iring_ua = {iring * 1e6:.3f}")
    print(f"iring_noise_pa_per_rthz = {bias_density * 1e12:.4f}")
    print(f"alpha = {alpha:.4f}")
    print(f"l_stage_1mhz_dbc = {10 * math.log10(stage):.2f}")
    print(f"l_bias_1mhz_dbc = {10 * math.log10(bias):.2f}")
    print(f"l_1mhz_dbc = {10 * math.log10(stage + bias):.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"phase_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
