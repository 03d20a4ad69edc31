"""Block run: CKOUT frequency at VCTRL = VREF for all 16 band codes at one corner, or the spread
of those tables over the corners."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TARGET_MHZ = 800.0
CENTRE_STEPS = (11, 12, 13, 14)


def measure(corner, build, jobs, schematic):
    folder = Path(build).resolve() / "blocks" / f"band_map_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["ITARO_CORNER"] = corner
    os.environ["SIGNOFF_DIR"] = str(folder)
    from itaro import spice, vco

    if not schematic:
        os.environ["SIGNOFF_NETLIST"] = str(spice.drawn_netlist(folder))

    with ThreadPoolExecutor(jobs) as pool:
        freqs = list(pool.map(lambda code: vco.frequency_at(code, 0.9, f"code{code:02d}", 60)[0], range(16)))
    given = os.environ.get("SIGNOFF_NETLIST")
    view = ("ring core extracted, other blocks schematic" if not schematic else
            f"netlists of {given}" if given else "schematic")
    lines = [f"band map at {corner}, VCTRL = VREF, {view}", "code  f MHz  step %"]
    for code, freq in enumerate(freqs):
        step = "" if code == 0 else f"{100 * (freq / freqs[code - 1] - 1):6.2f}"
        lines.append(f"{code:4d} {freq / 1e6:7.1f} {step}")
    lines.append(f"code 15 over code 0: {freqs[15] / freqs[0]:.3f}")
    text = "\n".join(lines) + "\n"
    (Path(build) / "blocks" / f"band_map_{corner}.txt").write_text(text)
    print(text, end="")


def read_table(path):
    """The 16 frequencies (MHz) of one band map table; a missing or garbled table is an error."""
    if not path.exists():
        raise ValueError(f"{path} is missing: run the band map at that corner first")
    freqs = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].isdigit():
            freqs[int(words[0])] = float(words[1])
    if sorted(freqs) != list(range(16)) or min(freqs.values()) <= 0:
        raise ValueError(f"{path} does not hold a frequency for each of the 16 codes")
    return [freqs[code] for code in range(16)]


def read_view(path):
    """The netlists named on the first line of one band map table."""
    first = path.read_text().splitlines()[0]
    return first.split("VCTRL = VREF, ", 1)[-1]


def bracket(freqs, target=TARGET_MHZ):
    """The two codes whose frequencies enclose the target, or the end that it lies beyond."""
    if target < freqs[0]:
        return "below code 0"
    if target > freqs[15]:
        return "above code 15"
    for code in range(15):
        if freqs[code] <= target <= freqs[code + 1]:
            return f"codes {code} and {code + 1}"
    raise ValueError("the band map is not monotonic around the target")


def spread(corners, build):
    tables = {corner: read_table(Path(build) / "blocks" / f"band_map_{corner}.txt") for corner in corners}
    views = {read_view(Path(build) / "blocks" / f"band_map_{corner}.txt") for corner in corners}
    if len(views) != 1:
        raise ValueError("the band map tables come from different netlists")
    lines = [f"band map spread over {', '.join(corners)}, VCTRL = VREF, {views.pop()}",
             "corner                code 0   code 8  code 15  (MHz)  15 over 0  largest step, codes 10 to 14"
             " and elsewhere (%)  800 MHz between"]
    for corner, freqs in tables.items():
        steps = {code: 100 * (freqs[code] / freqs[code - 1] - 1) for code in range(1, 16)}
        centre = max(steps[code] for code in CENTRE_STEPS)
        outer = max(step for code, step in steps.items() if code not in CENTRE_STEPS)
        lines.append(f"{corner:20s} {freqs[0]:7.1f}  {freqs[8]:7.1f}  {freqs[15]:7.1f}         "
                     f"{freqs[15] / freqs[0]:6.3f}     {centre:5.2f}  {outer:5.2f}     {bracket(freqs)}")
    ratios = []
    for code in range(16):
        values = [freqs[code] for freqs in tables.values()]
        ratios.append(max(values) / min(values))
    lines.append("fixed-code spread, largest over smallest frequency: "
                 + " ".join(f"{ratio:.2f}" for ratio in ratios))
    worst = max(range(16), key=lambda code: ratios[code])
    lines.append(f"spread at code 8: {ratios[8]:.3f}, largest {ratios[worst]:.3f} at code {worst}")
    text = "\n".join(lines) + "\n"
    (Path(build) / "blocks" / "band_map_spread.txt").write_text(text)
    print(text, end="")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--spread", action="store_true")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true",
                        help="the ring core's schematic in place of its extracted layout")
    args = parser.parse_args()
    if args.spread:
        from itaro.spice import CORNERS
        spread(list(CORNERS), args.build)
    elif args.corner:
        measure(args.corner, args.build, args.jobs, args.schematic)
    else:
        parser.error("give --corner NAME or --spread")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"band map failed: {error}", file=sys.stderr)
        sys.exit(1)
