import pytest

from conftest import CASES
import drift
import oscmeas
import trim
from oscmeas import MeasureError

SQUARE_RISES = [20.15e-9 + n * 62.5e-9 for n in range(6)]
SQUARE_FALLS = [45.25e-9 + n * 62.5e-9 for n in range(6)]


def law_mhz(code, f64=16.0):
    return f64 / oscmeas.period_factor(code)


# WAVEFORM
def test_square_wave_edges_frequency_and_duty():
    times, values = oscmeas.read_wrdata(CASES / "square_16mhz.txt", 395e-9)
    rises = oscmeas.rising_edges(times, values, 1.2)
    falls = oscmeas.falling_edges(times, values, 1.2)

    assert rises == pytest.approx(SQUARE_RISES, abs=1e-15)
    assert falls == pytest.approx(SQUARE_FALLS, abs=1e-15)
    assert oscmeas.frequency_mhz(rises) == pytest.approx(16.0, rel=1e-9)
    assert oscmeas.duty_pct(rises, falls) == pytest.approx(100 * 25.1 / 62.5, rel=1e-9)


def test_ringing_edge_gives_one_crossing():
    times = [0, 1, 2, 3, 4, 5, 6, 7]
    values = [0.0, 0.7, 0.55, 0.65, 1.2, 1.2, 0.5, 0.0]

    assert oscmeas.crossings(times, values, 0.6, 0.12) == pytest.approx([0.6 / 0.7])
    assert oscmeas.crossings(times, values, 0.6, 0.12, rising=False) == pytest.approx([5 + 0.6 / 0.7])
    assert len(oscmeas.crossings(times, values, 0.6, 0.0)) == 2


def test_window_drops_settling_periods():
    rises = [n * 1e-6 for n in range(10)]

    assert oscmeas.window_edges(rises, 2.5e-6, 8e-6, 1, 2, "code 3") == pytest.approx([4e-6, 5e-6, 6e-6])
    with pytest.raises(MeasureError, match=r"code 3: 3 rising edges .* 4 needed"):
        oscmeas.window_edges(rises, 2.5e-6, 5.5e-6, 1, 2, "code 3")


def test_duty_needs_a_falling_edge_in_every_period():
    with pytest.raises(MeasureError, match="no CLK falling edge"):
        oscmeas.duty_pct([0.0, 1.0, 2.0], [0.5])


# WRDATA
@pytest.mark.parametrize("text, message", [
    (None, "ngspice wrote no"),
    ("", "is empty"),
    (" time v(out)\n 0 0\n 1e-6 0\n", "not the column names"),
    (" time v(clk)\n 0 0\n 5e-7 garbage\n 1e-6 0\n", "line 3 cannot be read"),
    (" time v(clk)\n 0 0\n 5e-7 0 1\n 1e-6 0\n", "line 3 cannot be read"),
    (" time v(clk)\n 0 0\n 5e-7 nan\n 1e-6 0\n", "line 3 is out of order or not finite"),
    (" time v(clk)\n 0 0\n 6e-7 0\n 5e-7 0\n 1e-6 0\n", "line 4 is out of order"),
    (" time v(clk)\n 0 0\n", "holds no waveform"),
    (" time v(clk)\n 0 0\n 5e-7 0\n", "ends at 0.5000 us, short of the 1.0000 us"),
])
def test_bad_wrdata_is_refused(tmp_path, text, message):
    path = tmp_path / "clk.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        oscmeas.read_wrdata(path, 1e-6)


@pytest.mark.parametrize("log, found", [
    ("Circuit: quorx\nNote: Simulation executed from .control section\n", None),
    ("Warning: vsupply: no DC value, transient time 0 value used\n", None),
    ("Circuit: quorx\nError: unknown subckt: xdut quorx\n", "Error: unknown subckt: xdut quorx"),
    ("\n\n  ERROR: fatal error in ngspice, exit(1)\n", "ERROR: fatal error in ngspice, exit(1)"),
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-06\n", "doAnalyses: TRAN:  Timestep too small; time = 2e-06"),
    ("tran simulation(s) aborted\n", "tran simulation(s) aborted"),
])
def test_log_errors(log, found):
    assert oscmeas.first_error(log) == found


# TRIM SOURCES
def test_trim_bit_order():
    assert oscmeas.dc_trim(64)[:2] == ["vtrim6 trim6_drive 0 {vdd}", "rtrim6 trim6_drive trim6 1k"]
    assert [line for line in oscmeas.dc_trim(64) if line.endswith("{vdd}")] == ["vtrim6 trim6_drive 0 {vdd}"]
    assert [line for line in oscmeas.dc_trim(1) if line.endswith("{vdd}")] == ["vtrim0 trim0_drive 0 {vdd}"]
    assert len(oscmeas.dc_trim(0)) == 14


def test_swept_trim_edges():
    lines = oscmeas.swept_trim([0, 1, 2, 3], [0.0, 1e-6, 2e-6, 3e-6])
    bit0 = lines[lines.index("vtrim0 trim0_drive 0 pwl(") + 1]
    bit1 = lines[lines.index("vtrim1 trim1_drive 0 pwl(") + 1]

    assert bit0 == "+ 0 0 1000.0000n 0 1000.2000n {vdd} 2000.0000n {vdd} 2000.2000n 0 3000.0000n 0 3000.2000n {vdd}"
    assert bit1 == "+ 0 0 2000.0050n 0 2000.2050n {vdd}"
    assert lines[lines.index("vtrim6 trim6_drive 0 pwl(") + 1] == "+ 0 0"


@pytest.mark.parametrize("direction", ["up", "down"])
def test_sweep_schedule(direction):
    codes = trim.ORDERS[direction]
    changes, windows = trim.schedule(codes, 1, 2, 1.3, 2.1e-6)

    assert changes[0] == 0 and windows[0][0] == 2.1e-6
    assert all(end == change for (_, end), change in zip(windows, changes[1:]))
    assert all(begin == change + oscmeas.CODE_CHANGE for (begin, _), change in zip(windows[1:], changes[1:]))
    length = {code: end - begin for code, (begin, end) in zip(codes, windows)}
    first, last = codes[0], codes[-1]
    assert length[first] == pytest.approx(4 * 1.3 * 31.25e-9 * oscmeas.period_factor(first))
    assert (length[last] + oscmeas.CODE_CHANGE) / length[first] == pytest.approx(
        oscmeas.period_factor(last) / oscmeas.period_factor(first), rel=1e-6)


def test_sweep_orders_cover_every_code_once():
    assert trim.ORDERS["up"] == list(range(128))
    assert trim.ORDERS["down"] == list(range(127, -1, -1))


def test_combined_reading_is_the_mean_period():
    # 20 and 30 MHz readings: periods of 50 and 33.3 ns, mean 41.67 ns, 24 MHz, in both orders.
    up, down = [20.0, 20.0, 30.0] + [16.0] * 124 + [17.0], [18.0, 30.0, 20.0] + [16.0] * 124 + [15.0]
    combined = trim.combine(up, down)

    assert combined[1:3] == pytest.approx([24.0, 24.0])
    assert combined[3:127] == pytest.approx([16.0] * 124)
    # Each end code is the first of one transient, read after start-up: up gives 0, down gives 127.
    assert combined[0] == 20.0 and combined[127] == 15.0


# PICKS
def test_largest_step_in_both_orders():
    frequencies = [20.0, 19.0, 18.9, 16.0, 15.8]

    assert oscmeas.largest_step_pct(frequencies) == pytest.approx((100 * 2.9 / 16.0, 2))
    assert oscmeas.largest_step_pct(frequencies[::-1]) == pytest.approx((100 * 2.9 / 16.0, 1))


def test_nearest_code_in_both_orders():
    assert oscmeas.nearest({10: 16.3, 11: 16.05, 12: 15.9}) == 11
    assert oscmeas.nearest({10: 15.9, 11: 16.05, 12: 16.3}) == 11
    assert oscmeas.nearest({3: 15.7, 4: 16.2}) == 4


def test_trim_figures_in_both_orders():
    falling = [law_mhz(code, 16.4) for code in range(128)]
    falling[90] *= 1.03
    rising = falling[::-1]

    for frequencies in (falling, rising):
        figures = trim.figures(frequencies)
        assert figures["lowest_mhz"] == min(frequencies)
        assert figures["highest_mhz"] == max(frequencies)
        assert figures["step_pct"] == pytest.approx(100 * (falling[90] / falling[91] - 1))
        assert figures["untrimmed_mhz"] == frequencies[64]
        assert abs(figures["freq_mhz"] - 16) == min(abs(mhz - 16) for mhz in frequencies)
        assert frequencies[figures["code"]] == figures["freq_mhz"]
    assert trim.figures(falling)["code"] > 64
    assert trim.figures(rising)["code"] < 64


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_figures_keep_sign_and_take_largest(sign):
    grid = {(-40, 1.08): 16.0 * (1 + sign * 0.031), (27, 1.2): 16.0, (125, 1.32): 16.0 * (1 - sign * 0.012)}
    figures = drift.figures(70, 16.0, 4, grid)

    assert figures["deviation_pct"] == pytest.approx(3.1)
    assert figures["dev_m40c_1v08_pct"] == pytest.approx(sign * 3.1)
    assert figures["dev_125c_1v32_pct"] == pytest.approx(-sign * 1.2)
    assert figures["dev_27c_1v20_pct"] == 0
    assert (figures["code"], figures["runs"]) == (70, 4)


# CODE SEARCH
def test_law_code_direction():
    assert oscmeas.law_code(64, 16.0) == 64
    assert oscmeas.law_code(64, 17.0) > 64
    assert oscmeas.law_code(64, 15.0) < 64
    assert oscmeas.law_code(64, 40.0) == 127 and oscmeas.law_code(64, 5.0) == 0


@pytest.mark.parametrize("f64", [10.0, 14.0, 15.3, 16.0, 16.02, 16.9, 18.5, 30.0])
@pytest.mark.parametrize("bow", [0.0, 0.08, -0.08])
def test_search_finds_nearest_code(f64, bow):
    def measure(code):
        shape = oscmeas.period_factor(code) + bow * (code / 127) * (1 - code / 127)
        return f64 / shape

    best, found = drift.search(measure)

    assert best == oscmeas.nearest({code: measure(code) for code in range(128)})
    assert len(found) < 8
    assert all(found[code] == measure(code) for code in found)


def test_search_gives_up_on_a_trim_that_works_backwards():
    with pytest.raises(MeasureError, match="used its 7 runs"):
        drift.search(lambda code: 19.2 * oscmeas.period_factor(code) + (code % 3) * 0.3)


def test_point_labels():
    assert drift.point_label(-40, 1.08) == "m40c_1v08"
    assert drift.point_label(27, 1.2) == "27c_1v20"
    assert drift.point_label(125, 1.32) == "125c_1v32"
