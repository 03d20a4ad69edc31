#!/usr/bin/env python3
"""Write the d_cosim view of the test logic, running the compiled RTL in Icarus."""

import argparse
import os

INPUTS = ["ref_clk", "en", "test_en", "win_long", "ckcnt"]
OUTPUTS = ["tsel1", "tsel0"] + [f"count{bit}" for bit in range(11, -1, -1)] + ["valid", "phase"]


def wrapper(vvp):
    lines = [
        "* test logic as a d_cosim view, generated from rtl/itaro_test.sv",
        "",
        f".subckt itaro_test vdd vss {' '.join(INPUTS + OUTPUTS)}",
        "",
        "* input loads",
    ]
    for name in INPUTS:
        lines.append(f"xin_{name} {name} vss vss vdd vdd {name}_buf sky130_fd_sc_hd__buf_1")

    lines += [
        "",
        "* bridges are referred to ground, so vss must be the bench ground",
        "ain [ " + " ".join(f"{name}_buf" for name in INPUTS) + " ]",
        "+ [ " + " ".join(f"{name}_d" for name in INPUTS) + " ] itaro_test_in",
        ".model itaro_test_in adc_bridge in_low={vdd/2} in_high={vdd/2}",
        "+ rise_delay=10p fall_delay=10p",
        "",
        "* rtl in icarus",
        "* the output delay stands for the clock-to-output time of a kit flip-flop at tt",
        "alogic [ " + " ".join(f"{name}_d" for name in INPUTS) + " ]",
        "+ [ " + " ".join(f"{name}_d" for name in OUTPUTS) + " ] itaro_test_rtl",
        f'.model itaro_test_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p',
        "",
        "aout [ " + " ".join(f"{name}_d" for name in OUTPUTS) + " ]",
        "+ [ " + " ".join(f"{name}_a" for name in OUTPUTS) + " ] itaro_test_out",
        ".model itaro_test_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}",
        "+ t_rise=50p t_fall=50p",
        "",
        "* output drivers",
    ]
    for name in OUTPUTS:
        lines.append(f"xout_{name} {name}_a vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += [".ends", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vvp", help="compiled RTL")
    parser.add_argument("output", help="SPICE subcircuit to write")
    args = parser.parse_args()

    vvp = os.path.abspath(args.vvp)
    if not os.path.isfile(vvp):
        raise SystemExit(f"{vvp} does not exist")
    if '"' in vvp or " " in vvp:
        raise SystemExit(f"{vvp} cannot be quoted in a .model line")
    with open(args.output, "w") as out:
        out.write(wrapper(vvp))


if __name__ == "__main__":
    main()
