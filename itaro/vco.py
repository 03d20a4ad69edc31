import math

from . import measure, spice

TARGET_HZ = 800e6
NOMINAL_CODE = 8
# mean frequency step from code to code at typical, for the first guess of the search
STEP_RATIO = 1.04

# ring nodes set at t = 0 so the ring starts in mid-swing (n low, the chains settled behind it)
RING_START = {"n": 0, "f1": 1, "s1": 1, "s2": 0, "s3": 1, "z": 1, "d": 1}


def sources(vdd, band, vctrl, en="dc", test_en=0.0, win_long=0.0, ref_clk=None):
    """Bench sources and loads around one itaro_vco instance, as SPICE lines.

    Digital inputs reach the macro through kit buffers on the bench supply, analog
    inputs through their source resistance, and every output drives its next stage.
    """
    lines = [f"vdd vdd 0 {vdd}", f"vbench vb 0 {vdd}"]

    def digital(name, spec):
        lines.append(f"v{name} {name}_src 0 {spec}")
        lines.append(f"x{name}_buf {name}_src 0 0 vb vb {name} sky130_fd_sc_hd__buf_1")

    if en == "dc":
        digital("en", f"{vdd}")
    else:
        digital("en", en)
    for bit in range(4):
        digital(f"band{bit}", f"{vdd if (band >> bit) & 1 else 0}")
    digital("test_en", test_en if isinstance(test_en, str) else f"{test_en}")
    digital("win_long", f"{win_long}")
    digital("ref_clk", ref_clk or "0")
    lines.append(f"vvctrl vctrl_src 0 {vctrl}")
    lines.append("rvctrl vctrl_src vctrl 10k")
    for name, value in (("vref", 0.9), ("vtlo", 0.4), ("vthi", 1.4)):
        lines.append(f"v{name} {name}_src 0 {value}")
        lines.append(f"r{name} {name}_src {name} 1k")
    counts = " ".join(f"count{bit}" for bit in range(11, -1, -1))
    lines.append("xvco vdd 0 en band3 band2 band1 band0 vctrl vref vtlo vthi test_en win_long ref_clk "
                 f"ckout ckdiv2 ckdiv4 {counts} valid phase itaro_vco")
    lines += output_loads()
    for name in [f"count{bit}" for bit in range(12)] + ["valid", "phase"]:
        lines.append(f"cload_{name} {name} 0 5f")
    return lines


def output_loads():
    """CKOUT and the divided outputs loaded by kit inverters and wiring, on the bench supply vb."""
    lines = ["xload_ckout ckout 0 0 vb vb ckout_b sky130_fd_sc_hd__inv_4", "cload_ckout ckout 0 20f"]
    for name in ("ckdiv2", "ckdiv4"):
        lines += [f"xload_{name} {name} 0 0 vb vb {name}_b sky130_fd_sc_hd__inv_2", f"cload_{name} {name} 0 10f"]
    return lines


def ring_start(vdd, prefix="xvco.xcore"):
    # n is the top level's net, the others lie inside the ring core
    top = prefix.rsplit(".", 1)[0]
    values = " ".join(f"v({top if node == 'n' else prefix}.{node})={vdd * level:g}"
                      for node, level in RING_START.items())
    return f".ic {values}"


def plain_top():
    """The top level with the plain mixer ring in the ring core's place, written beside the run."""
    text = (spice.ROOT / "ip" / "itaro_vco.spice").read_text()
    text = text.replace(".subckt itaro_vco ", ".subckt itaro_vco_plain ")
    text = text.replace(" itaro_ring_core\n", " itaro_ring_plain\n")
    path = spice.workdir() / "itaro_vco_plain.spice"
    path.write_text(text)
    return path


def run_oscillating(name, band, vctrl, tstop_ns, record, extra=(), logic="cosim", start=True,
                    en="dc", plain=False, step="10p"):
    """One transient of the whole VCO, started in oscillation unless start is False."""
    vdd = spice.corner()["vdd"]
    body = [f"itaro {name}", spice.includes(logic=logic)]
    lines = sources(vdd, band, vctrl, en=en)
    if plain:
        body.append(f".include {plain_top()}")
        lines = [line.replace(" itaro_vco", " itaro_vco_plain") if line.startswith("xvco ") else line
                 for line in lines]
    body += lines
    body += list(extra)
    if start:
        body.append(ring_start(vdd))
    table = f"{name}.txt"
    body += [".control", "set num_threads=1",
             f"save {' '.join(record)}",
             f"tran {step} {tstop_ns}n",
             f"wrdata {table} {' '.join(record)}",
             ".endc", ".end"]
    spice.run("\n".join(body) + "\n", name)
    columns = [_column(item) for item in record]
    return measure.read_table(spice.workdir() / table, columns)


def _column(item):
    return item.replace("(", "_").replace(")", "").replace("#", "_").replace(".", "_")


def mean_frequency(time, value, level, start, least):
    """Frequency over every whole period after start; at least `least` periods are required."""
    begin, period = measure.periods(time, value, level, start=start)
    if period.size < least:
        raise measure.MeasureError(f"only {period.size} whole periods after {start * 1e9:g} ns, {least} needed")
    return period.size / float(period.sum())


def frequency_at(band, vctrl, name, tstop_ns=30):
    """CKOUT and CKDIV4 frequency over the last part of one transient."""
    vdd = spice.corner()["vdd"]
    data = run_oscillating(name, band, vctrl, tstop_ns, ["v(ckout)", "v(ckdiv4)"])
    # the ring starts in mid-swing with its bias already settled, so 5 ns is enough to discard
    start = 5e-9
    f_out = mean_frequency(data["time"], data["v_ckout"], vdd / 2, start, 6)
    f_div4 = mean_frequency(data["time"], data["v_ckdiv4"], vdd / 2, start, 1)
    return f_out, f_div4


def band_search(vctrl=0.9, log=None, run=None):
    """Code whose CKOUT frequency at vctrl is nearest the target, in at most four runs.

    The first run is at the middle code. The second is the code that the mean frequency step
    predicts, and the third the code that the step seen between those two predicts. A fourth
    run takes a code between the nearest measured codes below and above the target, where
    they are not adjacent. run(code,
    vctrl, name) returns the CKOUT and CKDIV4 frequencies, a transient of the whole VCO unless
    given.
    """
    run = run or frequency_at
    measured = {}

    def measure_code(code):
        measured[code] = run(code, vctrl, f"band{code:02d}")
        if log:
            log(f"code {code}: {measured[code][0] / 1e6:.1f} MHz")
        return measured[code][0]

    def nearest(code, freq, ratio):
        return min(15, max(0, code + round(math.log(TARGET_HZ / freq) / math.log(ratio))))

    first = measure_code(NOMINAL_CODE)
    second_code = nearest(NOMINAL_CODE, first, STEP_RATIO)
    if second_code != NOMINAL_CODE:
        second = measure_code(second_code)
        ratio = (second / first) ** (1.0 / (second_code - NOMINAL_CODE))
        if ratio > 1.0:
            third_code = nearest(second_code, second, ratio)
            if third_code not in measured:
                measure_code(third_code)
    # one more run where the nearest codes below and above the target are still apart, since the
    # step varies along the DAC and the third guess can jump past the best code
    below = [code for code in measured if measured[code][0] < TARGET_HZ]
    above = [code for code in measured if measured[code][0] >= TARGET_HZ]
    if below and above:
        low = max(below, key=lambda code: measured[code][0])
        high = min(above, key=lambda code: measured[code][0])
        if high - low > 1:
            ratio = (measured[high][0] / measured[low][0]) ** (1.0 / (high - low))
            guess = low + round(math.log(TARGET_HZ / measured[low][0]) / math.log(ratio))
            guess = min(high - 1, max(low + 1, guess))
            if guess not in measured:
                measure_code(guess)
    best = min(measured, key=lambda code: abs(measured[code][0] - TARGET_HZ))
    return best, measured


def tuning_curve(band, levels, name, plain=False, hold_ns=50.0, first_ns=80.0, count=8, tolerance=0.001):
    """CKOUT frequency at each VCTRL level of one staircase transient.

    Each level is held for hold_ns. Its frequency is the mean of its last count periods, and the
    count periods before them must agree with it within tolerance, or the run fails, so a level
    that still lags its step gives no value.
    """
    vdd = spice.corner()["vdd"]
    starts = [0.0] + [first_ns + hold_ns * index for index in range(len(levels) - 1)]
    ends = [first_ns + hold_ns * index for index in range(len(levels))]
    points = []
    for index, level in enumerate(levels):
        if index:
            points.append(f"{starts[index]:.5g}n {levels[index - 1]:.5g}")
            points.append(f"{starts[index] + 0.05:.5g}n {level:.5g}")
        else:
            points.append(f"0 {level:.5g}")
    points.append(f"{ends[-1]:.5g}n {levels[-1]:.5g}")
    source = "pwl(" + " ".join(points) + ")"
    # a 20 ps step reads 0.15% low against 10 ps at typical, the same at every level
    data = run_oscillating(name, band, source, ends[-1], ["v(ckout)"], plain=plain, step="20p")
    freqs = []
    for index in range(len(levels)):
        freqs.append(measure.settled_frequency(data["time"], data["v_ckout"], vdd / 2, count, tolerance,
                                               start=starts[index] * 1e-9, stop=ends[index] * 1e-9))
    return freqs
