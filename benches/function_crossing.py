"""Band search, then CKDIV4 at VCTRL = VREF with the best code, at fast transistors, 1.98 V and
85 C against high resistors and capacitors: a crossing of the transistor and passive corners that
no signed-off corner holds. Signoff runs it once; the bench writes that crossing's own model header
and takes signoff's extracted ring core."""
import os
import sys

CROSSING = "ff_085C_1v98_rhigh"


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        os.environ.pop(name, None)
    os.environ["ITARO_CORNER"] = CROSSING
    from itaro import spice, vco
    if not os.environ.get("SIGNOFF_NETLIST"):
        raise spice.SimulationError("no extracted netlist from signoff")
    log = open(spice.workdir() / "function_crossing.notes", "w")
    print(f"crossing {CROSSING}", file=log)
    best, measured = vco.band_search(log=lambda line: print(line, file=log))
    f_out, f_div4 = measured[best]
    print(f"band_code = {best}")
    print(f"f_vco_mhz = {f_out / 1e6:.3f}")
    print(f"fdiv4_mhz = {f_div4 / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"function crossing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
