"""Block run: the IRING that the drawn ring core needs for 800 MHz at one corner, against the IRING
that the bias block gives at code 8, or the spread of that ratio over the corners."""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

TARGET_MHZ = 800.0
IRING_UA = (10.0, 14.0, 20.0, 28.0, 40.0, 56.0, 80.0)
CMIX = 0.5
LOCKED = ("tt_027C_1v80", "ss_n40C_1v62", "ff_085C_1v98", "ss_085C_1v62", "ff_n40C_1v98")
STOP_NS = 100


def ring_deck(ratio, floor):
    """The ring core and output buffer on bench currents, stepped through IRING_UA by alterparam,
    with ITAIL and the slow half's floor in the bias block's own proportions."""
    from itaro import spice, vco
    middle = spice.corner()["vdd"] / 2
    lines = ["itaro ring need", spice.includes(top=False, logic=None), f".param iring={IRING_UA[0]}u",
             "vdd vdd 0 {vdd}", "vbench vb 0 {vdd}", "ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})",
             "xenbuf en_src 0 0 vb vb en sky130_fd_sc_hd__buf_2", "iring vdd iring {iring}",
             f"ifast vdd ifast {{iring * {ratio * CMIX:.6g}}}",
             f"islow vdd islow {{iring * {ratio * (1 - CMIX) + floor:.6g}}}",
             "xcore vdd 0 en iring ifast islow n itaro_ring_core", "cwn n 0 3f",
             "xoutbuf vdd 0 en 0 n ckout ckdiv2 ckdiv4 ckcnt itaro_outbuf"] + vco.output_loads()
    control = ["save v(ckout)"]
    for index, current in enumerate(IRING_UA):
        if index:
            control += [f"alterparam iring={current}u", "reset"]
        control += [f"tran 10p {STOP_NS}n", f"let a{index} = -1", f"let b{index} = -1",
                    f"meas tran a{index} when v(ckout)={middle:g} rise=8",
                    f"meas tran b{index} when v(ckout)={middle:g} rise=28",
                    f"let f{index} = 20 / (b{index} - a{index}) / 1e6", f'echo "f{index} = $&f{index}"']
    return "\n".join(lines + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def measure(corner, build):
    folder = Path(build).resolve() / "blocks" / f"band_law_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["ITARO_CORNER"] = corner
    os.environ["SIGNOFF_DIR"] = str(folder)
    from itaro import spice
    os.environ["SIGNOFF_NETLIST"] = str(spice.drawn_netlist(folder))
    sys.path.insert(0, str(spice.ROOT / "benches"))
    import model

    iring, itail, floor = model.bias_currents([8])[8]
    log = spice.run(ring_deck(itail / iring, floor / iring), "ring_need")
    found = spice.values(log, [f"f{index}" for index in range(len(IRING_UA))])
    freqs = np.array([found[f"f{index}"] for index in range(len(IRING_UA))])
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise spice.SimulationError(f"the ring's frequency does not rise with IRING at {corner}")
    if not freqs[0] < TARGET_MHZ < freqs[-1]:
        raise spice.SimulationError(f"{TARGET_MHZ} MHz lies outside the IRING sweep at {corner}")
    need = math.exp(np.interp(math.log(TARGET_MHZ), np.log(freqs), np.log(IRING_UA)))
    lines = [f"band law at {corner}, ring core extracted, other blocks schematic, C = {CMIX}",
             "iring uA  f MHz"] + [f"{current:7.1f} {freq:7.1f}" for current, freq in zip(IRING_UA, freqs)]
    lines += [f"need {need:.2f} uA", f"bias {iring * 1e6:.2f} uA", f"ratio {iring * 1e6 / need:.4f}"]
    text = "\n".join(lines) + "\n"
    (Path(build) / "blocks" / f"band_law_{corner}.txt").write_text(text)
    print(text, end="")


def read_table(path):
    """Need, bias current and ratio of one corner's table; a missing or garbled table is an error."""
    if not path.exists():
        raise ValueError(f"{path} is missing: run the band law at that corner first")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] in ("need", "bias", "ratio"):
            found[words[0]] = float(words[1])
    if sorted(found) != ["bias", "need", "ratio"] or min(found.values()) <= 0:
        raise ValueError(f"{path} does not hold the need, the bias current and their ratio")
    return found


def spread(corners, build):
    tables = {corner: read_table(Path(build) / "blocks" / f"band_law_{corner}.txt") for corner in corners}
    lines = ["corner                need (uA)  bias at code 8 (uA)  bias over need"]
    for corner, table in tables.items():
        lines.append(f"{corner:20s}  {table['need']:8.2f}  {table['bias']:8.2f}            {table['ratio']:.3f}")
    for label, keys in (("signed-off corners", [c for c in corners if c in LOCKED]), ("all corners", corners)):
        ratios = [tables[corner]["ratio"] for corner in keys]
        lines.append(f"spread of bias over need, {label}: {max(ratios) / min(ratios):.3f}")
    text = "\n".join(lines) + "\n"
    (Path(build) / "blocks" / "band_law_spread.txt").write_text(text)
    print(text, end="")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--all", action="store_true", help="every corner of itaro.spice, in parallel")
    parser.add_argument("--spread", action="store_true")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    from itaro.spice import CORNERS
    if args.all:
        running, failed = [], []
        for corner in CORNERS:
            while len(running) >= args.jobs:
                process = running.pop(0)
                if process.wait():
                    failed.append(process.args[-1])
            running.append(subprocess.Popen([sys.executable, __file__, "--build", args.build, "--corner", corner]))
        failed += [process.args[-1] for process in running if process.wait()]
        if failed:
            raise RuntimeError(f"the band law failed at {', '.join(failed)}")
        spread(list(CORNERS), args.build)
    elif args.spread:
        spread(list(CORNERS), args.build)
    elif args.corner:
        measure(args.corner, args.build)
    else:
        parser.error("give --corner NAME, --all or --spread")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"band law failed: {error}", file=sys.stderr)
        sys.exit(1)
