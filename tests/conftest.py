import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))


@pytest.fixture
def bench_environment(tmp_path):
    """A tt corner whose simulator is the clock model in tests/cases."""
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n.param vdd=1.2\n.param vref=0.4\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    environment = {name: value for name, value in os.environ.items() if not name.startswith(("SIGNOFF_", "FAKE_"))}
    return environment | {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "",
        "SIGNOFF_VREF": "0.4",
        "PDK_ROOT": str(tmp_path),
        "QUORX_NGSPICE": f"{sys.executable} {CASES / 'fake_ngspice.py'}",
    }


def fake_factor(code):
    """The period law of the clock model in tests/cases/fake_ngspice.py, which the benches do not know."""
    return (0.65 + 0.7 * code / 127) / (0.65 + 0.7 * 64 / 127)


def run_bench(name, environment, arguments=()):
    return subprocess.run([sys.executable, f"benches/{name}.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
