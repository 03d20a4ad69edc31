"""Self-checking Icarus bench of the test logic around the VCO model: counts, sequence timing,
saturation, a dead CKCNT, a stopped REF_CLK, and TEST_EN, EN and WIN_LONG moving mid-test."""
import os
import re
import subprocess
import sys

from itaro import spice

SOURCES = ["tests/logic/itaro_test_tb.sv", "model/itaro_vco_model.sv", "rtl/itaro_test.sv"]
PARAMS = "tests/cases/itaro_logic.params"
SUMMARY = r"^logic bench: (\d+) failures in (\d+) windows"


class BenchError(Exception):
    pass


def simulate(name, sources, plusargs, summary):
    """Compile and run one bench in the work folder, and return the numbers of its summary line."""
    directory = spice.workdir()
    image = directory / f"{name}.vvp"
    command = [os.environ.get("IVERILOG", "iverilog"), "-g2012", "-Wall", "-o", str(image)]
    compiled = subprocess.run(command + [str(spice.ROOT / source) for source in sources],
                              capture_output=True, text=True)
    (directory / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile (see {directory / (name + '.compile.log')})")

    ran = subprocess.run([os.environ.get("VVP", "vvp"), "-n", str(image)] + plusargs, cwd=directory,
                         capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (directory / f"{name}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"{name} ended with status {ran.returncode} (see {directory / (name + '.log')})")
    match = re.search(summary, ran.stdout, re.M)
    if not match:
        raise BenchError(f"{name} printed no summary line (see {directory / (name + '.log')})")
    return [int(value) for value in match.groups()]


def main():
    failures, windows = simulate("logic_bench", SOURCES, [f"+params={spice.ROOT / PARAMS}"], SUMMARY)
    if windows == 0:
        raise BenchError("the bench checked no count window")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
