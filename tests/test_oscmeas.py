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


def test_sequenced_trim_lines():
    up, down = oscmeas.sequenced_trim("up", 1.1e-6), oscmeas.sequenced_trim("down", 1.1e-6)

    assert up[0] == "vsweep_go sweep_go 0 pwl(0 0 1100.0000n 0 1100.2000n {vdd})"
    assert up[1] == "asweep_in [xdut.trig sweep_go] [sweep_clk sweep_go_d] sweep_in"
    # A step is due on the first edge after a change (E1) from code 32, on the second (E2) below;
    # below 32 is a count under 32 upwards (NOR of bits 5 and 6) and above 95 downwards (AND).
    assert "asweep_c0 [sweep_t sweep_due] sweep_carry0 sweep_gate" in up
    assert "asweep_long [sweep_b5 sweep_b6] sweep_long sweep_nor" in up
    assert "asweep_long [sweep_b5 sweep_b6] sweep_long sweep_gate" in down
    assert "asweep_e2n [sweep_t sweep_e1 sweep_long] sweep_e2_next sweep_gate" in up
    assert "asweep_s4 sweep_s3 sweep_clk null null sweep_done_d sweep_s4_b sweep_flop" in up
    # Bit i toggles on a step where every bit below it is 1.
    assert "asweep_c3 [sweep_carry2 sweep_b2] sweep_carry3 sweep_gate" in up
    assert "asweep_x3 [sweep_b3 sweep_carry3] sweep_b3_next sweep_xor" in up
    assert "asweep_full [sweep_b0 sweep_b1 sweep_b2 sweep_b3 sweep_b4 sweep_b5 sweep_b6] sweep_full sweep_gate" in up
    # Each count bit drives the trim pin of its weight; the downward sweep inverts them.
    pins = next(line for line in up if line.startswith("asweep_pins "))
    assert pins == ("asweep_pins [sweep_b6 sweep_b5 sweep_b4 sweep_b3 sweep_b2 sweep_b1 sweep_b0] "
                    "[trim6_drive trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] sweep_up")
    assert next(line for line in down if line.startswith("asweep_pins ")).endswith("] sweep_down")
    assert "rtrim0 trim0_drive trim0 1k" in up and "rtrim6 trim6_drive trim6 1k" in up
    assert ".model sweep_down dac_bridge(out_low={vdd} out_high=0 t_rise=0.2000n t_fall=0.2000n)" in up
    assert ".model sweep_flop6 d_dff(clk_delay=1p rise_delay=0.0310n fall_delay=0.0310n ic=0)" in up
    with pytest.raises(MeasureError, match="no sweep direction 'sideways'"):
        oscmeas.sequenced_trim("sideways", 1e-6)


def sequenced_waveform(period, direction, go=1e-6, vdd=1.2, changes_after=1e-9, last=None, skip_done=False):
    """Core, LSB pin and DONE of a sequenced sweep whose core period at each code is period(code)."""
    codes = trim.ORDERS[direction][:last]
    times, core, lsb, done = [], [], [], []
    time, index, pending, tail, finished = go - 0.5 * period(codes[0]), 0, 0, 0, False

    def sample(moment, core_level):
        times.append(moment)
        core.append(core_level)
        lsb.append(vdd * (codes[index] & 1))
        done.append(vdd if finished else 0.0)

    sample(0.0, 0.0)
    while not finished:
        changed = False
        if time >= go:
            if index == len(codes) - 1:
                tail += 1
                finished = tail == 4 and not skip_done
            elif pending + 1 == oscmeas.hold_periods(codes[index]):
                pending, changed = 0, True
            else:
                pending += 1
        sample(time - 10e-12, 0.0)
        sample(time + 10e-12, vdd)
        if changed:
            sample(time + changes_after - 10e-12, vdd)
            index += 1
            sample(time + changes_after + 10e-12, vdd)
        length = period(codes[index])
        sample(time + length / 2, vdd)
        sample(time + length / 2 + 20e-12, 0.0)
        time += length
        if tail == 4:
            break
    sample(time - 10e-12, 0.0)
    return times, core, lsb, done


@pytest.mark.parametrize("direction", ["up", "down"])
def test_sequenced_sweep_reads_each_code(direction):
    # Core periods of 20 + code/10 ns: code 0 reads 25 MHz on CLK, code 127 reads 15.06 MHz.
    def period(code):
        return (20 + code / 10) * 1e-9

    times, core, lsb, done = sequenced_waveform(period, direction)
    frequencies = trim.read_sweep(times, core, lsb, done, 1e-6, 1.2, direction)

    assert frequencies == pytest.approx([1e3 / (2 * (20 + code / 10)) for code in range(128)], rel=1e-6)
    assert frequencies[0] == pytest.approx(25.0) and frequencies[127] == pytest.approx(1e3 / 65.4)


@pytest.mark.parametrize("direction", ["up", "down"])
def test_sequenced_sweep_measures_the_last_period_of_each_hold(direction):
    # The two periods after a change are 5% long. A code below 32 is held for three periods and
    # reads true; a higher code is held for two, so its measured period is the second and reads 5% low.
    state = {"previous": None, "since": 0}

    def period(code):
        state["since"] = 0 if state["previous"] not in (None, code) else state["since"] + 1
        state["previous"] = code
        return 31.25e-9 * (1.05 if state["since"] < 2 and code != trim.ORDERS[direction][0] else 1.0)

    times, core, lsb, done = sequenced_waveform(period, direction)
    frequencies = trim.read_sweep(times, core, lsb, done, 1e-6, 1.2, direction)

    assert frequencies[:32] == pytest.approx([16.0] * 32)
    expected = [16.0 / 1.05] * 96
    if direction == "down":
        expected[-1] = 16.0  # code 127 is the first of the down sweep, read after start-up
    assert frequencies[32:] == pytest.approx(expected)


@pytest.mark.parametrize("change, message", [
    ({"last": 100}, "changed the code 99 times, not 127"),
    ({"skip_done": True}, "short of the end of the sweep"),
    ({"changes_after": 8e-9}, "does not follow a core edge"),
])
def test_sequenced_sweep_refuses_a_broken_sequence(change, message):
    times, core, lsb, done = sequenced_waveform(lambda code: 31.25e-9, "up", **change)
    if change.get("skip_done"):
        times, core, lsb, done = times[:-40], core[:-40], lsb[:-40], done[:-40]
    with pytest.raises(MeasureError, match=message):
        trim.read_sweep(times, core, lsb, done, 1e-6, 1.2, "up")


def test_sequenced_sweep_without_a_clock_fails():
    times, flat = [0.0, 5e-6], [0.0, 0.0]
    with pytest.raises(MeasureError, match="code 0 \\(up\\): 0 rising edges"):
        trim.read_sweep(times, flat, flat, flat, 1e-6, 1.2, "up")


def test_guard_time_covers_a_slow_sweep():
    expected = sum((3 if code < 32 else 2) * oscmeas.expected_period(code) / 2 for code in range(128))
    assert trim.guard_time(1.1e-6) == pytest.approx(1.1e-6 + 1.5 * expected + 0.2e-6)
    # Two core periods a code are one CLK period, 128 of them about 8 us at 16 MHz, and the
    # 32 lowest codes hold for a third.
    assert 8.0e-6 < expected < 9.0e-6


def test_hold_periods():
    assert [oscmeas.hold_periods(code) for code in (0, 1, 31, 32, 64, 127)] == [3, 3, 3, 2, 2, 2]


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
