import pytest

from conftest import ROOT
import oscmeas

CORNERS = ("tt", "slow", "fast", "sf", "fs")


def read_table(corner):
    """CLK MHz at code 64, 1.2 V and 27 C, and the period ratios by code, from a committed model table."""
    f64, ratios = None, {}
    for line in (ROOT / f"model/tables/{corner}.tbl").read_text().splitlines():
        words = line.split()
        if words[:3] == ["point", "1.2", "27"]:
            f64 = 1e3 / float(words[3])
        elif words[:1] == ["trim"]:
            ratios[int(words[1])] = float(words[2])
    return f64, ratios


def table_mhz(f64, ratios, code):
    codes = sorted(ratios)
    low = max(point for point in codes[:-1] if point <= code) if code < codes[-1] else codes[-2]
    high = codes[codes.index(low) + 1]
    ratio = ratios[low] + (ratios[high] - ratios[low]) * (code - low) / (high - low)
    return f64 / ratio


@pytest.mark.parametrize("corner", CORNERS)
def test_first_code_lands_within_one_of_the_chosen_code(corner):
    f64, ratios = read_table(corner)
    chosen = min(range(128), key=lambda code: abs(table_mhz(f64, ratios, code) - 16))
    assert abs(oscmeas.law_code(64, f64) - chosen) <= 1


@pytest.mark.parametrize("corner", CORNERS)
def test_law_follows_each_table(corner):
    _, ratios = read_table(corner)
    for code, ratio in ratios.items():
        assert oscmeas.period_factor(code) == pytest.approx(ratio, rel=0.012)


def test_law_predicts_from_either_side():
    assert oscmeas.law_code(64, 16.0) == 64
    assert oscmeas.law_code(64, 14.62) == 51
    assert oscmeas.law_code(64, 17.66) == 80
    assert oscmeas.law_code(32, 16.0 / 0.7794) == 64
    assert oscmeas.law_code(127, 16.0 / 1.4072) == 64
    assert oscmeas.law_code(64, 40.0) == 127 and oscmeas.law_code(64, 6.0) == 0
