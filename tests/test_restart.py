import bisect

import pytest

from conftest import CASES
import restart
from oscmeas import MeasureError
from restart import Drop, Restart

# tests/cases/restart_gap.txt: a 62.5 ns clock, stopped at the fall of 1231.25 ns with EN low from
# 1221.25 to 1271.25 ns, resumed 600 ns later, and RUN low from just after the stop until EN rose.
GAP_CASE = CASES / "restart_gap.txt"
GAP_DROP = Drop(1221.25e-9, 1271.25e-9, 2.2e-6)


def square(first, count, period=62.5e-9, high=31.25e-9):
    rises = [first + index * period for index in range(count)]
    return rises, [rise + high for rise in rises]


def stopped_clock(gap):
    """A clock whose high phase ending at 1231.25 ns is followed by a gap, and its drop 10 ns before that fall."""
    rises, falls = square(700e-9, 9)
    more_rises, more_falls = square(falls[-1] + gap, 5)
    return rises + more_rises, falls + more_falls, Drop(falls[-1] - 10e-9, falls[-1] + 30e-9, 2.5e-6)


# MEASUREMENT
@pytest.mark.parametrize("gap", [94e-9, 631e-9])
def test_known_gap(gap):
    rises, falls, drop = stopped_clock(gap)

    found = restart.restart(rises, falls, drop, "clock")

    assert found.gap == pytest.approx(gap, abs=1e-15)
    assert found.resume == pytest.approx(gap - 30e-9, abs=1e-15)
    assert found.lead == pytest.approx(10e-9, abs=1e-15)


def test_clock_that_never_stopped_gives_its_low_phase():
    rises, falls = square(700e-9, 20)
    drop = Drop(falls[8] - 10e-9, falls[8] + 10e-9, 2e-6)

    found = restart.restart(rises, falls, drop, "clock")

    assert found.gap == pytest.approx(31.25e-9, abs=1e-15)
    assert found.resume == pytest.approx(21.25e-9, abs=1e-15)


def test_waveform_file():
    found, run_min = restart.measure_waveform(GAP_CASE, GAP_DROP, 1.2, "case")

    assert found.gap == pytest.approx(600e-9, abs=1e-12)
    assert found.resume == pytest.approx(560e-9, abs=1e-12)
    assert found.lead == pytest.approx(10e-9, abs=1e-12)
    assert run_min == pytest.approx(0.0, abs=1e-9)


def test_run_that_stays_high():
    times = [0.0, 1e-6, 2e-6]

    assert restart.lowest_pct(times, [1.2, 1.0, 0.9], 0.5e-6, 1.5e-6, 1.2) == pytest.approx(100 / 1.2)
    with pytest.raises(MeasureError, match="no sample between"):
        restart.lowest_pct(times, [1.2, 1.2, 1.2], 1.1e-6, 1.2e-6, 1.2)


def test_clock_that_does_not_resume_fails():
    rises, falls, drop = stopped_clock(631e-9)

    with pytest.raises(MeasureError, match="2 CLK rising edges after EN rose again .* 3 needed"):
        restart.restart(rises[:-3], falls[:-3], drop, "clock")


def test_drop_that_spans_no_falling_edge_fails():
    rises, falls, _ = stopped_clock(631e-9)
    late = Drop(falls[8] + 1e-9, falls[8] + 40e-9, 2.5e-6)

    with pytest.raises(MeasureError, match="no CLK falling edge between EN falling"):
        restart.restart(rises, falls, late, "clock")


def test_clock_without_edges_before_the_restart_fails():
    rises, falls = square(1.3e-6, 5)

    with pytest.raises(MeasureError, match="no CLK falling edge before the resumed clock"):
        restart.restart(rises, falls, Drop(1.1e-6, 1.2e-6, 2e-6), "clock")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:30], "ends at"),
    (lambda lines: lines[:20] + [" 1.00000000e-06 -nan(ind)x 1.2"] + lines[21:], "line 21 cannot be read"),
    (lambda lines: lines[:20] + [" 1.00000000e-06 1.2"] + lines[21:], "line 21 cannot be read"),
    (lambda lines: [" time v(clk)"] + lines[1:], "not the column names"),
    (lambda lines: [], "is empty"),
])
def test_garbled_waveform_fails(tmp_path, edit, message):
    data = tmp_path / "restart.txt"
    lines = edit(GAP_CASE.read_text().splitlines())
    data.write_text("".join(line + "\n" for line in lines))

    with pytest.raises(MeasureError, match=message):
        restart.measure_waveform(data, GAP_DROP, 1.2, "case")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice wrote no"):
        restart.measure_waveform(tmp_path / "none.txt", GAP_DROP, 1.2, "case")


# PLACEMENT
def test_drop_is_placed_before_the_first_settled_fall():
    rises, falls = square(731.39e-9, 20, period=62.16e-9, high=31.06e-9)

    drop = restart.place(falls, 62.16e-9, 631.39e-9, 50)

    settled = [fall for fall in falls if fall >= 1.1e-6][0]
    assert drop.fall == pytest.approx(settled - 10e-9, abs=1e-15)
    assert drop.rise == pytest.approx(settled + 40e-9, abs=1e-15)
    assert drop.stop == pytest.approx(drop.rise + 1.25 * 631.39e-9 + 4 * 62.16e-9, abs=1e-15)


# FIGURES
@pytest.mark.parametrize("errors", [(3e-9, -12e-9), (-12e-9, 3e-9)])
def test_figures_take_the_worst_in_either_order(errors):
    results = {
        drop_ns: (Restart(600e-9, 560e-9, 10e-9), Restart(600e-9 + error, 560e-9 + 2 * error, 10e-9))
        for drop_ns, error in zip((20, 200), errors)
    }

    values = restart.figures(results)

    assert values["gap_diff_020_ns"] == pytest.approx(errors[0] * 1e9)
    assert values["resume_diff_200_ns"] == pytest.approx(2 * errors[1] * 1e9)
    assert values["gap_tran_020_ns"] == pytest.approx(600) and values["resume_model_200_ns"] == pytest.approx(560 + 2e9 * errors[1])
    assert values["worst_gap_diff_ns"] == pytest.approx(12)
    assert values["worst_resume_diff_ns"] == pytest.approx(24)


# MODEL
TABLE = CASES / "model_tt.tbl"
CORNER = restart.oscmeas.Corner(None, None, None, 1.2, 27)


def compiled(tmp_path, lines=()):
    table = tmp_path / "restart.tbl"
    table.write_text(TABLE.read_text() + "".join(line + "\n" for line in lines))
    return restart.model.compile_model(table, tmp_path)


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    """Edges of the test table's clock with EN held high, 520 ns start-up and 62.5 ns period at 1.2 V and 27 C."""
    binary = compiled(tmp_path_factory.mktemp("held"))
    return restart.model_edges(binary, CORNER, 2.5e-6)


@pytest.mark.parametrize("ratio, drop_ns", [(None, 20), (1.06, 20), (1.06, 200)])
def test_model_restarts_from_en_after_a_stop(tmp_path, held, ratio, drop_ns):
    binary = compiled(tmp_path, [f"restart {ratio}"] if ratio else [])
    rises, falls = held
    drop = restart.place(falls, 62.5e-9, 520e-9, drop_ns)

    stopped_rises, stopped_falls = restart.model_edges(binary, CORNER, drop.stop, drop)

    # The high phase finishes, and the start-up runs from EN rising again, not from the end of
    # the low phase.
    stop = drop.fall + 10e-9
    last = bisect.bisect(stopped_falls, drop.rise) - 1
    assert stopped_falls[last] == pytest.approx(stop, abs=1e-14)
    found = restart.restart(stopped_rises, stopped_falls, drop, "model")
    assert found.resume == pytest.approx(520e-9 * (ratio or 1), abs=1e-14)
    assert found.gap == pytest.approx(drop_ns * 1e-9 - 10e-9 + 520e-9 * (ratio or 1), abs=1e-14)
    assert stopped_rises[:bisect.bisect(stopped_rises, stop)] == pytest.approx(
        rises[:bisect.bisect(rises, stop)], abs=1e-15)


def test_model_keeps_running_through_a_drop_between_falling_edges(tmp_path, held):
    binary = compiled(tmp_path, ["restart 1.06"])
    rises, falls = held
    drop = restart.place(rises, 62.5e-9, 520e-9, 20)

    dropped = restart.model_edges(binary, CORNER, drop.stop, drop)

    count = bisect.bisect(rises, drop.stop)
    assert dropped[0] == pytest.approx(rises[:count], abs=1e-15)
    assert dropped[1] == pytest.approx(falls[:len(dropped[1])], abs=1e-15)


@pytest.mark.parametrize("line, message", [
    ("restart 1.06 2", "line 17 cannot be read"),
    ("restart", "line 17 cannot be read"),
    ("restart 0", "restart ratio must be positive"),
])
def test_bad_restart_line_stops_the_model(tmp_path, line, message):
    binary = compiled(tmp_path, [line])

    with pytest.raises(MeasureError, match="failed: FATAL: .*" + message):
        restart.model_edges(binary, CORNER, 1e-6)
