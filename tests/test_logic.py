import signal
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
import logic
from logic import LogicError

BENCH_LOG = (CASES / "logic_bench.log").read_text()
RESET_LOG = (CASES / "logic_reset.log").read_text()


def run_logic(environment, *arguments):
    return subprocess.run([sys.executable, "benches/logic.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def fake_tools(bench_environment, tmp_path):
    """Fake iverilog and vvp, the latter printing the case log named for each bench."""
    model = tmp_path / "quorx.sv"
    table = tmp_path / "tt.tbl"
    model.write_text("")
    table.write_text("")
    environment = bench_environment | {
        "QUORX_IVERILOG": f"{sys.executable} {CASES / 'logic_fake_iverilog.py'}",
        "QUORX_VVP": f"{sys.executable} {CASES / 'logic_fake_vvp.py'}",
        "FAKE_LOG_QUORX_READY_TB": str(CASES / "logic_bench.log"),
        "FAKE_LOG_QUORX_READY_RESET_TB": str(CASES / "logic_reset.log"),
    }
    return environment, ["--model", str(model), "--table", str(table)]


def refused(done):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("logic: ")


# READING THE LOGS
def test_bench_counts():
    assert logic.bench_figures(BENCH_LOG) == {"checks": 33, "failures": 2}


def test_reset_counts():
    assert logic.reset_figures(RESET_LOG) == {"unknown_outputs": 2040, "clock_edges": 121}


@pytest.mark.parametrize("text, message", [
    ((CASES / "logic_bench_cut.log").read_text(), "no 'failures = ' line"),
    (BENCH_LOG.replace("failures = 2", "failures = 2x"), "is not a count"),
    (BENCH_LOG.replace("checks = 33", "checks = -3"), "is not a count"),
    (BENCH_LOG.replace("checks = 33", "checks = 3.3e1"), "is not a count"),
    (BENCH_LOG.replace("checks = 33", "checks ="), "no 'checks = ' line"),
    (BENCH_LOG + "failures = 0\n", "2 'failures = ' lines"),
    (BENCH_LOG.replace("failures = 2", "failures = 1"), "but 2 failure lines"),
    (BENCH_LOG.replace("checks = 33", "checks = 1"), "exceeds checks"),
    ((CASES / "logic_vvp_error.log").read_text(), "simulator error: %load/v error"),
    ("", "no 'checks = ' line"),
])
def test_garbled_bench_log_fails(text, message):
    with pytest.raises(LogicError, match=message):
        logic.bench_figures(text)


@pytest.mark.parametrize("text, message", [
    (RESET_LOG.replace("unknown_outputs = 2040", ""), "no 'unknown_outputs = ' line"),
    (RESET_LOG.replace("unknown_outputs = 2040", "unknown_outputs = many"), "is not a count"),
    (RESET_LOG.replace("clock_edges = 121", "clock_edges = 33"), "fewer than the 34"),
    (RESET_LOG + "FATAL: benches/quorx_ready_reset_tb.sv:80: table missing\n", "simulator error: FATAL"),
])
def test_garbled_reset_log_fails(text, message):
    with pytest.raises(LogicError, match=message):
        logic.reset_figures(text)


# THE COMMAND
def test_figures_from_both_benches(fake_tools):
    environment, arguments = fake_tools
    done = run_logic(environment, *arguments)

    assert done.returncode == 0, done.stderr
    assert done.stdout == "checks = 33\nfailures = 2\nunknown_outputs = 2040\n"
    assert done.stderr.count("FAIL at ") == 2


def test_failed_compile_fails(fake_tools):
    environment, arguments = fake_tools
    done = run_logic(environment | {"FAKE_IVERILOG_ERROR": "model.sv:4: syntax error"}, *arguments)

    refused(done)
    assert "quorx_ready_tb did not compile" in done.stderr
    assert "model.sv:4: syntax error" in done.stderr


@pytest.mark.parametrize("status", ["1", str(-signal.SIGSEGV)])
def test_crashed_simulation_fails(fake_tools, status):
    environment, arguments = fake_tools
    refused(run_logic(environment | {"FAKE_VVP_STATUS": status}, *arguments))


def test_garbled_summary_fails(fake_tools):
    environment, arguments = fake_tools
    done = run_logic(environment | {"FAKE_LOG_QUORX_READY_TB": str(CASES / "logic_bench_cut.log")}, *arguments)

    refused(done)
    assert "no 'failures = ' line" in done.stderr


def test_missing_model_fails(fake_tools, tmp_path):
    environment, _ = fake_tools
    done = run_logic(environment, "--model", str(tmp_path / "absent.sv"))

    refused(done)
    assert "absent.sv is missing" in done.stderr


def test_missing_simulator_fails(fake_tools):
    environment, arguments = fake_tools
    refused(run_logic(environment | {"QUORX_IVERILOG": "/nonexistent/iverilog"}, *arguments))


def test_unset_folder_fails(fake_tools):
    environment, arguments = fake_tools
    environment = {name: value for name, value in environment.items() if name != "SIGNOFF_DIR"}
    refused(run_logic(environment, *arguments))


def test_syntax_error_in_icarus_fails(bench_environment, tmp_path):
    table = tmp_path / "tt.tbl"
    table.write_text("")
    done = run_logic(bench_environment, "--model", str(CASES / "logic_syntax_error.sv"), "--table", str(table))

    refused(done)
    assert "logic_syntax_error.sv:4: syntax error" in done.stderr
