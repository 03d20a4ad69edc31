"""The function bench at fast transistors, 1.98 V and 85 C against high resistors and capacitors:
a crossing of the transistor and passive corners that no signed-off corner holds. Signoff runs it
once; the bench drops signoff's corner so that the function bench writes this crossing's own model
header, and keeps signoff's extracted ring core."""
import os
import sys

CROSSING = "ff_085C_1v98_rhigh"


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        os.environ.pop(name, None)
    os.environ["ITARO_CORNER"] = CROSSING
    if not os.environ.get("SIGNOFF_NETLIST"):
        raise RuntimeError("no extracted netlist from signoff")
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import function
    function.main()


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"function crossing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
