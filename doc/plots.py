#!/usr/bin/env python3
"""Datasheet plots from a whole signoff run, the band map block run and the model records."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from itaro import measure  # noqa: E402

CORNERS = {"tt_027C_1v80": "tt, 1.80 V, 27 C", "ss_n40C_1v62": "ss, 1.62 V, -40 C",
           "ff_085C_1v98": "ff, 1.98 V, 85 C", "ss_085C_1v62": "ss, 1.62 V, 85 C",
           "ff_n40C_1v98": "ff, 1.98 V, -40 C"}
SIZE = (5.0, 3.2)


def tuning(run, corner):
    text = (run / "spec" / "tuning" / corner / "tuning.notes").read_text()
    points = re.findall(r"^vctrl (\S+) V: (\S+) MHz$", text, re.M)
    if len(points) < 2:
        raise SystemExit(f"no tuning curve at {corner} in {run}")
    return np.array([[float(v), float(f)] for v, f in points]).T


def save(figure, name, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=100)
    plt.close(figure)


def tuning_plots(run, label):
    figure, axes = plt.subplots(figsize=SIZE)
    gain, gain_axes = plt.subplots(figsize=SIZE)
    for corner, name in CORNERS.items():
        vctrl, freq = tuning(run, corner)
        axes.plot(vctrl, freq, marker=".", label=name)
        gain_axes.plot((vctrl[1:] + vctrl[:-1]) / 2, np.diff(freq) / np.diff(vctrl), marker=".", label=name)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("CKOUT (MHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "tuning_curves.png", f"Tuning with the best band code, {label}")
    gain_axes.axhline(400, color="grey", linestyle="--", linewidth=0.8)
    gain_axes.set_xlabel("VCTRL (V)")
    gain_axes.set_ylabel("Kvco in 50 mV steps (MHz/V)")
    gain_axes.legend(fontsize=7)
    gain_axes.grid(alpha=0.3)
    save(gain, "kvco.png", f"Kvco with the best band code, {label}")


def band_map_plot(blocks, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, name in CORNERS.items():
        path = blocks / f"band_map_{corner}.txt"
        rows = re.findall(r"^\s*(\d+)\s+([\d.]+)", path.read_text(), re.M)
        if len(rows) != 16:
            raise SystemExit(f"{path} does not hold 16 codes")
        codes, freqs = np.array([[int(c), float(f)] for c, f in rows]).T
        axes.plot(codes, freqs, marker=".", label=name)
    axes.axhline(800, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("band code")
    axes.set_ylabel("CKOUT at VCTRL = VREF (MHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "band_map.png", f"Band map, ring core extracted, {label}")


def startup_plot(run, label):
    figure, (wave, freq) = plt.subplots(2, 1, figsize=(5.0, 4.0), sharex=True)
    # the waveform at VCTRL = VREF, and the period of each of the three wakes
    for level in ("0p4", "0p9", "1p4"):
        data = measure.read_table(run / "spec" / "startup" / "tt_027C_1v80" / f"startup_{level}.txt",
                                  ["v_ckout", "v_en"])
        vdd = float(np.max(data["v_en"]))
        edge = measure.crossings(data["time"], data["v_en"], vdd / 2, "rise")[0]
        begin, period = measure.periods(data["time"], data["v_ckout"], vdd / 2, start=edge)
        time = (data["time"] - edge) * 1e9
        if level == "0p9":
            wave.plot(time, data["v_en"], label="EN", linewidth=0.8)
            wave.plot(time, data["v_ckout"], label="CKOUT, VCTRL 0.9 V", linewidth=0.6)
        freq.plot((begin - edge) * 1e9, 1e-6 / period, marker=".", markersize=3, linewidth=0.8,
                  label=f"VCTRL {level.replace('p', '.')} V")
    wave.set_ylabel("V")
    wave.legend(fontsize=7, loc="lower right")
    freq.set_ylabel("1 / period (MHz)")
    freq.set_xlabel("time from the EN edge (ns)")
    freq.set_xlim(-2, 100)
    freq.legend(fontsize=7)
    freq.grid(alpha=0.3)
    save(figure, "startup.png", f"Start-up from the EN edge at typical, {label}")


def technique_plot(run, label):
    text = (run / "spec" / "technique" / "tt_027C_1v80" / "technique.notes").read_text()
    points = re.findall(r"^vctrl (\S+) V: nor ring (\S+) MHz, plain ring (\S+) MHz$", text, re.M)
    if len(points) < 2:
        raise SystemExit(f"no technique points in {run}")
    vctrl, nor, plain = np.array([[float(x) for x in point] for point in points]).T
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(vctrl, nor / nor[len(nor) // 2], marker="o", label="NOR ring")
    axes.plot(vctrl, plain / plain[len(plain) // 2], marker="s", label="plain mixer ring")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("f over f(VREF)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "technique.png", f"NOR ring against the plain mixer ring, typical, {label}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff's folder of a whole run of signoff/itaro.toml")
    parser.add_argument("--label", required=True, help="the run's name, printed on each plot")
    parser.add_argument("--blocks", help="folder of a band map run at every corner above; without it the band map "
                        "is not drawn")
    parser.add_argument("--blocks-label", help="the band map run's name")
    args = parser.parse_args()
    run = Path(args.run)
    tuning_plots(run, args.label)
    if args.blocks:
        if not args.blocks_label:
            parser.error("--blocks needs --blocks-label")
        band_map_plot(Path(args.blocks), args.blocks_label)
    startup_plot(run, args.label)
    technique_plot(run, args.label)


if __name__ == "__main__":
    main()
