import math

import numpy as np


class MeasureError(ValueError):
    pass


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, by linear interpolation."""
    time, value = _trace(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, start=None, stop=None):
    """Periods between successive rising crossings, with the time each one starts."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges[:-1], np.diff(edges)


def frequency(time, value, level, count, start=None, stop=None):
    """Mean frequency over the last count whole periods in the interval."""
    if count < 1:
        raise MeasureError("count must be at least one period")
    begin, period = periods(time, value, level, start, stop)
    if period.size < count:
        raise MeasureError(f"only {period.size} whole periods, {count} needed")
    return count / float(np.sum(period[-count:]))


def settled_frequency(time, value, level, count, tolerance, start=None, stop=None):
    """Frequency over the last count periods, once it has settled.

    The mean period of the last count periods and that of the count periods before them must
    agree within tolerance. A slow exponential passes a spread test on one group while still
    drifting, but not this comparison of two groups.
    """
    if count < 1:
        raise MeasureError("count must be at least one period")
    begin, period = periods(time, value, level, start, stop)
    if period.size < 2 * count:
        raise MeasureError(f"only {period.size} whole periods, {2 * count} needed")
    last = float(np.mean(period[-count:]))
    before = float(np.mean(period[-2 * count:-count]))
    drift = abs(last - before) / last
    if drift > tolerance:
        raise MeasureError(f"the last two groups of {count} periods differ by {drift:.3%}, "
                           f"more than {tolerance:.3%}")
    return 1.0 / last


def settling_time(time, value, level, t0, tolerance=0.02, reference_count=8):
    """Time from t0 until every later period lies within tolerance of the settled period.

    The settled period is the mean of the last reference_count periods. Periods that
    start before t0 are ignored.
    """
    begin, period = periods(time, value, level, start=t0)
    if period.size < reference_count + 1:
        raise MeasureError(f"only {period.size} periods after t0, {reference_count + 1} needed")
    settled = float(np.mean(period[-reference_count:]))
    bad = np.nonzero(np.abs(period - settled) > tolerance * settled)[0]
    if bad.size == 0:
        return float(begin[0] - t0)
    last = bad[-1]
    if last >= period.size - reference_count:
        raise MeasureError("the waveform has not settled within its reference periods")
    return float(begin[last] + period[last] - t0)


def average(time, value, start, stop):
    """Time average of a waveform between start and stop, by the trapezoid rule on its own points."""
    time, value = _trace(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging interval lies outside the waveform")
    inside = (time > start) & (time < stop)
    edges = np.array([start, stop])
    t = np.concatenate([edges[:1], time[inside], edges[1:]])
    v = np.concatenate([np.interp(edges[:1], time, value), value[inside], np.interp(edges[1:], time, value)])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def kvco(control, freq):
    """Largest gain between adjacent points of a tuning curve, in frequency per volt."""
    control = np.asarray(control, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if control.ndim != 1 or control.shape != freq.shape or control.size < 2:
        raise MeasureError("a tuning curve needs two or more points of control and frequency")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(freq))):
        raise MeasureError("tuning curve holds a value that is not finite")
    step = np.diff(control)
    if np.any(step <= 0):
        raise MeasureError("control voltage must increase strictly")
    return float(np.max(np.abs(np.diff(freq) / step)))


def count_to_frequency(count, window_cycles, f_ref, divide=4):
    """VCO frequency from a count of the divided output over a reference window."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise MeasureError(f"count must be a whole number, not {count!r}")
    if count < 0 or count >= 4096:
        raise MeasureError(f"count {count} is outside the 12-bit counter")
    if window_cycles <= 0 or f_ref <= 0 or divide <= 0:
        raise MeasureError("window, reference frequency and divide ratio must be positive")
    return count * divide * f_ref / window_cycles


def counts_to_tuning(count_low, count_high, v_low, v_high, window_cycles, f_ref, divide=4):
    """fmin, fmax and Kvco from the counts at the two test voltages."""
    if not v_high > v_low:
        raise MeasureError("the high test voltage must exceed the low one")
    f_low = count_to_frequency(count_low, window_cycles, f_ref, divide)
    f_high = count_to_frequency(count_high, window_cycles, f_ref, divide)
    return min(f_low, f_high), max(f_low, f_high), (f_high - f_low) / (v_high - v_low)


def read_table(path, columns):
    """Columns of an ngspice wrdata file (one time and value pair for each vector)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers") from None
            if len(values) != 2 * len(columns):
                raise MeasureError(f"{path}:{number}: {len(values)} fields, {2 * len(columns)} expected")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    data = {"time": table[:, 0]}
    for index, name in enumerate(columns):
        data[name] = table[:, 2 * index + 1]
    return data


def percent(value, reference):
    if reference == 0 or not math.isfinite(reference):
        raise MeasureError("reference value must be finite and non-zero")
    return 100.0 * value / reference
