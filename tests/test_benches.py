import pytest

from conftest import fake_factor, read_figures, run_bench
import oscmeas
import trim

GRID = [(temp, vdd) for temp in (-40, 27, 125) for vdd in (1.08, 1.2, 1.32)]


def model_mhz(code, f64, vdd=1.2, temp=27, vdd_slope=0.05, temp_slope=-1e-4):
    return f64 / fake_factor(code) * (1 + vdd_slope * (vdd - 1.2)) * (1 + temp_slope * (temp - 27))


def test_trim_sweep_matches_clock_model(bench_environment, tmp_path):
    done = run_bench("trim", bench_environment | {"FAKE_F64_MHZ": "16.5"}, ["--all"])
    assert done.returncode == 0, done.stderr

    expected = [model_mhz(code, 16.5) for code in range(128)]
    best = min(range(128), key=lambda code: abs(expected[code] - 16))
    figures = read_figures(done.stdout)
    assert list(figures) == ["freq_mhz", "code", "untrimmed_mhz", "lowest_mhz", "highest_mhz", "step_pct"]
    assert figures["code"] == best
    assert figures["freq_mhz"] == pytest.approx(expected[best], rel=1e-5)
    assert figures["untrimmed_mhz"] == pytest.approx(16.5, rel=1e-5)
    assert figures["lowest_mhz"] == pytest.approx(expected[127], rel=1e-5)
    assert figures["highest_mhz"] == pytest.approx(expected[0], rel=1e-5)
    assert figures["step_pct"] == pytest.approx(100 * (expected[0] / expected[1] - 1), rel=1e-3)

    rows = (tmp_path / "trim.csv").read_text().splitlines()
    assert rows[0] == "code,freq_mhz,up_mhz,down_mhz" and len(rows) == 129
    for row in rows[1:]:
        code, *readings = row.split(",")
        assert [float(mhz) for mhz in readings] == pytest.approx([expected[int(code)]] * 3, rel=1e-5)
    assert (tmp_path / "trim_up.sp").is_file() and (tmp_path / "trim_down.sp").is_file()


def test_trim_sweep_cancels_a_lag(bench_environment, tmp_path):
    # The converter model carries 0.3 * 0.7 of the step from the previous code into the measured
    # period (one period dropped), 0.3 * 0.49 below code 32 (two dropped): an upward sweep reads
    # high, a downward one low.
    done = run_bench("trim", bench_environment | {"FAKE_F64_MHZ": "16.5", "FAKE_LAG": "0.3"}, ["--all"])
    assert done.returncode == 0, done.stderr

    expected = [model_mhz(code, 16.5) for code in range(128)]
    rows = [[float(word) for word in row.split(",")] for row in (tmp_path / "trim.csv").read_text().splitlines()[1:]]
    for code, mhz, up, down in rows[1:-1]:
        code = int(code)
        lag = 0.3 * 0.7 ** (oscmeas.hold_periods(code) - 1) * (expected[code - 1] / expected[code] - 1)
        assert up / expected[code] - 1 == pytest.approx(lag, rel=0.05)
        assert down / expected[code] - 1 == pytest.approx(-lag, rel=0.05)
        assert mhz == pytest.approx(expected[code], rel=1e-5)
    assert rows[0][1] == pytest.approx(expected[0], rel=1e-5) and rows[0][2] == rows[0][1]
    assert rows[127][1] == pytest.approx(expected[127], rel=1e-5) and rows[127][3] == rows[127][1]


# HELD TRIM CODES
@pytest.mark.parametrize("f64, bow", [(16.5, 0.0), (13.1, 4e-6), (19.4, -4e-6)])
def test_held_codes_match_clock_model(bench_environment, tmp_path, f64, bow):
    done = run_bench("trim", bench_environment | {"FAKE_F64_MHZ": str(f64), "FAKE_CODE_BOW": str(bow)})
    assert done.returncode == 0, done.stderr

    def expected(code):
        return model_mhz(code, f64) * (1 + bow * (code - 64) ** 2)

    best = min(range(128), key=lambda code: abs(expected(code) - 16))
    steps = {low: 100 * abs(expected(high) / expected(low) - 1) if expected(high) < expected(low)
             else 100 * abs(expected(low) / expected(high) - 1) for low, high in trim.STEPS}
    step_code = max(steps, key=steps.get)
    figures = read_figures(done.stdout)
    assert figures["code"] == best
    assert figures["freq_mhz"] == pytest.approx(expected(best), rel=1e-4)
    assert figures["untrimmed_mhz"] == pytest.approx(expected(64), rel=1e-4)
    assert figures["lowest_mhz"] == pytest.approx(min(expected(code) for code in (0, 127)), rel=1e-4)
    assert figures["highest_mhz"] == pytest.approx(max(expected(code) for code in (0, 127)), rel=1e-4)
    assert figures["step_code"] == step_code
    assert figures["step_pct"] == pytest.approx(steps[step_code], rel=0.02)

    rows = [row.split(",") for row in (tmp_path / "trim.csv").read_text().splitlines()]
    assert rows[0] == ["code", "freq_mhz", "run"]
    held = {int(code) for code, _, run in rows[1:] if run == "steps"}
    assert held == {code for step in trim.STEPS for code in step}
    assert {int(code) for code, _, run in rows[1:] if run == "search"} == set(range(best - 2, best + 3))
    assert all(float(mhz) == pytest.approx(expected(int(code)), rel=1e-5) for code, mhz, _ in rows[1:])


def test_held_codes_outlast_a_lag(bench_environment, tmp_path):
    # 0.3 of each step carried into the next period and decaying by 0.7 a period: a step hold of
    # 0.25 us is five to eight core periods, and every reading is within 0.05%.
    done = run_bench("trim", bench_environment | {"FAKE_F64_MHZ": "16.5", "FAKE_LAG": "0.3"})
    assert done.returncode == 0, done.stderr
    for row in (tmp_path / "trim.csv").read_text().splitlines()[1:]:
        code, mhz, _ = row.split(",")
        assert float(mhz) == pytest.approx(model_mhz(int(code), 16.5), rel=5e-4)


def test_held_codes_search_only_at_the_search_corners(bench_environment, tmp_path):
    done = run_bench("trim", bench_environment | {"FAKE_F64_MHZ": "16.5", "SIGNOFF_CORNER": "slow"})
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout)
    assert "freq_mhz" not in figures and "code" not in figures
    assert figures["untrimmed_mhz"] == pytest.approx(16.5, rel=1e-4)
    runs = {row.split(",")[2] for row in (tmp_path / "trim.csv").read_text().splitlines()[1:]}
    assert runs == {"steps"}
    assert not (tmp_path / "trim_search.sp").exists()

    done = run_bench("trim", bench_environment | {"FAKE_F64_MHZ": "16.5", "SIGNOFF_CORNER": "slow"},
                     ["--search-corners", "tt,slow"])
    assert done.returncode == 0, done.stderr
    assert "code" in read_figures(done.stdout)
    assert (tmp_path / "trim_search.sp").is_file()


def test_held_codes_need_the_corner(bench_environment):
    environment = {name: value for name, value in bench_environment.items() if name != "SIGNOFF_CORNER"}
    done = run_bench("trim", environment | {"FAKE_F64_MHZ": "16.5"})
    assert done.returncode != 0
    assert "SIGNOFF_CORNER is not set" in done.stderr


@pytest.mark.parametrize("found, code", [
    ({0: 30.0, 64: 17.0, 127: 12.0}, 73),
    ({127: 12.0, 64: 17.0, 0: 30.0}, 73),
    ({0: 30.0, 64: 25.0, 127: 20.0}, 127),
    ({0: 15.0, 64: 12.0, 127: 10.0}, 0),
])
def test_predicted_code_interpolates_the_period(found, code):
    assert trim.predicted_code(found) == code


def test_held_codes_need_the_search_to_bracket_the_target():
    found = {code: 40.0 - code / 10 for step in trim.STEPS for code in step}
    searched = {60: 16.9, 61: 16.5, 62: 16.2}
    with pytest.raises(oscmeas.MeasureError, match="search holds codes 60 to 62"):
        trim.step_figures(found, searched)


@pytest.mark.parametrize("f64, vdd_slope, temp_slope", [(16.9, 0.05, -1e-4), (15.2, -0.05, 1e-4)])
def test_drift_matches_clock_model(bench_environment, tmp_path, f64, vdd_slope, temp_slope):
    model = {"FAKE_F64_MHZ": str(f64), "FAKE_VDD_SLOPE": str(vdd_slope), "FAKE_TEMP_SLOPE": str(temp_slope)}
    done = run_bench("drift", bench_environment | model)
    assert done.returncode == 0, done.stderr

    best = min(range(128), key=lambda code: abs(model_mhz(code, f64) - 16))
    deviations = {(temp, vdd): 100 * ((1 + vdd_slope * (vdd - 1.2)) * (1 + temp_slope * (temp - 27)) - 1) for temp, vdd in GRID}
    figures = read_figures(done.stdout)
    assert figures["code"] == best
    assert figures["trim_mhz"] == pytest.approx(model_mhz(best, f64), rel=1e-5)
    assert 2 <= figures["runs"] < 8
    assert figures["dev_m40c_1v08_pct"] == pytest.approx(deviations[-40, 1.08], abs=1e-4)
    assert figures["dev_125c_1v08_pct"] == pytest.approx(deviations[125, 1.08], abs=1e-4)
    assert figures["dev_27c_1v32_pct"] == pytest.approx(deviations[27, 1.32], abs=1e-4)
    assert figures["dev_27c_1v20_pct"] == 0
    assert figures["deviation_pct"] == pytest.approx(max(abs(value) for value in deviations.values()), abs=1e-4)

    rows = (tmp_path / "drift.csv").read_text().splitlines()
    assert len(rows) == 10
    assert all(row.endswith(",47.000") for row in rows[1:])
    assert len(list(tmp_path.glob("search_code*.sp"))) == figures["runs"]
    assert len(list(tmp_path.glob("drift_*.sp"))) == 8


# The model bench reads CLK from EN, so a clock that never starts fails on its start-up.
STUCK = {"trim": "0 rising edges", "drift": "0 rising edges", "model": "CLK never rose to 90% of VDD"}


@pytest.mark.parametrize("bench", ["trim", "drift", "model"])
@pytest.mark.parametrize("mode, message", [
    ("exit", "ngspice exited with code 3"),
    ("error", "ngspice printed 'Error: unknown subckt"),
    ("timestep", "Timestep too small"),
    ("missing", "ngspice wrote no"),
    ("empty", "is empty"),
    ("garbled", "cannot be read"),
    ("short", "short of the"),
    ("stuck", None),
])
def test_failed_simulation_stops_the_bench(bench_environment, bench, mode, message):
    message = message or STUCK[bench]
    done = run_bench(bench, bench_environment | {"FAKE_NGSPICE_MODE": mode})

    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith(f"{bench}: ") and message in done.stderr


@pytest.mark.parametrize("bench", ["trim", "drift"])
def test_missing_simulator_or_corner(bench_environment, bench):
    done = run_bench(bench, bench_environment | {"QUORX_NGSPICE": "/nonexistent/ngspice"})
    assert done.returncode != 0 and "cannot start /nonexistent/ngspice" in done.stderr

    environment = dict(bench_environment)
    del environment["SIGNOFF_HEADER"]
    done = run_bench(bench, environment)
    assert done.returncode != 0 and done.stderr.strip() == f"{bench}: SIGNOFF_HEADER is not set"


def test_drift_runs_only_the_points_given(bench_environment, tmp_path):
    done = run_bench("drift", bench_environment | {"FAKE_F64_MHZ": "16.9"}, ["--points", "125,1.08 -40,1.32"])
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout)
    assert set(name for name in figures if name.startswith("dev_")) == {"dev_125c_1v08_pct", "dev_m40c_1v32_pct", "dev_27c_1v20_pct"}
    assert figures["dev_125c_1v08_pct"] == pytest.approx(100 * ((1 + 0.05 * -0.12) * (1 - 1e-4 * 98) - 1), abs=1e-4)
    assert len(list(tmp_path.glob("drift_*.sp"))) == 2


@pytest.mark.parametrize("points", ["125,1.1", "125", "", "hot,1.08"])
def test_drift_refuses_points_off_the_grid(bench_environment, points):
    done = run_bench("drift", bench_environment, ["--points", points])
    assert done.returncode != 0 and "--points" in done.stderr
