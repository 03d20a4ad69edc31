"""Real-number model against the transistors: block tables at this corner, the model in Icarus,
and the whole VCO at VCTRL = VREF with the best band code."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from itaro import measure, spice, vco

sys.path.insert(0, str(spice.ROOT / "benches"))
import bias_dac  # noqa: E402

RATIOS = tuple(round(0.05 * step, 2) for step in range(1, 20))
LEVELS = [round(0.4 + 0.05 * step, 3) for step in range(21)]
VREF = 0.9
EN_NS = 1.0
RING_STOP_NS = 60.0
MODEL = spice.ROOT / "model" / "itaro_vco_model.sv"
RTL = spice.ROOT / "rtl" / "itaro_test.sv"
SWEEP = spice.ROOT / "benches" / "model_sweep.sv"


def block_deck(title, body, control):
    return "\n".join([title, spice.includes(top=False, logic=None), body, ".control", "set num_threads=1",
                      control, ".endc", ".end", ""])


def bias_currents(codes):
    """IRING, ITAIL and the slow half's floor at each code, each line loaded by the input that it
    feeds."""
    body = ["vsupply vdd 0 {vdd}", "vhigh high 0 {vdd}", "vref_source vref_drive 0 0.9",
            "rref vref_drive vref_in 1k", "ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})", "ren en_drive en 1k"]
    control = ["save " + " ".join(f"i(vring_c{code}) i(vtail_c{code}) i(vfloor_c{code})" for code in codes),
               "tran 0.1n 200n 0 0.5n"]
    for code in codes:
        copy = f"c{code}"
        body.append(bias_dac.instance(code, copy, f"iring_{copy}", f"itail_{copy}").rstrip("\n"))
        body.append(bias_dac.input_load(f"iring_{copy}", copy, "ring").rstrip("\n"))
        body.append(bias_dac.input_load(f"itail_{copy}", copy, "tail").rstrip("\n"))
        control += [f"meas tran ring{code} avg i(vring_c{code}) from=150n to=200n",
                    f"meas tran tail{code} avg i(vtail_c{code}) from=150n to=200n",
                    f"meas tran floor{code} avg i(vfloor_c{code}) from=150n to=200n",
                    f'echo "ring{code} = $&ring{code}"', f'echo "tail{code} = $&tail{code}"',
                    f'echo "floor{code} = $&floor{code}"']
    log = spice.run(block_deck("itaro bias currents", "\n".join(body), "\n".join(control)), "bias_currents")
    names = [f"{line}{code}" for code in codes for line in ("ring", "tail", "floor")]
    found = spice.values(log, names)
    table = {code: (found[f"ring{code}"], found[f"tail{code}"], found[f"floor{code}"]) for code in codes}
    if any(min(currents) <= 0 for currents in table.values()):
        raise spice.SimulationError("a bias line carries no current")
    return table


def bias_settle():
    """EN edge to a settled reference, from the bias start-up deck."""
    text = (spice.ROOT / "benches" / "bias_start.sp").read_text()
    title, body = text.split("\n", 1)
    body, count = re.subn(r"^\.include .*itaro_bias\.spice$", "", body, flags=re.M)
    if count != 1:
        raise spice.SimulationError("the bias start-up deck has no single include of the bias block")
    log = spice.run(title + "\n" + spice.includes(top=False, logic=None) + "\n" + body, "bias_start")
    return spice.values(log, ["settle_ns"])["settle_ns"]


def converter_curve(itail):
    """C against VIN - VREF at the code's tail current, on the converter's own bench and loads."""
    text = (spice.ROOT / "benches" / "converter_cvin.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.split("\n.control", 1)[0]
    body, count = re.subn(r"^\.param itail_bench = \S+$", f".param itail_bench = {itail:.5g}", body, flags=re.M)
    if count != 1:
        raise spice.SimulationError("the converter deck has no single itail_bench parameter")
    vdd = spice.corner()["vdd"]
    control = ["save i(vmeas_fast) i(vmeas_slow)", f"dc vctrl_src 0 {vdd:g} 0.01",
               "let mix = i(vmeas_fast) / (i(vmeas_fast) + i(vmeas_slow))", "wrdata converter.txt mix"]
    spice.run(block_deck(title, body, "\n".join(control)), "converter")
    data = measure.read_table(spice.workdir() / "converter.txt", ["mix"])
    if not np.all((data["mix"] > 0) & (data["mix"] < 1)):
        raise spice.SimulationError("the converter's ratio leaves 0 to 1")
    return data["time"] - VREF, data["mix"]


def ring_lines(iring, itail, ifloor, cmix):
    """The ring core on bench currents at one band code, loaded by the output buffer."""
    return [".param cmix=" + f"{cmix:.4g}", "vdd vdd 0 {vdd}", "vbench vb 0 {vdd}",
            f"ven en_src 0 pwl(0 0 {EN_NS}n 0 {EN_NS + 0.1}n {{vdd}})",
            "xenbuf en_src 0 0 vb vb en sky130_fd_sc_hd__buf_2",
            f"iring vdd iring {iring:.5g}", f"ifast vdd ifast {{{itail:.5g} * cmix}}",
            f"islow vdd islow {{{itail:.5g} * (1 - cmix) + {ifloor:.5g}}}",
            "xcore vdd 0 en iring ifast islow n itaro_ring_core", "cwn n 0 3f",
            "xoutbuf vdd 0 en 0 n ckout ckdiv2 ckdiv4 ckcnt itaro_outbuf"] + vco.output_loads()


def ring_curve(code, iring, itail, ifloor, stop_ns=RING_STOP_NS, ratios=RATIOS):
    """f of the ring core against C, twelve periods after the first twelve at each ratio."""
    middle = spice.corner()["vdd"] / 2
    control = ["save v(n)"]
    for index, cmix in enumerate(ratios):
        if index:
            control += [f"alterparam cmix={cmix:g}", "reset"]
        control += [f"tran 10p {stop_ns:g}n", f"let a{index} = -1", f"let b{index} = -1",
                    f"meas tran a{index} when v(n)={middle:g} rise=12",
                    f"meas tran b{index} when v(n)={middle:g} rise=24",
                    f"let f{index} = 12 / (b{index} - a{index}) / 1e6", f'echo "f{index} = $&f{index}"']
    deck = block_deck(f"itaro ring core f(C) at code {code}", "\n".join(ring_lines(iring, itail, ifloor, ratios[0])),
                      "\n".join(control))
    log = spice.run(deck, f"ring_code{code:02d}")
    found = spice.values(log, [f"f{index}" for index in range(len(ratios))])
    freqs = [found[f"f{index}"] for index in range(len(ratios))]
    if min(freqs) <= 0:
        raise spice.SimulationError(f"the ring at code {code} gives no frequency at some ratio")
    return list(ratios), freqs


def ring_settle(iring, itail, ifloor, cmix):
    """EN edge to every period within 2% of settled, ring core on bench currents."""
    control = ["save v(n) v(en)", "tran 10p 120n", "wrdata ring_start.txt v(n) v(en)"]
    spice.run(block_deck("itaro ring core start-up", "\n".join(ring_lines(iring, itail, ifloor, cmix)),
                         "\n".join(control)), "ring_start")
    data = measure.read_table(spice.workdir() / "ring_start.txt", ["v_n", "v_en"])
    vdd = spice.corner()["vdd"]
    edge = measure.crossings(data["time"], data["v_en"], vdd / 2, "rise")[0]
    return measure.settling_time(data["time"], data["v_n"], vdd / 2, edge, 0.02, 16) * 1e9


def write_parameters(path, startup_ns, settle_ns, vdiff, ratio, rings):
    lines = [f"corner {spice.corner()['name']}", f"startup_ns {startup_ns:.4f}", f"settle_ns {settle_ns:.4f}"]
    lines += [f"cvin {x:.4f} {c:.6f}" for x, c in zip(vdiff, ratio)]
    for code in sorted(rings):
        lines += [f"fc {code} {c:.4f} {f:.4f}" for c, f in zip(*rings[code])]
    path.write_text("\n".join(lines) + "\n")


def run_model(parameters, code, levels, name, work=None):
    """f of the model at each VCTRL level, from its CKOUT edges in Icarus."""
    work = work or spice.workdir()
    binary = work / f"{name}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_sweep", "-o", str(binary),
                                  str(SWEEP), str(MODEL), str(RTL)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {compile_run.stderr.strip()}")
    plusargs = [f"+params={parameters}", f"+band={code}", f"+vref={VREF}"]
    plusargs += [f"+levels={len(levels)}"] + [f"+level{index}={level}" for index, level in enumerate(levels)]
    sim = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or "FATAL" in sim.stdout + sim.stderr:
        raise spice.SimulationError(f"the model run failed (see {work / (name + '.log')})")
    freqs = {}
    for line in sim.stdout.splitlines():
        match = re.fullmatch(r"level (\S+) (\S+)", line.strip())
        if match:
            freqs[round(float(match.group(1)), 3)] = float(match.group(2))
    if sorted(freqs) != sorted(round(level, 3) for level in levels):
        raise spice.SimulationError("the model run did not report every level")
    return [freqs[round(level, 3)] for level in levels]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", choices=("best", "all"), default="best",
                        help="ring tables at the best code only, or at every code for the model's records")
    args = parser.parse_args()
    work = spice.workdir()
    notes = open(work / "model.notes", "w")

    with ThreadPoolExecutor(max_workers=3) as pool:
        search = pool.submit(vco.band_search, log=lambda line: print(line, file=notes))
        currents = pool.submit(bias_currents, list(range(16)))
        bias_ns = pool.submit(bias_settle)
        best, measured = search.result()
        currents = currents.result()
        codes = list(range(16)) if args.codes == "all" else [best]
        iring, itail, ifloor = currents[best]
        curve = pool.submit(converter_curve, itail)
        rings = {best: pool.submit(ring_curve, best, *currents[best])}
        vdiff, ratio = curve.result()
        # The other codes are taken over the converter's own range of C alone, because at ff the
        # ring at code 0 stops beyond C = 0.9, and as they run down to about 300 MHz their runs
        # are longer.
        span = [float(ratio.min())] + [r for r in RATIOS if ratio.min() < r < ratio.max()] + [float(ratio.max())]
        for code in codes:
            if code != best:
                rings[code] = pool.submit(ring_curve, code, *currents[code], 2 * RING_STOP_NS, span)
        c_mid = float(np.interp(0.0, vdiff, ratio))
        ring_ns = pool.submit(ring_settle, iring, itail, ifloor, c_mid)
        rings = {code: future.result() for code, future in rings.items()}
        startup_ns = bias_ns.result() + ring_ns.result()

    parameters = work / "itaro_vco_model.params"
    write_parameters(parameters, startup_ns, 0.0, vdiff, ratio, rings)
    model_f = run_model(parameters, best, LEVELS, "model_sweep")
    f_mid = model_f[LEVELS.index(VREF)]
    f_transistor = measured[best][0] / 1e6
    kvco = measure.kvco(LEVELS, model_f)

    print(f"band = {best}", file=notes)
    print(f"iring_ua = {iring * 1e6:.3f}, itail_ua = {itail * 1e6:.3f}, ifloor_ua = {ifloor * 1e6:.3f}, "
          f"c_vref = {c_mid:.4f}", file=notes)
    for level, freq in zip(LEVELS, model_f):
        print(f"model {level:.2f} V {freq:.2f} MHz", file=notes)
    notes.close()
    print(f"band_code = {best}")
    print(f"f_transistor_mhz = {f_transistor:.3f}")
    print(f"f_mid_mhz = {f_mid:.3f}")
    print(f"f_mid_error_pct = {abs(f_mid - f_transistor) / f_transistor * 100:.3f}")
    print(f"f_low_mhz = {min(model_f):.3f}")
    print(f"f_high_mhz = {max(model_f):.3f}")
    print(f"kvco_max_mhz_per_v = {kvco:.2f}")
    print(f"startup_ns = {startup_ns:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
