import cmath
import math
import subprocess
import sys

import pytest

from conftest import ROOT, read_figures
import loop_post
from oscmeas import MeasureError

POINTS_PER_DECADE = 50


def sweep(start=1.0, stop=1e9):
    count = round(POINTS_PER_DECADE * math.log10(stop / start))
    return [start * 10 ** (index / POINTS_PER_DECADE) for index in range(count + 1)]


def two_pole(dc_gain, first_hz, second_hz):
    return lambda frequency: dc_gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


def two_pole_margin(dc_gain, first_hz, second_hz):
    """Crossover in Hz and phase margin in degrees of two_pole, in closed form."""
    a, b = 1 / (first_hz * second_hz) ** 2, 1 / first_hz ** 2 + 1 / second_hz ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a)
    crossover = math.sqrt(square)
    return crossover, 180 - math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz))


def injection_ratios(gain, ratio):
    """Tv and Ti of a loop of gain T broken where the load over the source impedance is ratio."""
    forward = gain * (1 + ratio) / ratio
    return forward + 1 / ratio, (forward + 1) * ratio


def wrdata_text(frequencies, loops):
    """A wrdata file of loop_post.VECTORS, loops holding (gain, ratio) functions for codes 0 and 127."""
    header = " frequency " + " ".join(f"{vector} {vector}" for vector in loop_post.VECTORS)
    lines = [header]
    for frequency in frequencies:
        words = [f"{frequency:.8e}"]
        for gain, ratio in loops:
            for value in injection_ratios(gain(frequency), ratio(frequency)):
                words += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def run_post(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "benches/loop_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


STRONG_LOAD = lambda frequency: 100.0
WEAK_LOAD = lambda frequency: 0.01
CAPACITIVE_LOAD = lambda frequency: 1 / (2j * math.pi * frequency * 3e-12 * 50e3)


# COMBINATION
@pytest.mark.parametrize("ratio", [100.0, 0.01, 3 - 4j])
def test_double_injection_recovers_the_loop_gain(ratio):
    gain = 40 - 25j
    tv, ti = injection_ratios(gain, ratio)

    assert loop_post.loop_gain(tv, ti) == pytest.approx(gain, rel=1e-12)
    assert abs(tv - gain) > 0.5 or abs(ti - gain) > 0.5


def test_unwrapped_phase_runs_past_180():
    gains = [cmath.rect(1, math.radians(angle)) for angle in range(0, -300, -30)]
    assert loop_post.unwrapped_phase(gains) == pytest.approx(list(range(0, -300, -30)))


# MARGIN
@pytest.mark.parametrize("ratio", [STRONG_LOAD, WEAK_LOAD, CAPACITIVE_LOAD])
def test_margin_of_a_two_pole_loop(tmp_path, ratio):
    loop = two_pole(3e4, 60.0, 1.5e6)
    crossover, phase_margin = two_pole_margin(3e4, 60.0, 1.5e6)
    (tmp_path / "loop.txt").write_text(wrdata_text(sweep(), [(loop, ratio), (loop, ratio)]))

    figures = loop_post.loop_figures(*loop_post.read_ratios(tmp_path / "loop.txt"))

    assert abs(loop(crossover)) == pytest.approx(1, rel=1e-9)
    assert figures["pm0_deg"] == pytest.approx(phase_margin, abs=0.05)
    assert figures["ugf0_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    assert figures["dcgain0_db"] == pytest.approx(20 * math.log10(3e4), abs=0.01)


def test_margin_of_a_three_pole_loop():
    frequencies = sweep()
    gains = [1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 2e6) * (1 + 1j * f / 2e6)) for f in frequencies]
    _, crossover, phase_margin = loop_post.margin(frequencies, gains, "three poles")

    # Two equal poles at 2 MHz: unity gain near 0.85 MHz, found by bisection of the exact magnitude.
    low, high = 1e5, 1e7
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if 1e4 / (math.hypot(1, middle / 100) * (1 + (middle / 2e6) ** 2)) > 1 else (low, middle)
    expected_phase = math.atan(low / 100) + 2 * math.atan(low / 2e6)
    assert crossover == pytest.approx(low, rel=2e-3)
    assert 0.84e6 < low < 0.86e6
    assert phase_margin == pytest.approx(180 - math.degrees(expected_phase), abs=0.05)


@pytest.mark.parametrize("second_hz, worst", [((1.0e6, 3.0e6), 0), ((3.0e6, 1.0e6), 127)])
def test_worst_code_in_both_orders(tmp_path, second_hz, worst):
    loops = [(two_pole(3e4, 60.0, pole), CAPACITIVE_LOAD) for pole in second_hz]
    (tmp_path / "loop.txt").write_text(wrdata_text(sweep(), loops))

    done = run_post(tmp_path)
    figures = read_figures(done.stdout)

    assert done.returncode == 0, done.stderr
    for code, pole in zip((0, 127), second_hz):
        assert figures[f"pm{code}_deg"] == pytest.approx(two_pole_margin(3e4, 60.0, pole)[1], abs=0.05)
    assert figures["pm_deg"] == figures[f"pm{worst}_deg"]
    assert figures["pm_deg"] < figures[f"pm{127 - worst}_deg"] - 10


# FAILURES
def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "ngspice wrote no" in done.stderr


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + [lines[3].replace("e", "x", 4)] + lines[4:], "line 4 cannot be read"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], "line 4 cannot be read"),
    (lambda lines: lines[:3] + [lines[3].replace(lines[3].split()[1], "nan", 1)] + lines[4:], "line 4 is out of order"),
    (lambda lines: [lines[0].replace("ti127", "ti128")] + lines[1:], "not the column names"),
    (lambda lines: lines[:2], "holds no sweep"),
    (lambda lines: [], "is empty"),
])
def test_garbled_file_fails(tmp_path, change, message):
    loop = (two_pole(3e4, 60.0, 1.5e6), STRONG_LOAD)
    lines = wrdata_text(sweep(1, 1e3), [loop, loop]).splitlines()
    changed = change(lines)
    (tmp_path / "loop.txt").write_text("\n".join(changed) + "\n" if changed else "")

    done = run_post(tmp_path)
    assert done.returncode == 1
    assert message in done.stderr


def test_no_crossover_fails(tmp_path):
    loop = (two_pole(3e4, 60.0, 1.5e6), STRONG_LOAD)
    (tmp_path / "loop.txt").write_text(wrdata_text(sweep(1, 1e5), [loop, loop]))

    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "never falls to 1" in done.stderr


@pytest.mark.parametrize("dc_gain", [0.8, -300.0])
def test_loop_gain_not_above_one_at_dc_fails(dc_gain):
    frequencies = sweep(1, 1e9)
    gains = [two_pole(dc_gain, 60.0, 1.5e6)(frequency) for frequency in frequencies]
    with pytest.raises(MeasureError, match="not a negative feedback above 1"):
        loop_post.margin(frequencies, gains, "code 0")
