"""Production test: fmin, fmax and Kvco from the two 1024-cycle counts of the test sequence.

A record holds one line for each VALID pulse, its PHASE and then its COUNT in decimal
("0 3012" for the VTLO window, "1 3512" for the VTHI window). Blank lines and lines that begin
with '#' are ignored.
"""
import argparse
import sys
from dataclasses import dataclass

from .measure import MeasureError, count_to_frequency

WINDOW_CYCLES = 1024
F_REF = 100e6
DIVIDE = 4
V_LOW = 0.4
V_HIGH = 1.4
SATURATED = 4095
# both window edges pass the same synchroniser, so a count is off by one edge at most
COUNT_ERROR = 1


class RecordError(ValueError):
    pass


@dataclass
class Figure:
    value: float
    error: float


@dataclass
class Result:
    f_min: Figure
    f_max: Figure
    kvco: Figure
    count_low: int
    count_high: int


def read_record(text):
    """(phase, count) pairs in the order the tester saw them."""
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise RecordError(f"line {number}: expected a phase and a count, found {line!r}")
        phase, count = int(fields[0]), int(fields[1])
        if phase not in (0, 1):
            raise RecordError(f"line {number}: phase {phase} is neither 0 nor 1")
        if count > SATURATED:
            raise RecordError(f"line {number}: count {count} does not fit the 12-bit counter")
        pairs.append((phase, count))
    return pairs


def check_count(phase, count):
    name = "VTLO" if phase == 0 else "VTHI"
    if count == SATURATED:
        raise RecordError(f"the {name} count is saturated at {SATURATED}")
    if count == 0:
        raise RecordError(f"the {name} count is zero, so CKCNT did not run")


def evaluate(pairs):
    """fmin, fmax and Kvco, each with its quantisation error, from one record's two windows."""
    if len(pairs) != 2:
        raise RecordError(f"a record holds two windows, this one {len(pairs)}")
    if [phase for phase, _ in pairs] != [0, 1]:
        raise RecordError("the windows are not in the order VTLO then VTHI")
    for phase, count in pairs:
        check_count(phase, count)
    count_low, count_high = pairs[0][1], pairs[1][1]
    try:
        f_low = count_to_frequency(count_low, WINDOW_CYCLES, F_REF, DIVIDE)
        f_high = count_to_frequency(count_high, WINDOW_CYCLES, F_REF, DIVIDE)
    except MeasureError as error:
        raise RecordError(str(error)) from None
    step = COUNT_ERROR * DIVIDE * F_REF / WINDOW_CYCLES
    return Result(f_min=Figure(min(f_low, f_high), step), f_max=Figure(max(f_low, f_high), step),
                  kvco=Figure((f_high - f_low) / (V_HIGH - V_LOW), 2 * step / (V_HIGH - V_LOW)),
                  count_low=count_low, count_high=count_high)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="record file of one part, '-' for standard input")
    args = parser.parse_args()
    text = sys.stdin.read() if args.record == "-" else open(args.record).read()
    try:
        result = evaluate(read_record(text))
    except RecordError as error:
        print(f"reject: {error}")
        sys.exit(1)
    print(f"fmin_mhz = {result.f_min.value / 1e6:.2f} +- {result.f_min.error / 1e6:.2f}")
    print(f"fmax_mhz = {result.f_max.value / 1e6:.2f} +- {result.f_max.error / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {result.kvco.value / 1e6:.2f} +- {result.kvco.error / 1e6:.2f}")


if __name__ == "__main__":
    main()
