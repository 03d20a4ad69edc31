import pytest

from itaro import vco


def table(first, steps):
    freqs = [first]
    for step in steps:
        freqs.append(freqs[-1] * step)
    return freqs


def searcher(freqs):
    calls = []

    def run(code, vctrl, name):
        calls.append(code)
        return freqs[code], freqs[code] / 4

    return run, calls


@pytest.mark.parametrize("freqs", [
    # typical: 3% steps in the middle, 4.5% outside
    table(595.6e6, [1.041, 1.043, 1.044, 1.045, 1.045, 1.045, 1.03, 1.03, 1.03, 1.03, 1.042, 1.042, 1.041, 1.04, 1.038]),
    # fast: far above the target at the middle code
    table(786.7e6, [1.071, 1.068, 1.065, 1.061, 1.057, 1.053, 1.032, 1.032, 1.031, 1.03, 1.041, 1.04, 1.038, 1.036, 1.034]),
    # slow: below the target
    table(524.5e6, [1.034, 1.034, 1.035, 1.035, 1.036, 1.037, 1.026, 1.027, 1.028, 1.028, 1.043, 1.045, 1.045, 1.045, 1.045]),
])
def test_search_finds_nearest_code_in_four_runs(freqs):
    run, calls = searcher(freqs)
    best, measured = vco.band_search(run=run)
    nearest = min(range(16), key=lambda code: abs(freqs[code] - 800e6))
    assert best == nearest
    assert len(calls) <= 4 and len(set(calls)) == len(calls)


def test_search_does_not_stop_past_the_best_code():
    # small steps above code 6 and larger ones below: the third guess jumps from 6 to 4, and
    # code 5 at 804 MHz is the nearest
    freqs = table(680e6, [1.04, 1.04, 1.045, 1.04, 1.04, 1.04, 1.027, 1.027, 1.027, 1.03, 1.03, 1.03, 1.03, 1.03, 1.03])
    freqs = [f * 804e6 / freqs[5] for f in freqs]
    run, calls = searcher(freqs)
    best, measured = vco.band_search(run=run)
    assert best == 5 and len(calls) <= 4
    assert measured[best][0] == freqs[best]


def test_search_picks_the_nearer_of_two_in_both_orders():
    # 790 and 812 MHz: the lower is nearer; then 788 and 809: the higher is nearer
    low_first = table(790e6 / 1.04 ** 8, [1.04] * 8 + [812e6 / 790e6] + [1.04] * 6)
    best, _ = vco.band_search(run=searcher(low_first)[0])
    assert low_first[best] == pytest.approx(790e6)
    high_first = table(788e6 / 1.04 ** 7, [1.04] * 7 + [809e6 / 788e6] + [1.04] * 7)
    best, _ = vco.band_search(run=searcher(high_first)[0])
    assert high_first[best] == pytest.approx(809e6)


def test_search_stays_inside_the_codes():
    # every code far too slow: the search ends at code 15
    freqs = table(200e6, [1.03] * 15)
    best, measured = vco.band_search(run=searcher(freqs)[0])
    assert best == 15
    assert all(0 <= code <= 15 for code in measured)


def test_search_passes_a_failed_run_on():
    def run(code, vctrl, name):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        vco.band_search(run=run)
