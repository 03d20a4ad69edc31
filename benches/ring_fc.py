"""Block run: the drawn ring core's frequency against the mixing ratio C at typical, from its
extracted netlist, with ideal bench currents (IRING 30 uA, ITAIL 20 uA) and the output buffer's
tap as its load."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itaro import measure, spice

RATIOS = [round(0.05 * step, 2) for step in range(1, 20)]


def deck(cell, ratio, name, folder):
    header = spice.header("tt_027C_1v80", folder / "tt_header.spice")
    return f"""ring f(c) {cell} at c = {ratio}
.include {header}
.include {spice.EXTRACTED / (cell + '.spice')}
vdd vdd 0 1.8
ven en_src 0 pwl(0 0 1n 0 1.1n 1.8)
ren en_src en 1k
iring vdd iring 30u
ifast vdd ifast {20 * ratio:.4g}u
islow vdd islow {20 * (1 - ratio):.4g}u
xdut vdd 0 en iring ifast islow n {cell}
cwire n 0 3f
xtapp tap n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtapn tap n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.control
set num_threads=1
save v(n)
tran 10p 90n
wrdata {name}.txt v(n)
.endc
.end
"""


def one(cell, ratio, folder):
    name = f"{cell}_{ratio:.2f}"
    spice.run(deck(cell, ratio, name, folder), name, folder)
    data = measure.read_table(folder / f"{name}.txt", ["n"])
    return measure.settled_frequency(data["time"], data["n"], 0.9, 8, 0.001, start=50e-9)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    missing = [cell for cell in ("itaro_ring_core", "itaro_ring_plain") if not (spice.EXTRACTED / f"{cell}.spice").exists()]
    if missing:
        raise spice.SimulationError(f"no extracted netlist of {', '.join(missing)}: run signoff extract first")
    folder = Path(args.build).resolve() / "blocks" / "ring_fc"
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(cell, ratio) for cell in ("itaro_ring_core", "itaro_ring_plain") for ratio in RATIOS]
    with ThreadPoolExecutor(args.jobs) as pool:
        freqs = list(pool.map(lambda job: one(job[0], job[1], folder), jobs))
    nor, plain = freqs[:len(RATIOS)], freqs[len(RATIOS):]
    lines = ["ring core f(C) at tt, IRING 30 uA, ITAIL 20 uA, extracted layout",
             "   C   nor ring MHz  step MHz   plain ring MHz"]
    for index, ratio in enumerate(RATIOS):
        step = "" if index == 0 else f"{(nor[index] - nor[index - 1]) / 1e6:8.1f}"
        lines.append(f"{ratio:4.2f} {nor[index] / 1e6:13.1f} {step:>9s} {plain[index] / 1e6:16.1f}")
    mid = RATIOS.index(0.5)
    period = [1 / f for f in nor]
    lines.append(f"period at C = 0.5 against the mean of the ends: "
                 f"{100 * (period[mid] / ((period[0] + period[-1]) / 2) - 1):+.2f}%")
    lines.append(f"span from C = 0.05 to 0.95: nor ring {(nor[-1] - nor[0]) / 1e6:.1f} MHz, "
                 f"plain ring {(plain[-1] - plain[0]) / 1e6:.1f} MHz")
    text = "\n".join(lines) + "\n"
    (Path(args.build) / "blocks" / "ring_fc.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"ring f(C) run failed: {error}", file=sys.stderr)
        sys.exit(1)
