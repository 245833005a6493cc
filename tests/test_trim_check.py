import subprocess
import sys

import pytest

from conftest import ROOT, fake_factor, read_figures
import oscmeas


def run_check(environment, *arguments):
    return subprocess.run([sys.executable, "benches/trim_check.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def model_mhz(code, f64=16.5):
    return f64 / fake_factor(code)


def write_table(path, readings):
    rows = ["code,freq_mhz,up_mhz,down_mhz"] + [f"{code},{mhz:.6f},{mhz:.6f},{mhz:.6f}" for code, mhz in enumerate(readings)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_combined_sweep_agrees_where_each_order_lags(bench_environment, tmp_path):
    done = run_check(bench_environment | {"FAKE_LAG": "0.3"})
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout)

    best = min(range(128), key=lambda code: abs(model_mhz(code) - 16))
    assert figures["chosen_code"] == best
    assert figures["worst_error_pct"] < 1e-3
    # The measured period carries 0.3 * 0.7 of the step from the code before it (0.3 * 0.49
    # below code 32, held a period longer): the upward reading is fast and the downward one slow,
    # each by 0.15 to 0.21 of a step of 0.8 to 1.3%.
    assert 0.1 < figures["up_error_pct"] < 0.3
    assert -0.3 < figures["down_error_pct"] < -0.1
    codes = {best, 32, 64, 96, figures["step_code"], figures["step_code"] + 1}
    assert len(list(tmp_path.glob("single_code*.sp"))) == len(codes)
    assert figures["settled_step_pct"] == pytest.approx(figures["swept_step_pct"], abs=1e-3)


def test_table_of_an_earlier_sweep(bench_environment, tmp_path):
    readings = [model_mhz(code) for code in range(128)]
    readings[64] *= 1.01  # the table reads code 64 one percent fast
    table = write_table(tmp_path / "sweep.csv", readings)

    done = run_check(bench_environment, "--table", str(table))
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout)
    assert figures["error_code64_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["error_code32_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["worst_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert not (tmp_path / "trim_up.sp").exists()


def test_table_named_by_corner(bench_environment, tmp_path):
    (tmp_path / "runs/tt_temp_27").mkdir(parents=True)
    (tmp_path / "runs/fast_temp_27").mkdir(parents=True)
    readings = [model_mhz(code) for code in range(128)]
    write_table(tmp_path / "runs/fast_temp_27/trim.csv", [mhz * 1.02 for mhz in readings])
    write_table(tmp_path / "runs/tt_temp_27/trim.csv", readings)

    done = run_check(bench_environment, "--table", str(tmp_path / "runs/{corner}_*/trim.csv"))
    assert done.returncode == 0, done.stderr
    assert read_figures(done.stdout)["worst_error_pct"] < 1e-3

    (tmp_path / "runs/tt_temp_125").mkdir()
    write_table(tmp_path / "runs/tt_temp_125/trim.csv", readings)
    done = run_check(bench_environment, "--table", str(tmp_path / "runs/{corner}_*/trim.csv"))
    assert done.returncode != 0 and "names 2 files, not one" in done.stderr


def test_table_errors_fail_the_check(bench_environment, tmp_path):
    done = run_check(bench_environment, "--table", str(tmp_path / "none.csv"))
    assert done.returncode != 0 and "trim_check: there is no sweep table" in done.stderr

    table = write_table(tmp_path / "sweep.csv", [model_mhz(code) for code in range(128)])
    lines = table.read_text().splitlines()

    table.write_text("\n".join(["code,freq_mhz"] + lines[1:]) + "\n")
    done = run_check(bench_environment, "--table", str(table))
    assert done.returncode != 0 and "does not start with the columns" in done.stderr

    table.write_text("\n".join(lines[:50] + ["49,16.1,x,16.1"] + lines[51:]) + "\n")
    done = run_check(bench_environment, "--table", str(table))
    assert done.returncode != 0 and "line 51 cannot be read" in done.stderr

    table.write_text("\n".join(lines[:100]) + "\n")
    done = run_check(bench_environment, "--table", str(table))
    assert done.returncode != 0 and "holds 99 codes, not 128" in done.stderr


def test_failed_single_run_fails_the_check(bench_environment, tmp_path):
    table = write_table(tmp_path / "sweep.csv", [model_mhz(code) for code in range(128)])
    done = run_check(bench_environment | {"FAKE_NGSPICE_MODE": "garbled"}, "--table", str(table))
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.startswith("trim_check: ") and "single_code" in done.stderr and "cannot be read" in done.stderr
