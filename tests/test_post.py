import math
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from oscmeas import MeasureError
import osc_post
import powerup_post

PERIOD = 62.5e-9


def clock_edges(first, periods):
    edges = [first]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


# FIRST PERIODS
@pytest.mark.parametrize("early", [[0.96 * PERIOD, 1.01 * PERIOD], [1.01 * PERIOD, 0.96 * PERIOD]])
def test_shortest_period_and_settling_in_both_orders(early):
    edges = clock_edges(0.3e-6, early + [1.003 * PERIOD] + [PERIOD] * 8)
    share, settle = osc_post.first_periods(edges, 0.3e-6, PERIOD)

    assert share == pytest.approx(96.0)
    assert settle == pytest.approx((edges[2] - osc_post.EN_RISE) * 1e6)


def test_half_length_period_reads_half():
    edges = clock_edges(0.3e-6, [PERIOD / 2] + [PERIOD] * 6)
    share, settle = osc_post.first_periods(edges, 0.3e-6, PERIOD)

    assert share == pytest.approx(50.0)
    assert settle == pytest.approx((edges[1] - osc_post.EN_RISE) * 1e6)


def test_periods_count_from_the_full_swing_edge():
    edges = clock_edges(0.2e-6, [0.5 * PERIOD] + [PERIOD] * 6)
    share, _ = osc_post.first_periods(edges, edges[1] + 0.1e-9, PERIOD)

    assert share == pytest.approx(100.0)


def test_settled_clock_settles_at_its_first_edge():
    edges = clock_edges(0.4e-6, [PERIOD] * 6)
    assert osc_post.first_periods(edges, 0.4e-6, PERIOD, enable=0.1e-6)[1] == pytest.approx(0.3)


@pytest.mark.parametrize("edges, message", [
    ([0.3e-6, 0.36e-6], "3 needed"),
    (clock_edges(0.3e-6, [PERIOD] * 4 + [1.02 * PERIOD]), "has not settled"),
])
def test_first_periods_refuse_short_or_unsettled_runs(edges, message):
    with pytest.raises(MeasureError, match=message):
        osc_post.first_periods(edges, 0.3e-6, PERIOD)


def test_first_periods_need_an_edge_before_full_swing():
    with pytest.raises(MeasureError, match="3 needed"):
        osc_post.first_periods(clock_edges(0.3e-6, [PERIOD] * 4), 0.2e-6, PERIOD)


# SELF-BIAS START
def test_half_rise_of_an_exponential():
    tau = 80e-9
    times = [index * 1e-9 for index in range(1300)]
    values = [0.0 if time < osc_post.EN_RISE else 0.05 * (1 - math.exp(-(time - osc_post.EN_RISE) / tau)) for time in times]

    assert osc_post.half_rise_us(times, values, (0.9e-6, 1.2e-6)) == pytest.approx(tau * math.log(2) * 1e6, abs=2e-3)


def test_half_rise_ignores_what_comes_before_enable():
    times = [index * 1e-9 for index in range(1000)]
    values = [0.04 if time < 50e-9 else (0.0 if time < 300e-9 else 0.05) for time in times]

    assert osc_post.half_rise_us(times, values, (0.5e-6, 0.9e-6)) == pytest.approx(0.2, abs=2e-3)


@pytest.mark.parametrize("values, message", [
    ([0.0] * 100, "not positive"),
    ([-0.01] * 100, "not positive"),
])
def test_half_rise_refuses_a_dead_block(values, message):
    times = [index * 10e-9 for index in range(100)]
    with pytest.raises(MeasureError, match=message):
        osc_post.half_rise_us(times, values, (0.5e-6, 0.9e-6))


def test_half_rise_needs_samples_in_the_window():
    with pytest.raises(MeasureError, match="no samples"):
        osc_post.half_rise_us([0.0, 1e-7], [0.0, 0.05], (0.5e-6, 0.9e-6))


# EDGES WHILE STOPPED
def ramp_clock(pulses, vdd=1.2, start_high=False):
    """CLK samples every ns up to EN, high during each (begin, end) pulse, or from the start."""
    times = [index * 1e-9 for index in range(3100)]
    values = []
    for time in times:
        high = start_high or any(begin <= time < end for begin, end in pulses)
        values.append(powerup_post.supply(time, vdd) if high else 0.0)
    return times, values


@pytest.mark.parametrize("pulses, start_high, count", [
    ([], False, 0),
    ([(1.0e-6, 1.398e-6)], False, 1),
    ([(1.0e-6, 1.2e-6), (2.2e-6, 2.3e-6)], False, 2),
    ([], True, 1),
    ([(0.1e-6, 0.2e-6)], False, 0),
])
def test_edges_while_stopped(pulses, start_high, count):
    times, values = ramp_clock(pulses, start_high=start_high)
    assert powerup_post.edges_while_stopped(times, values, 1.2) == count


def test_highest_stopped_level():
    times, values = ramp_clock([])
    values = [0.3 * powerup_post.supply(time, 1.2) if 1.5e-6 < time < 1.6e-6 else value for time, value in zip(times, values)]
    assert powerup_post.highest_stopped_pct(times, values, 1.2) == pytest.approx(30.0)
    assert powerup_post.edges_while_stopped(times, values, 1.2) == 0


def test_highest_stopped_level_needs_samples():
    with pytest.raises(MeasureError, match="no CLK samples"):
        powerup_post.highest_stopped_pct([0.0, 1e-7], [0.0, 0.0], 1.2)


# SCRIPTS
def run_post(script, folder, arguments=(), settings=()):
    gates = folder / "gates.spice"
    gates.write_text(".subckt quorx_ready_gates VDD VSS en clk ready\n.ends\n")
    environment = {name: value for name, value in os.environ.items() if not name.startswith(("SIGNOFF_", "FAKE_"))}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": "tt",
                    "PDK_ROOT": str(folder), "QUORX_READY_GATES": str(gates),
                    "QUORX_NGSPICE": f"{sys.executable} {CASES / 'fake_ready_ngspice.py'}", **dict(settings)}
    return subprocess.run([sys.executable, f"benches/{script}.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def write_clock(path, stop, start, period, vdd=1.2):
    lines = [" time v(clk)"]
    for index in range(round(stop / 0.25e-9) + 1):
        time = index * 0.25e-9
        phase = (time - start) % period
        high = time >= start and phase < period / 2
        lines.append(f" {time:.6e} {vdd if high else 0.0:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_osc_post_needs_the_ptat_waveform(tmp_path):
    write_clock(tmp_path / "clk.txt", osc_post.STOP, 0.3e-6, PERIOD)
    done = run_post("osc_post", tmp_path)
    assert done.returncode == 1 and "ptat.txt" in done.stderr


def write_osc_run(folder, core="idd_core_ua = 72.5"):
    write_clock(folder / "clk.txt", osc_post.STOP, 0.3e-6, PERIOD)
    (folder / "ptat.txt").write_text(f" time v(xdut.xtrig.pr)\n 0 0\n 1e-7 0\n 2e-7 0.05\n {osc_post.STOP} 0.05\n")
    (folder / "run.log").write_text(f"Circuit: Quorx\n{core}\nvbp_ripple_mv = 7.0\n")


def test_osc_post_reads_a_known_clock(tmp_path):
    write_osc_run(tmp_path)
    done = run_post("osc_post", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["freq_mhz"]) == pytest.approx(16.0, rel=1e-3)
    assert float(figures["first_period_pct"]) == pytest.approx(100.0, abs=0.1)
    assert float(figures["selfbias_start_us"]) == pytest.approx(0.05, abs=1e-4)
    assert float(figures["settle_fine_us"]) == pytest.approx(0.2, abs=1e-3)
    assert float(figures["ready_idd_ua"]) == pytest.approx(0.25)
    assert float(figures["ready_counting_idd_ua"]) == pytest.approx(4.25)
    assert float(figures["idd_ua"]) == pytest.approx(72.75)
    assert float(figures["idd_counting_ua"]) == pytest.approx(76.75)
    # READY's window: eight periods from the 36th rising edge of a clock that starts at 0.3 us
    window = re.search(r"^meas tran ready_idd avg i\(vdd\) from=(\S+) to=(\S+)$",
                       (tmp_path / "ready_current.sp").read_text(), re.MULTILINE)
    begin, end = float(window[1]), float(window[2])
    assert begin == pytest.approx(0.3e-6 + 35 * PERIOD, abs=0.2e-9)
    assert end - begin == pytest.approx(8 * PERIOD, abs=1e-12)


def test_osc_post_needs_ready_high_after_its_count(tmp_path):
    write_osc_run(tmp_path)
    done = run_post("osc_post", tmp_path, settings={"FAKE_READY_LEVEL": "0"})
    assert done.returncode == 1 and "not low and then high" in done.stderr


def test_osc_post_leaves_the_ready_gates_out_of_mismatch_samples(tmp_path):
    write_osc_run(tmp_path)
    done = run_post("osc_post", tmp_path, settings={"SIGNOFF_SEED": "7", "FAKE_READY_MODE": "error"})
    assert done.returncode == 0, done.stderr
    assert "idd_ua" not in done.stdout and "freq_mhz" in done.stdout


@pytest.mark.parametrize("core, message", [
    ("", "0 times"),
    ("idd_core_ua = 70\nidd_core_ua = 71", "2 times"),
    ("idd_core_ua = 7O.1", "not a number"),
])
def test_osc_post_fails_without_the_deck_current(tmp_path, core, message):
    write_osc_run(tmp_path, core)
    done = run_post("osc_post", tmp_path)
    assert done.returncode == 1 and message in done.stderr


def test_osc_post_fails_when_the_ready_run_fails(tmp_path):
    write_osc_run(tmp_path)
    done = run_post("osc_post", tmp_path, settings={"FAKE_READY_MODE": "error"})
    assert done.returncode == 1 and "timestep too small" in done.stderr


# FINE SETTLING
@pytest.mark.parametrize("late", [[1.0008 * PERIOD, 0.9997 * PERIOD], [0.9992 * PERIOD, 1.0003 * PERIOD]])
def test_fine_settling_in_both_orders(late):
    edges = clock_edges(0.7e-6, [1.01 * PERIOD] + late + [PERIOD] * 6)
    settle, final = osc_post.settle_fine_us(edges)
    assert final == pytest.approx(PERIOD)
    assert settle == pytest.approx((edges[2] - osc_post.EN_RISE) * 1e6)


def test_fine_settling_reads_a_double_period():
    edges = clock_edges(0.7e-6, [2 * PERIOD] * 2 + [PERIOD] * 5)
    settle, _ = osc_post.settle_fine_us(edges)
    assert settle == pytest.approx((edges[2] - osc_post.EN_RISE) * 1e6)


@pytest.mark.parametrize("edges, message", [
    (clock_edges(0.7e-6, [PERIOD] * 3), "5 needed"),
    (clock_edges(0.7e-6, [PERIOD] * 6 + [1.002 * PERIOD]), "has not settled"),
])
def test_fine_settling_refuses_short_or_unsettled_runs(edges, message):
    with pytest.raises(MeasureError, match=message):
        osc_post.settle_fine_us(edges)


@pytest.mark.parametrize("stretch", [1.001, 0.999])
def test_long_run_reads_the_window_shift(stretch):
    # Periods 0.1% longer or shorter from 1.5 us on: the window, 0.8 to 1.2 us after EN, reads 0.1%
    # off the end in the opposite sense, and the clock is settled at 1.5 us
    edges, time = [], 0.3e-6
    while time < 3e-6:
        edges.append(time)
        time += PERIOD if time < 1.5e-6 else stretch * PERIOD
    window = (osc_post.EN_RISE + 0.8e-6, osc_post.EN_RISE + 1.2e-6)
    figures = osc_post.long_figures(edges, window)
    assert figures["window_shift_pct"] == pytest.approx(100 * (stretch - 1), abs=0.005)
    assert figures["final_mhz"] == pytest.approx(16.0 / stretch, rel=1e-4)
    assert 1.35 < figures["settle_fine_us"] < 1.5


def test_osc_post_reads_the_long_run(tmp_path):
    # 0.1% longer periods from 1.5 us on: the window reads 0.1% short of the end, settled at 1.5 us
    stretch = 1.001
    lines, level, switch = [" time v(clk)", " 0 0"], 0.0, 0.3e-6
    while switch < osc_post.LONG_STOP:
        lines += [f" {switch - 50e-12:.9e} {level:.6e}", f" {switch + 50e-12:.9e} {1.2 - level:.6e}"]
        level = 1.2 - level
        switch += (PERIOD if switch < 1.5e-6 else stretch * PERIOD) / 2
    lines.append(f" {osc_post.LONG_STOP:.9e} {level:.6e}")
    (tmp_path / "clk.txt").write_text("\n".join(lines) + "\n")
    done = run_post("osc_post", tmp_path, ["--long"])
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["window_shift_pct"]) == pytest.approx(0.1, abs=0.005)
    assert float(figures["final_mhz"]) == pytest.approx(16.0 / stretch, rel=1e-4)
    assert 1.35 < float(figures["settle_fine_us"]) < 1.5


def test_long_run_needs_the_window():
    edges = clock_edges(0.3e-6, [PERIOD] * 40)
    with pytest.raises(MeasureError, match="0 CLK rising edges between 4 and 4.4 us"):
        osc_post.long_figures(edges, (4e-6, 4.4e-6))


@pytest.mark.parametrize("text", [None, "", " time v(clk)\n 0 0\n 1e-6 junk\n"])
def test_powerup_post_fails_on_missing_or_garbled_clock(tmp_path, text):
    if text is not None:
        (tmp_path / "clk.txt").write_text(text)
    done = run_post("powerup_post", tmp_path)
    assert done.returncode == 1 and "powerup_post:" in done.stderr


def write_ready(path, rise, vdd=1.2, stop=powerup_post.STOP, fall=None):
    lines = [" time v(ready)", " 0 0"]
    lines += [f" {rise:.6e} 0", f" {rise + 1e-10:.6e} {vdd}"]
    if fall is not None:
        lines += [f" {fall:.6e} {vdd}", f" {fall + 1e-10:.6e} 0"]
    lines.append(f" {stop:.6e} {0 if fall is not None else vdd}")
    path.write_text("\n".join(lines) + "\n")


def test_powerup_post_reads_a_clean_start(tmp_path):
    write_clock(tmp_path / "clk.txt", powerup_post.STOP, 3.2e-6, PERIOD)
    (tmp_path / "run.log").write_text("idd_en_low_core_ua = 0.77\n")
    # The 34th rising edge from 3.2 us, where the clock crosses half the supply
    write_ready(tmp_path / "ready.txt", 3.2e-6 + 33 * PERIOD + 0.2e-9)
    done = run_post("powerup_post", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["clk_edges_en_low"] == "0"
    assert float(figures["powerup_startup_us"]) == pytest.approx(0.2, abs=1e-3)
    assert float(figures["powerup_first_period_pct"]) == pytest.approx(100.0, abs=0.1)
    assert figures["ready_clk_edges"] == "34"
    assert float(figures["ready_us"]) == pytest.approx(0.2 + 33 * PERIOD * 1e6, abs=1e-3)
    assert float(figures["ready_error_pct"]) == pytest.approx(0.0, abs=0.01)
    assert figures["ready_edges_en_low"] == "0"
    assert float(figures["ready_margin_us"]) == pytest.approx(33 * PERIOD * 1e6, abs=2e-3)
    assert float(figures["idd_en_low_ua"]) == pytest.approx(0.80)
    assert float(figures["ready_en_low_ua"]) == pytest.approx(0.03)
    assert float(figures["powerup_window_shift_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["powerup_settle_fine_us"]) == pytest.approx(0.2, abs=1e-3)
    assert float(figures["powerup_final_mhz"]) == pytest.approx(16.0, rel=1e-4)


@pytest.mark.parametrize("text", [None, "", " time v(ready)\n 0 0\n 1e-6 junk\n"])
def test_powerup_post_fails_on_missing_or_garbled_ready(tmp_path, text):
    write_clock(tmp_path / "clk.txt", powerup_post.STOP, 3.2e-6, PERIOD)
    if text is not None:
        (tmp_path / "ready.txt").write_text(text)
    done = run_post("powerup_post", tmp_path)
    assert done.returncode == 1 and "ready.txt" in done.stderr


# READY
def ready_wave(rise, fall=None, stop=6.8e-6, vdd=1.2):
    times = [0.0, rise, rise + 1e-10, stop]
    values = [0.0, 0.0, vdd, vdd]
    if fall is not None:
        times = [0.0, rise, rise + 1e-10, fall, fall + 1e-10, stop]
        values = [0.0, 0.0, vdd, vdd, 0.0, 0.0]
    return times, values


@pytest.mark.parametrize("late", [1.02, 0.98])
def test_ready_error_takes_the_worst_period_after_ready_either_sign(late):
    periods = [PERIOD] * 35 + [PERIOD, late * PERIOD, PERIOD, 1.004 * PERIOD, PERIOD]
    edges = clock_edges(3.2e-6, periods)
    times, values = ready_wave(edges[33] + 1e-10)
    figures = powerup_post.ready_figures(edges, times, values, 1.2, PERIOD)
    assert figures["ready_clk_edges"] == 34
    assert figures["ready_error_pct"] == pytest.approx(2.0)
    assert figures["ready_us"] == pytest.approx((edges[33] + 1.5e-10 - powerup_post.EN_RISE) * 1e6, abs=1e-6)


def test_ready_error_ignores_periods_before_ready():
    edges = clock_edges(3.2e-6, [0.9 * PERIOD] + [PERIOD] * 45)
    times, values = ready_wave(edges[33] + 1e-10)
    assert powerup_post.ready_figures(edges, times, values, 1.2, PERIOD)["ready_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_ready_that_falls_and_never_rises_after_en_fails():
    edges = clock_edges(3.2e-6, [PERIOD] * 45)
    times, values = [0.0, 3.1e-6, 3.1001e-6, 6.8e-6], [1.2, 1.2, 0.0, 0.0]
    with pytest.raises(MeasureError, match="READY never rose"):
        powerup_post.ready_figures(edges, times, values, 1.2, PERIOD)


def test_ready_near_the_end_of_the_run_fails():
    edges = clock_edges(3.2e-6, [PERIOD] * 35)
    times, values = ready_wave(edges[33] + 1e-10)
    with pytest.raises(MeasureError, match="3 needed"):
        powerup_post.ready_figures(edges, times, values, 1.2, PERIOD)


def test_powerup_post_needs_the_deck_current(tmp_path):
    write_clock(tmp_path / "clk.txt", powerup_post.STOP, 3.2e-6, PERIOD)
    write_ready(tmp_path / "ready.txt", 3.2e-6 + 33 * PERIOD + 0.2e-9)
    (tmp_path / "run.log").write_text("idd_en_low_ua = 0.77\n")
    done = run_post("powerup_post", tmp_path)
    assert done.returncode == 1 and "idd_en_low_core_ua 0 times" in done.stderr
