import numpy as np
import pytest

from itaro import measure
from itaro.measure import MeasureError


def square(period, duration, rise=20e-12, step=2e-12, vdd=1.8, delay=0.0):
    time = np.arange(0.0, duration, step)
    phase = ((time - delay) % period) / period
    value = np.where(phase < 0.5, vdd, 0.0)
    kernel = max(1, int(rise / step))
    value = np.convolve(value, np.ones(kernel) / kernel, mode="same")
    return time, value


def test_known_period():
    time, value = square(1.25e-9, 40e-9)
    assert measure.frequency(time, value, 0.9, 20) == pytest.approx(800e6, rel=1e-3)


def test_halved_frequency():
    time, value = square(2.5e-9, 80e-9)
    assert measure.frequency(time, value, 0.9, 20) == pytest.approx(400e6, rel=1e-3)


def test_sine_crossings():
    time = np.linspace(0.0, 10e-9, 20001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert np.allclose(np.diff(rises), 1e-9, rtol=1e-5)
    assert falls[0] == pytest.approx(0.5e-9, rel=1e-4)


def test_swapped_edge_is_seen():
    time, value = square(1e-9, 10e-9, delay=0.3e-9)
    rise = measure.crossings(time, value, 0.9, "rise")[0]
    fall = measure.crossings(time, value, 0.9, "fall")[0]
    assert rise == pytest.approx(0.3e-9, abs=20e-12)
    assert fall == pytest.approx(0.8e-9, abs=20e-12)


def test_too_few_periods_fails():
    time, value = square(1e-9, 3e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.9, 10)


def test_garbled_waveform_fails():
    time = np.array([0.0, 1e-9, 0.5e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.crossings(time, np.zeros(4), 0.9)
    with pytest.raises(MeasureError):
        measure.crossings(np.arange(4.0), np.array([0, np.nan, 1, 0]), 0.5)
    with pytest.raises(MeasureError):
        measure.crossings(np.arange(4.0), np.zeros(3), 0.5)


def test_settling_time():
    # periods shrink toward 1 ns; the 2% band is entered at a known edge
    periods = [1.5e-9, 1.3e-9, 1.1e-9, 1.03e-9, 1.01e-9] + [1.0e-9] * 12
    edges = np.concatenate([[0.2e-9], 0.2e-9 + np.cumsum(periods)])
    time = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12, edges + 0.4e-9]))
    value = np.zeros_like(time)
    value[np.isin(time, edges + 1e-12)] = 1.8
    value[np.isin(time, edges + 0.4e-9)] = 1.8
    settle = measure.settling_time(time, value, 0.9, 0.0, 0.02, 8)
    assert settle == pytest.approx(0.2e-9 + 1.5e-9 + 1.3e-9 + 1.1e-9 + 1.03e-9, rel=1e-3)


def test_settling_time_unsettled_fails():
    # frequency still ramping at the end of the run, 10% over the last 8 periods
    time = np.linspace(0, 40e-9, 80001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * (0.2e9 * time + 0.5 * 2e16 * time**2))
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 0.9, 0.0, 0.02, 8)


def lagging(f_start, f_end, tau, duration, step=2e-12):
    """A sine whose frequency moves exponentially from f_start to f_end."""
    time = np.arange(0.0, duration, step)
    phase = f_end * time + (f_start - f_end) * tau * (1 - np.exp(-time / tau))
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


def test_settled_frequency_of_a_steady_wave():
    time, value = square(1.25e-9, 40e-9)
    assert measure.settled_frequency(time, value, 0.9, 8, 0.001) == pytest.approx(800e6, rel=1e-3)
    time, value = square(2.5e-9, 80e-9)
    assert measure.settled_frequency(time, value, 0.9, 8, 0.001) == pytest.approx(400e6, rel=1e-3)


def test_settled_frequency_rejects_drift():
    time = np.linspace(0, 40e-9, 40001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * (0.5e9 * time + 0.5 * 1e17 * time**2))
    with pytest.raises(MeasureError):
        measure.settled_frequency(time, value, 0.9, 8, 0.005)


def test_settled_frequency_rejects_a_slow_lag():
    # a 50 mV step's 10 MHz with a 45 ns lag, still 0.5% short at 40 ns: its last six periods
    # agree within 0.5%, so one group alone would pass it
    time, value = lagging(790e6, 800e6, 45e-9, 40e-9)
    begin, period = measure.periods(time, value, 0.9)
    assert np.ptp(period[-6:]) / np.mean(period[-6:]) < 0.005
    with pytest.raises(MeasureError):
        measure.settled_frequency(time, value, 0.9, 8, 0.001)


def test_settled_frequency_accepts_a_fast_lag():
    time, value = lagging(700e6, 800e6, 2e-9, 40e-9)
    assert measure.settled_frequency(time, value, 0.9, 8, 0.001) == pytest.approx(800e6, rel=1e-3)


def test_settled_frequency_too_few_periods_fails():
    time, value = square(1.25e-9, 15e-9)
    with pytest.raises(MeasureError):
        measure.settled_frequency(time, value, 0.9, 8, 0.001)


def test_kvco_picks_largest_step_in_both_orders():
    control = np.array([0.4, 0.45, 0.5, 0.55])
    assert measure.kvco(control, [700e6, 710e6, 740e6, 745e6]) == pytest.approx(600e6)
    assert measure.kvco(control, [700e6, 730e6, 735e6, 745e6]) == pytest.approx(600e6)
    assert measure.kvco(control, [745e6, 740e6, 710e6, 700e6]) == pytest.approx(600e6)


def test_kvco_bad_input_fails():
    with pytest.raises(MeasureError):
        measure.kvco([0.4], [700e6])
    with pytest.raises(MeasureError):
        measure.kvco([0.5, 0.4], [700e6, 710e6])
    with pytest.raises(MeasureError):
        measure.kvco([0.4, 0.5], [700e6, float("nan")])


def test_count_to_frequency():
    assert measure.count_to_frequency(64, 32, 100e6) == pytest.approx(800e6)
    assert measure.count_to_frequency(2048, 1024, 100e6, divide=4) == pytest.approx(800e6)
    assert measure.count_to_frequency(32, 32, 100e6) == pytest.approx(400e6)


def test_count_bad_input_fails():
    for count in (-1, 4096, 12.5, "64", None, True):
        with pytest.raises(MeasureError):
            measure.count_to_frequency(count, 32, 100e6)
    with pytest.raises(MeasureError):
        measure.count_to_frequency(64, 0, 100e6)


def test_counts_to_tuning_in_both_orders():
    fmin, fmax, gain = measure.counts_to_tuning(1880, 2216, 0.4, 1.4, 1024, 100e6)
    assert fmin == pytest.approx(734.375e6)
    assert fmax == pytest.approx(865.625e6)
    assert gain == pytest.approx(131.25e6)
    fmin, fmax, gain = measure.counts_to_tuning(2216, 1880, 0.4, 1.4, 1024, 100e6)
    assert (fmin, fmax) == (pytest.approx(734.375e6), pytest.approx(865.625e6))
    assert gain == pytest.approx(-131.25e6)
    with pytest.raises(MeasureError):
        measure.counts_to_tuning(1880, 2216, 1.4, 0.4, 1024, 100e6)


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 1\n1e-9 1.8 1e-9 0\n")
    data = measure.read_table(path, ["a", "b"])
    assert list(data["a"]) == [0.0, 1.8]
    assert list(data["b"]) == [1.0, 0.0]


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 1\n1e-9 x 1e-9 0\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["a", "b"])
    path.write_text("0 0 0\n1e-9 1 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["a", "b"])
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["a"])
    with pytest.raises(FileNotFoundError):
        measure.read_table(tmp_path / "missing.txt", ["a"])


def test_average_of_known_shapes():
    time = np.linspace(0.0, 4e-9, 401)
    ramp = time / 4e-9
    assert measure.average(time, ramp, 0.0, 4e-9) == pytest.approx(0.5)
    assert measure.average(time, ramp, 1e-9, 3e-9) == pytest.approx(0.5)
    assert measure.average(time, ramp, 0.0, 2e-9) == pytest.approx(0.25)
    time, value = square(1e-9, 20e-9, rise=2e-12, step=1e-12)
    assert measure.average(time, value, 2e-9, 18e-9) == pytest.approx(0.9, rel=0.01)


def test_average_outside_the_waveform_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.average(time, time, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.average(time, time, 0.6e-9, 0.5e-9)
