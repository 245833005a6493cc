import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def run(source, target):
    return subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)


def value(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def devices(path):
    found = {}
    for line in path.read_text().replace("\n+", " ").splitlines():
        if line.startswith("X"):
            words = line.split()
            nets = [word for word in words[1:] if "=" not in word]
            found[words[0]] = nets, {key: value(number) for key, number in (word.split("=") for word in words if "=" in word)}
    return found


@pytest.fixture
def merged(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(CASES / "merge_fingers.spice", target)
    assert result.returncode == 0, result.stderr
    assert "6 MOS instances, 4 after merging" in result.stdout
    return target


# MERGED FINGERS
def test_fingers_merge_into_the_first(merged):
    found = devices(merged)

    assert "X1" not in found and "X2" not in found
    nets, parameters = found["X0"]
    assert nets == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    assert parameters["w"] == pytest.approx(4e-6)
    assert parameters["ng"] == 4
    assert parameters["l"] == pytest.approx(0.13e-6)
    assert parameters["pre_layout"] == 0


def test_swapped_finger_keeps_its_junctions_on_their_nets(merged):
    parameters = devices(merged)["X0"][1]

    assert parameters["ad"] == pytest.approx(0.64e-12)
    assert parameters["as"] == pytest.approx(0.99e-12)
    assert parameters["pd"] == pytest.approx(5.18e-6)
    assert parameters["ps"] == pytest.approx(6.38e-6)


def test_other_length_or_gate_stays_apart(merged):
    found = devices(merged)

    assert found["X3"][1]["l"] == pytest.approx(4e-6) and found["X3"][1]["w"] == pytest.approx(0.5e-6)
    assert found["X4"][1]["l"] == pytest.approx(2e-6) and found["X4"][1]["w"] == pytest.approx(0.5e-6)
    assert found["X5"][0][1] == "A"
    assert "ng" not in found["X3"][1]


def test_everything_else_passes_unchanged(merged):
    source = (CASES / "merge_fingers.spice").read_text().splitlines()
    lines = merged.read_text().splitlines()

    kept = [line for line in source if not line.startswith(("X0", "X1", "X2", "+"))]
    assert [line for line in lines if not line.startswith("X0")] == kept
    assert lines.index(next(line for line in lines if line.startswith("X0"))) == 2


# BROKEN INPUT
@pytest.mark.parametrize("case", ["merge_fingers_garbled.spice", "merge_fingers_short.spice", "missing.spice"])
def test_broken_netlist_fails_without_output(tmp_path, case):
    target = tmp_path / "merged.spice"
    result = run(CASES / case, target)

    assert result.returncode != 0
    assert "merge_fingers:" in result.stderr
    assert not target.exists()


# COPIES
def test_copies_keep_one_finger_and_average_its_junctions(tmp_path):
    target = tmp_path / "copies.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), "--copies",
                             str(CASES / "merge_fingers.spice"), str(target)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "6 MOS instances, 5 after merging" in result.stdout
    found = devices(target)

    assert "X1" not in found
    nets, parameters = found["X0"]
    assert nets == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    assert parameters["m"] == 2
    assert parameters["w"] == pytest.approx(1e-6)
    assert "ng" not in parameters
    assert parameters["ad"] == pytest.approx(0.27e-12)
    assert parameters["as"] == pytest.approx(0.345e-12)
    assert parameters["pd"] == pytest.approx(2.09e-6)
    assert parameters["ps"] == pytest.approx(2.19e-6)
    assert found["X2"][1]["w"] == pytest.approx(2e-6) and found["X2"][1]["ng"] == 2
