"""Tuning span of the NOR ring over that of the plain mixer ring, same cells and band code."""
import sys

from itaro import spice, vco

LEVELS = [0.4, 0.9, 1.4]


def main():
    log = open(spice.workdir() / "technique.notes", "w")
    best, measured = vco.band_search(log=lambda line: print(line, file=log))
    nor = vco.tuning_curve(best, LEVELS, "nor_ring")
    plain = vco.tuning_curve(best, LEVELS, "plain_ring", plain=True)
    for level, f_nor, f_plain in zip(LEVELS, nor, plain):
        print(f"vctrl {level:.2f} V: nor ring {f_nor / 1e6:.2f} MHz, plain ring {f_plain / 1e6:.2f} MHz", file=log)
    span_nor = max(nor) - min(nor)
    span_plain = max(plain) - min(plain)
    print(f"band_code = {best}")
    print(f"span_nor_mhz = {span_nor / 1e6:.3f}")
    print(f"span_plain_mhz = {span_plain / 1e6:.3f}")
    print(f"span_ratio = {span_nor / span_plain:.4f}")
    # each span over its own f(VREF), since the plain ring runs about 1.6 times faster
    print(f"relative_span_nor = {span_nor / nor[1]:.4f}")
    print(f"relative_span_plain = {span_plain / plain[1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"technique bench failed: {error}", file=sys.stderr)
        sys.exit(1)
