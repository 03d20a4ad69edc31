"""Block run: CKOUT frequency at VCTRL = VREF for all 16 band codes at one corner."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folder = Path(args.build).resolve() / "blocks" / f"band_map_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["ITARO_CORNER"] = args.corner
    os.environ["SIGNOFF_DIR"] = str(folder)
    from itaro import spice, vco

    with ThreadPoolExecutor(args.jobs) as pool:
        freqs = list(pool.map(lambda code: vco.frequency_at(code, 0.9, f"code{code:02d}", 60)[0], range(16)))
    lines = [f"band map at {args.corner}, VCTRL = VREF, schematic", "code  f MHz  step %"]
    for code, freq in enumerate(freqs):
        step = "" if code == 0 else f"{100 * (freq / freqs[code - 1] - 1):6.2f}"
        lines.append(f"{code:4d} {freq / 1e6:7.1f} {step}")
    lines.append(f"code 15 over code 0: {freqs[15] / freqs[0]:.3f}")
    text = "\n".join(lines) + "\n"
    (Path(args.build) / "blocks" / f"band_map_{args.corner}.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"band map failed: {error}", file=sys.stderr)
        sys.exit(1)
