import pytest

from itaro import tester
from itaro.tester import RecordError


def record(*pairs):
    return "\n".join(f"{phase} {count}" for phase, count in pairs) + "\n"


def test_known_answer():
    result = tester.evaluate(tester.read_record(record((0, 1792), (1, 2304))))
    assert result.f_min.value == pytest.approx(700e6)
    assert result.f_max.value == pytest.approx(900e6)
    assert result.kvco.value == pytest.approx(200e6)
    assert result.f_min.error == pytest.approx(0.390625e6)
    assert result.kvco.error == pytest.approx(0.78125e6)


def test_halved_frequency():
    full = tester.evaluate(tester.read_record(record((0, 1792), (1, 2304))))
    half = tester.evaluate(tester.read_record(record((0, 896), (1, 1152))))
    assert half.f_min.value == pytest.approx(full.f_min.value / 2)
    assert half.f_max.value == pytest.approx(full.f_max.value / 2)
    assert half.kvco.value == pytest.approx(full.kvco.value / 2)


@pytest.mark.parametrize("low, high", [(2000, 2100), (2100, 2000)])
def test_both_orders_of_unequal_values(low, high):
    result = tester.evaluate(tester.read_record(record((0, low), (1, high))))
    assert result.f_min.value == pytest.approx(min(low, high) * 4 * 100e6 / 1024)
    assert result.f_max.value == pytest.approx(max(low, high) * 4 * 100e6 / 1024)
    assert result.kvco.value == pytest.approx((high - low) * 4 * 100e6 / 1024)


def test_comments_and_blank_lines_are_ignored():
    text = "# part 17\n\n0 1792\n1 2304\n"
    assert tester.evaluate(tester.read_record(text)).count_high == 2304


@pytest.mark.parametrize("text", [
    "0 1792\n1 23x4\n",
    "0 1792 1\n1 2304\n",
    "0 1792\n",
    "",
    "0 1792\n1 2304\n0 1800\n",
    "2 1792\n1 2304\n",
    "0 -5\n1 2304\n",
    "0 5000\n1 2304\n",
    "phase count\n0 1792\n1 2304\n",
])
def test_garbled_or_missing_record_fails(text):
    with pytest.raises(RecordError):
        tester.evaluate(tester.read_record(text))


def test_wrong_phase_order_fails():
    with pytest.raises(RecordError):
        tester.evaluate(tester.read_record(record((1, 2304), (0, 1792))))


@pytest.mark.parametrize("pairs", [((0, 4095), (1, 2304)), ((0, 1792), (1, 4095)), ((0, 0), (1, 2304))])
def test_saturated_or_dead_count_fails(pairs):
    with pytest.raises(RecordError):
        tester.evaluate(tester.read_record(record(*pairs)))
