"""Icarus run of the test logic from power-up: outputs known at once while EN or TEST_EN has been
held low from time zero, and at every sample after the first falling edge."""
import sys

from benches.logic import BenchError, simulate

SOURCES = ["tests/logic/itaro_reset_tb.sv", "rtl/itaro_test.sv"]
SUMMARY = r"^logic reset: (\d+) unknown outputs in (\d+) samples"


def main():
    unknown, samples = simulate("logic_reset", SOURCES, [], SUMMARY)
    if samples == 0:
        raise BenchError("the reset run took no sample")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"logic reset run failed: {error}", file=sys.stderr)
        sys.exit(1)
