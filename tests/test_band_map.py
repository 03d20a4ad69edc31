import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "band_map.py"
spec = importlib.util.spec_from_file_location("band_map", SCRIPT)
band_map = importlib.util.module_from_spec(spec)
spec.loader.exec_module(band_map)

VIEW = "ring core extracted, other blocks schematic"


def write_table(folder, corner, freqs, view=VIEW):
    lines = [f"band map at {corner}, VCTRL = VREF, {view}", "code  f MHz  step %"]
    lines += [f"{code:4d} {freq:7.1f}" for code, freq in enumerate(freqs)]
    path = folder / "blocks" / f"band_map_{corner}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def geometric(first, step):
    return [first * step ** code for code in range(16)]


def test_read_table_returns_sixteen_codes(tmp_path):
    freqs = geometric(600.0, 1.04)
    path = write_table(tmp_path, "tt", freqs)
    assert band_map.read_table(path) == pytest.approx(freqs, abs=0.05)


def test_read_table_fails_on_missing_or_short_tables(tmp_path):
    with pytest.raises(ValueError):
        band_map.read_table(tmp_path / "blocks" / "band_map_none.txt")
    path = write_table(tmp_path, "short", geometric(600.0, 1.04)[:15])
    with pytest.raises(ValueError):
        band_map.read_table(path)
    path.write_text("band map at short, VCTRL = VREF, schematic\n0 abc\n")
    with pytest.raises(ValueError):
        band_map.read_table(path)


def test_bracket_names_the_enclosing_codes():
    freqs = geometric(600.0, 1.04)
    # 600 * 1.04^7 = 789.6 and 600 * 1.04^8 = 821.1
    assert band_map.bracket(freqs) == "codes 7 and 8"
    assert band_map.bracket(geometric(850.0, 1.04)) == "below code 0"
    assert band_map.bracket(geometric(400.0, 1.04)) == "above code 15"


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_spread_takes_the_largest_ratio_in_either_order(tmp_path, order):
    tables = {"slow": [500.0 + 20 * code for code in range(16)],
              "fast": [700.0 + 50 * code for code in range(16)]}
    for corner in order:
        write_table(tmp_path, corner, tables[corner])
    band_map.spread(list(order), tmp_path)
    lines = (tmp_path / "blocks" / "band_map_spread.txt").read_text().splitlines()

    # the ratio rises from 1.4 at code 0 to 1450 / 800 at code 15
    assert lines[-1] == "spread at code 8: 1.667, largest 1.812 at code 15"
    fast = next(line for line in lines if line.startswith("fast")).split()
    slow = next(line for line in lines if line.startswith("slow")).split()

    # fast: 4.17% from code 10 to 11, 7.14% from code 0 to 1; slow: 2.86% and 4.00%
    assert fast[1:7] + fast[-4:] == ["700.0", "1100.0", "1450.0", "2.071", "4.17", "7.14", "codes", "1", "and", "2"]
    assert slow[1:7] == ["500.0", "660.0", "800.0", "1.600", "2.86", "4.00"]
    assert " ".join(slow[-4:]) == "codes 14 and 15"


def test_spread_fails_on_tables_from_different_netlists(tmp_path):
    write_table(tmp_path, "slow", geometric(500.0, 1.03))
    write_table(tmp_path, "fast", geometric(700.0, 1.05), view="schematic")
    with pytest.raises(ValueError):
        band_map.spread(["slow", "fast"], tmp_path)
