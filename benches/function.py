"""Band search, then CKDIV4 at VCTRL = VREF with the best code."""
import sys

from itaro import spice, vco


def main():
    log = open(spice.workdir() / "function.notes", "w")
    best, measured = vco.band_search(log=lambda line: print(line, file=log))
    f_out, f_div4 = measured[best]
    print(f"band_code = {best}")
    print(f"f_vco_mhz = {f_out / 1e6:.3f}")
    print(f"fdiv4_mhz = {f_div4 / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"function bench failed: {error}", file=sys.stderr)
        sys.exit(1)
