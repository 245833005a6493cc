import bisect

import pytest

from conftest import CASES, fake_factor, read_figures, run_bench
import model
import oscmeas
from model import Clock
from oscmeas import MeasureError

TABLE = CASES / "model_tt.tbl"
GRID_VDDS = (1.08, 1.2, 1.32)
GRID_TEMPS = (-40, 27, 125)
TABLE_CODES = (0, 32, 64, 127)
CHECK_FIGURES = ["period_err_m7c_1v14_code096_pct", "period_err_76c_1v26_code020_pct"]


def linear(x, xs, ys):
    index = min(max(bisect.bisect_left(xs, x) - 1, 0), len(xs) - 2)
    fraction = (x - xs[index]) / (xs[index + 1] - xs[index])
    return ys[index] + fraction * (ys[index + 1] - ys[index])


def interpolated(point, law, codes=TABLE_CODES):
    """The model's period at a point from a table taken of law(vdd, temp, code) at the grid and codes."""
    vdd, temp, code = point
    rows = [linear(vdd, GRID_VDDS, [law(grid_vdd, grid_temp, 64) for grid_vdd in GRID_VDDS]) for grid_temp in GRID_TEMPS]
    ratios = [law(1.2, 27, table_code) / law(1.2, 27, 64) for table_code in codes]
    return linear(temp, GRID_TEMPS, rows) * linear(code, codes, ratios)


def fake_period(vdd, temp, code, temp_bow=0.0, code_bow=0.0):
    """The CLK period of tests/cases/fake_ngspice.py at 16.5 MHz and its default slopes."""
    bows = (1 + temp_bow * (temp - 27) ** 2) * (1 + code_bow * (code - 64) ** 2)
    return fake_factor(code) / (16.5e6 * (1 + 0.05 * (vdd - 1.2)) * (1 - 1e-4 * (temp - 27)) * bows)


def table_period(vdd, temp, code):
    """The period that tests/cases/model_tt.tbl describes, bilinear on the grid."""
    law = 0.65 + 0.35 * code / 64 if code <= 64 else 1 + 0.35 * (code - 64) / 63
    return 62.5e-9 * (1 - 0.05 * (vdd - 1.2)) * (1 + 2e-4 * (temp - 27)) * law


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile_model(TABLE, tmp_path_factory.mktemp("model"))


# MODEL
def test_model_periods_follow_the_table(tmp_path):
    points = [(1.2, 27, 64), (1.14, -7, 96), (1.26, 76, 20), (1.08, -40, 0), (1.32, 125, 127), (1.3, 100, 64)]

    periods = model.model_periods(TABLE, points, tmp_path)

    assert periods == pytest.approx([table_period(*point) for point in points], rel=1e-6)


def test_model_start_duty_and_first_periods(binary):
    events = model.run_model(binary, (1.2, 27, 64), 1.5e-6)
    rises, falls = events["rise"], events["fall"]

    assert rises[0] == pytest.approx(100e-9 + 520e-9, abs=1e-14)
    assert not [time for time in falls if time < rises[0]]
    periods = [end - begin for begin, end in zip(rises, rises[1:])]
    assert periods[:4] == pytest.approx([0.96 * 62.5e-9, 1.02 * 62.5e-9, 1.005 * 62.5e-9, 62.5e-9], abs=1e-14)
    highs = [fall - rise for rise, fall in zip(rises, falls)]
    assert highs[0] == pytest.approx(0.49 * 0.96 * 62.5e-9, abs=1e-14)
    assert highs[5] == pytest.approx(0.49 * 62.5e-9, abs=1e-14)

    # The start-up follows its own ratio against code.
    slower = model.run_model(binary, (1.2, 27, 96), 1.5e-6)
    assert slower["rise"][0] == pytest.approx(100e-9 + 520e-9 * (1 + 0.3 * 32 / 63), abs=1e-14)
    faster = model.run_model(binary, (1.2, 125, 16), 1.5e-6)
    assert faster["rise"][0] == pytest.approx(100e-9 + 569e-9 * (0.7 + 0.3 * 16 / 64), abs=1e-14)


def test_ready_rises_on_the_34th_edge_and_falls_with_en(binary):
    events = model.run_model(binary, (1.2, 27, 64), 3.5e-6, en_fall=3.2e-6)

    assert events["ready_rise"] == [events["rise"][33]]
    assert events["ready_fall"][-1] == pytest.approx(3.2e-6, abs=1e-12)


@pytest.mark.parametrize("phase", ["high", "low"])
def test_en_falling_stops_the_clock_after_whole_phases(binary, phase):
    free = model.run_model(binary, (1.2, 27, 64), 3e-6)
    rises, falls = free["rise"], free["fall"]
    en_fall = rises[10] + 5e-9 if phase == "high" else falls[10] + 5e-9

    stopped = model.run_model(binary, (1.2, 27, 64), 3e-6, en_fall=en_fall)

    # A high phase finishes. In a low phase EN was sampled high at the fall before it, so one
    # more whole period comes out.
    last = 10 if phase == "high" else 11
    assert stopped["rise"] == pytest.approx(rises[:last + 1], abs=1e-15)
    assert stopped["fall"] == pytest.approx(falls[:last + 1], abs=1e-15)
    assert stopped["fall"][-1] > en_fall


def test_en_falling_during_the_start_delay_gives_no_edge(binary):
    events = model.run_model(binary, (1.2, 27, 64), 2e-6, en_fall=400e-9)

    assert events["rise"] == [] and events["fall"] == []


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("62.500000", "62.5x0000"), "line 7 cannot be read"),
    (lambda text: text.replace("62.500000 49.000", "62.500000 49.000 7"), "line 7 cannot be read"),
    (lambda text: text.replace("1.005000\npoint 1.2 27", "1.005000 extra\npoint 1.2 27"), "line 6 cannot be read"),
    (lambda text: text.replace("point 1.32 125", "points 1.32 125"), "line 11 cannot be read"),
    (lambda text: text.replace("point 1.2 125", "point 1.25 125"), "line 10 is off the grid"),
    (lambda text: text.replace("point 1.32 125", "# point 1.32 125"), "holds 8 points, 9 needed"),
    (lambda text: text.replace("trim 64 1 1\ntrim 127 1.35 1.3\n", ""), "holds 1 trim codes, 2 needed"),
    (lambda text: text.replace("trim 127", "trim 50"), "trim codes must rise"),
    (lambda text: text.replace("trim 64 1 1", "trim 64 1"), "line 15 cannot be read"),
    (lambda text: text.replace("trim 64 1 1", "trim 64 1 0"), "trim ratios must be positive"),
    (lambda text: text.replace("62.500000", "0"), "period and start-up must be positive"),
    (lambda text: text.replace("62.500000 49.000", "62.500000 100"), "duty cycle must lie between"),
    (lambda text: text.replace("1.020000", "-1.02", 1), "first period ratios must be positive"),
    (lambda text: "", "holds 0 points"),
])
def test_bad_table_stops_the_model(tmp_path, edit, message):
    table = tmp_path / "bad.tbl"
    table.write_text(edit(TABLE.read_text()))
    binary = model.compile_model(table, tmp_path)

    with pytest.raises(MeasureError, match="failed: FATAL: .*" + message):
        model.run_model(binary, (1.2, 27, 64), 1e-6)


def test_missing_table_stops_the_model(tmp_path):
    binary = model.compile_model(tmp_path / "none.tbl", tmp_path)

    with pytest.raises(MeasureError, match="failed: FATAL: .*cannot open the table .*none.tbl"):
        model.run_model(binary, (1.2, 27, 64), 1e-6)


# FIGURES
def test_check_points_are_off_the_table():
    for vdd, temp, code in model.CHECKS:
        assert vdd not in GRID_VDDS and temp not in GRID_TEMPS and code not in TABLE_CODES
    assert set(model.TRIM_CODES) | {64} == set(TABLE_CODES)
    assert (model.GRID_VDDS, model.GRID_TEMPS) == (GRID_VDDS, GRID_TEMPS)


def clock(period_ns, duty=50.0, startup_ns=500.0, first=(1.0, 1.0, 1.0)):
    return Clock(period_ns * 1e-9, duty, startup_ns * 1e-9, first)


@pytest.mark.parametrize("errors", [(1.5, -0.5), (0.5, -2.0)])
def test_figures_take_the_worst_in_either_order(errors):
    points = list(model.CHECKS)
    checks = {point: (clock(100 * (1 + error / 100), 50 + error, 500 * (1 + error / 100), (1 + error / 100, 1, 1)), clock(100))
              for point, error in zip(points, errors)}
    grid = {(vdd, temp): clock(62.5) for vdd in GRID_VDDS for temp in GRID_TEMPS}
    grid[1.08, -40] = clock(64.0)
    trims = {0: clock(62.5 * 0.65), 64: clock(62.5), 127: clock(62.5 * 1.35)}

    figures = model.figures(checks, grid, trims, 14)

    worst = max(errors, key=abs)
    assert figures["period_error_pct"] == pytest.approx(abs(worst), rel=1e-9)
    assert [figures[name] for name in CHECK_FIGURES] == pytest.approx(list(errors), rel=1e-9)
    assert figures["duty_error_pct"] == pytest.approx(abs(worst), rel=1e-9)
    assert figures["startup_error_pct"] == pytest.approx(abs(worst), rel=1e-9)
    assert figures["first_period_error_pct"] == pytest.approx(abs(worst), rel=1e-9)
    assert figures["table_spread_pct"] == pytest.approx(2.4, rel=1e-9)
    assert figures["table_trim0_ratio"] == pytest.approx(0.65) and figures["runs"] == 14


# BENCH
def test_bench_tables_the_clock_law(bench_environment, tmp_path):
    done = run_bench("model", bench_environment | {"FAKE_FIRST": "0.97,1.02,1.01"})
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout)

    # table
    rows = [line.split() for line in (tmp_path / "tt.tbl").read_text().splitlines() if line and not line.startswith("#")]
    points = [row for row in rows if row[0] == "point"]
    assert [(float(row[1]), float(row[2])) for row in points] == [(vdd, temp) for temp in GRID_TEMPS for vdd in GRID_VDDS]
    for _, vdd, temp, period_ns, duty, startup_ns, *first in points:
        assert float(period_ns) * 1e-9 == pytest.approx(fake_period(float(vdd), float(temp), 64), rel=2e-6)
        assert float(duty) == pytest.approx(47, abs=1e-3)
        assert float(startup_ns) == pytest.approx(300 + 0.9 * 0.3, abs=0.01)
        assert [float(ratio) for ratio in first] == pytest.approx([0.97, 1.02, 1.01], abs=1e-5)
    trims = {int(row[1]): (float(row[2]), float(row[3])) for row in rows if row[0] == "trim"}
    assert list(trims) == list(TABLE_CODES)
    assert [period for period, _ in trims.values()] == pytest.approx([fake_factor(code) for code in TABLE_CODES], rel=2e-6)
    assert [startup for _, startup in trims.values()] == pytest.approx([1] * 4, abs=1e-6)

    # model against the transistors at the check points
    for name, point in zip(CHECK_FIGURES, model.CHECKS):
        expected = 100 * (interpolated(point, fake_period) / fake_period(*point) - 1)
        assert abs(expected) < 0.005
        assert figures[name] == pytest.approx(expected, abs=1e-4)
    assert figures["period_error_pct"] == max(abs(figures[name]) for name in CHECK_FIGURES)
    assert figures["duty_error_pct"] < 1e-4 and figures["first_period_error_pct"] < 1e-4
    assert figures["startup_error_pct"] < 1e-4

    assert figures["table_period_ns"] == pytest.approx(1e3 / 16.5, rel=2e-6)
    assert figures["table_first_period_pct"] == pytest.approx(97, abs=1e-3)
    assert figures["table_trim127_ratio"] == pytest.approx(fake_factor(127), rel=2e-6)
    assert figures["runs"] == 14 and len(list(tmp_path.glob("*.sp"))) == 14


@pytest.mark.parametrize("bow, worst", [
    # A bow in temperature is missed most at 76 C, between 27 and 125 C, where the model reads long.
    ({"FAKE_TEMP_BOW": "-4e-6"}, 1),
    # A bow in code is missed most at code 96, between 64 and 127, where the model reads short.
    ({"FAKE_CODE_BOW": "1e-5"}, 0),
])
def test_bench_reports_an_error_of_known_size(bench_environment, bow, worst):
    done = run_bench("model", bench_environment | bow)
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout)

    temp_bow, code_bow = float(bow.get("FAKE_TEMP_BOW", 0)), float(bow.get("FAKE_CODE_BOW", 0))

    def law(vdd, temp, code):
        return fake_period(vdd, temp, code, temp_bow, code_bow)

    expected = [100 * (interpolated(point, law) / law(*point) - 1) for point in model.CHECKS]
    assert [figures[name] for name in CHECK_FIGURES] == pytest.approx(expected, abs=1e-4)
    assert 0.5 < abs(expected[worst]) < 1.5 and abs(expected[1 - worst]) < abs(expected[worst]) / 1.5
    assert (expected[worst] > 0) == (worst == 1)
    assert figures["period_error_pct"] == pytest.approx(abs(expected[worst]), abs=1e-4)


def test_bench_checks_a_committed_table(bench_environment, tmp_path):
    # The committed table describes a 16 MHz part; the transistors (the fake) run at 16.5 MHz,
    # so the model reads about 3% long at both check points, by a known amount at each.
    tables = tmp_path / "tables"
    tables.mkdir()
    (tables / "tt.tbl").write_text(TABLE.read_text())
    done = run_bench("model", bench_environment, ["--tables", str(tables)])
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout)

    expected = [100 * (table_period(*point) / fake_period(*point) - 1) for point in model.CHECKS]
    assert [figures[name] for name in CHECK_FIGURES] == pytest.approx(expected, abs=1e-4)
    assert all(2.0 < error < 4.5 for error in expected) and expected[0] != pytest.approx(expected[1], abs=0.05)
    assert figures["period_error_pct"] == pytest.approx(max(expected), abs=1e-4)
    assert figures["runs"] == 2 and len(list(tmp_path.glob("*.sp"))) == 2
    assert not (tmp_path / "tt.tbl").exists()


def test_bench_without_its_committed_table_fails(bench_environment, tmp_path):
    done = run_bench("model", bench_environment, ["--tables", str(tmp_path)])

    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.strip() == f"model: there is no table {tmp_path / 'tt.tbl'}"


@pytest.mark.parametrize("tools, message", [
    ({"QUORX_IVERILOG": "/nonexistent/iverilog"}, "cannot start /nonexistent/iverilog"),
    ({"QUORX_IVERILOG": "false"}, "iverilog failed"),
    ({"QUORX_VVP": "/nonexistent/vvp"}, "cannot start /nonexistent/vvp"),
    ({"QUORX_VVP": "true"}, "printed nothing"),
    ({"QUORX_VVP": "false"}, "failed: no message"),
    ({"QUORX_VVP": "echo hello"}, "printed 'hello -n "),
    ({"QUORX_VVP": "sh -c 'echo done 1.000'"}, "did not reach"),
    ({"QUORX_VVP": "sh -c 'echo done 5000.000'"}, "printed no CLK edge"),
])
def test_failed_model_run_stops_the_bench(bench_environment, tools, message):
    done = run_bench("model", bench_environment | tools)

    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("model: ") and message in done.stderr


def test_missing_corner_name(bench_environment):
    environment = dict(bench_environment)
    del environment["SIGNOFF_CORNER"]

    done = run_bench("model", environment)

    assert done.returncode != 0 and done.stderr.strip() == "model: SIGNOFF_CORNER is not set"
