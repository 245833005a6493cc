import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

ACTIV, PSD, NWELL, CONT, METAL1 = (1, 0), (14, 0), (31, 0), (6, 0), (8, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write_gds(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *corners in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def device(x=0.0, y=0.0):
    """An N+ area of 1 um x 1 um with a tie 5 um to its right, and a Metal1 strap."""
    return [(ACTIV, x, y, x + 1, y + 1), *tie(x + 6, y), (METAL1, x, y, x + 7, y + 0.16)]


def run(path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def run_rules(tmp_path, shapes):
    return run(write_gds(tmp_path / "case.gds", shapes))


def line(output, rule):
    return next(text for text in output.splitlines() if text.startswith(rule))


def figures(output, rule):
    text = line(output, rule)
    worst = re.search(r"worst ([\d.]+|inf) um", text)
    return int(re.search(r"(\d+) violations", text).group(1)), worst and float(worst.group(1))


# WHOLE LAYOUTS
def test_clean_layout_passes(tmp_path):
    status, output = run(write_gds(tmp_path / "clean.gds", device()))

    assert status == 0, output
    assert figures(output, "LU.b") == (0, pytest.approx(6.0, abs=0.01))
    assert figures(output, "wide-line spacing")[0] == 0


@pytest.mark.parametrize("cell", ["quorx_tcap", "quorx_mirror", "quorx_trig"])
def test_drawn_cell_passes(cell):
    gds = ROOT / f"build/layout/{cell}.gds"
    assert gds.is_file(), f"{gds} is not built: run make layout first"
    status, output = run(gds)

    assert status == 0, output


# LU.b
@pytest.mark.parametrize("distance, violations", [(19.99, 0), (20.01, 1), (25.0, 1)])
def test_tie_distance(tmp_path, distance, violations):
    shapes = [(ACTIV, 0, 0, 1, 1), *tie(distance, 0), (METAL1, 0, 0, 2, 0.16)]
    status, output = run(write_gds(tmp_path / "tie.gds", shapes))

    assert figures(output, "LU.b") == (violations, pytest.approx(distance, abs=0.01))
    assert (status != 0) == bool(violations), output


def test_tie_distance_is_euclidian(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), *tie(13, 17.2), (METAL1, 0, 0, 2, 0.16)]
    status, output = run(write_gds(tmp_path / "corner.gds", shapes))

    assert status != 0
    assert figures(output, "LU.b") == (1, pytest.approx((13**2 + 17.2**2) ** 0.5, abs=0.01))


@pytest.mark.parametrize("kind", ["no contact", "in a well", "none"])
def test_only_contacted_substrate_ties_count(tmp_path, kind):
    shapes = [(ACTIV, 0, 0, 1, 1), (METAL1, 0, 0, 2, 0.16)]
    if kind == "no contact":
        shapes += tie(6, 0)[:2]
    elif kind == "in a well":
        shapes += [*tie(6, 0), (NWELL, 5, -1, 8, 2)]
    status, output = run(write_gds(tmp_path / "tie.gds", shapes))

    assert status != 0
    assert figures(output, "LU.b")[0] == 1


def test_n_plus_inside_a_well_is_not_checked(tmp_path):
    shapes = [*device(), (ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2)]
    status, output = run(write_gds(tmp_path / "well.gds", shapes))

    assert status == 0, output


# WIDE-LINE SPACING
# (layer, wide line width, run, limit)
RULES = [("Metal1", 0.31, 1.5, 0.22)] + [(name, 0.4, 1.5, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")] \
    + [(name, 10.5, 10.5, 0.6) for name in ("Metal1", "Metal2", "Metal5")] + [("TopMetal2", 5.5, 50.5, 5.0)]


def pair(layer, width, run, space, wide_left):
    narrow = 0.2 if layer != "TopMetal2" else 2.0
    left, right = (width, narrow) if wide_left else (narrow, width)
    return [(METALS[layer], 0, 20, left, 20 + run), (METALS[layer], left + space, 20, left + space + right, 20 + run)]


@pytest.mark.parametrize("wide_left", [True, False], ids=["wide left", "wide right"])
@pytest.mark.parametrize("layer, width, run, limit", RULES)
def test_space_just_under_the_limit_is_caught(tmp_path, layer, width, run, limit, wide_left):
    shapes = device() + pair(layer, width, run, limit - 0.01, wide_left)
    status, output = run_rules(tmp_path, shapes)

    assert status != 0
    assert figures(output, "wide-line spacing") == (1, pytest.approx(limit - 0.01, abs=0.01))
    assert layer in line(output, "wide-line spacing")


@pytest.mark.parametrize("wide_left", [True, False], ids=["wide left", "wide right"])
@pytest.mark.parametrize("layer, width, run, limit", RULES)
def test_space_just_over_the_limit_passes(tmp_path, layer, width, run, limit, wide_left):
    shapes = device() + pair(layer, width, run, limit + 0.01, wide_left)
    status, output = run_rules(tmp_path, shapes)

    assert status == 0, output


@pytest.mark.parametrize("layer, width, run, space", [
    ("Metal1", 0.3, 1.5, 0.2),      # not wider than 0.3 um
    ("Metal2", 0.4, 1.0, 0.2),      # run not above 1 um
    ("Metal3", 9.9, 10.5, 0.5),     # 0.6 um needs a line wider than 10 um
    ("TopMetal2", 5.5, 49.0, 4.0),  # run not above 50 um
])
def test_narrow_lines_and_short_runs_keep_the_plain_rule(tmp_path, layer, width, run, space):
    status, output = run_rules(tmp_path, device() + pair(layer, width, run, space, True))

    assert status == 0, output


def test_broken_layout_by_a_known_margin(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), *tie(31, 0), (METAL1, 0, 0, 0.5, 2), (METAL1, 0.6, 0, 0.8, 2)]
    status, output = run_rules(tmp_path, shapes)

    assert status != 0
    assert figures(output, "LU.b") == (1, pytest.approx(31.0, abs=0.01))
    assert figures(output, "wide-line spacing") == (1, pytest.approx(0.1, abs=0.01))


# INPUTS
def test_missing_file_fails(tmp_path):
    status, output = run(tmp_path / "absent.gds")

    assert status != 0
    assert "cannot read" in output


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    status, output = run(garbled)

    assert status != 0
    assert "cannot read" in output


@pytest.mark.parametrize("missing, rule", [(ACTIV, "LU.b"), (METAL1, "wide-line spacing")])
def test_missing_layer_cannot_pass(tmp_path, missing, rule):
    shapes = [shape for shape in device() if shape[0] != missing]
    status, output = run(write_gds(tmp_path / "partial.gds", shapes))

    assert status != 0
    assert "cannot run" in line(output, rule)
