"""Clock figures of the osc bench, from the CLK waveform that its deck wrote."""

import argparse
import bisect
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ready_current
from oscmeas import MeasureError, crossings, duty_pct, falling_edges, frequency_mhz, print_figures, read_wrdata, rising_edges

EN_RISE = 100e-9
STOP = 1.3e-6
LONG_STOP = 3e-6
WINDOW = (0.9e-6, STOP)
IDD_WINDOW = (0.9e-6, 1.2125e-6)   # the deck's window of its supply current, 5 periods at 16 MHz
SETTLED_PCT = 0.5
FINE_PCT = 0.05
END_PERIODS = 2      # CLK periods at the end of the osc run that give its final period
READY_EDGE = 34      # READY rises on this CLK rising edge from EN
CORE_CURRENT = re.compile(r"^idd_core_ua\s*=\s*(\S+)\s*$", re.MULTILINE)


def startup_us(times, values, vdd, enable=EN_RISE):
    """First CLK rising edge that reaches 90% of VDD, from EN."""
    full = crossings(times, values, 0.9 * vdd, 0.8 * vdd)
    full = [time for time in full if time > enable]
    if not full:
        raise MeasureError("CLK never rose to 90% of VDD")
    return (full[0] - enable) * 1e6


def swing_pct(times, values, vdd, edges, falls):
    """Worst of the lowest high level and the highest low level over every whole cycle, in % of VDD.

    A cycle that never reaches 90% high and 10% low reads below 90.
    """
    worst = 100.0
    for rise, next_rise in zip(edges, edges[1:]):
        fall = next(time for time in falls if rise < time < next_rise)
        high = [value for time, value in zip(times, values) if rise < time < fall]
        low = [value for time, value in zip(times, values) if fall < time < next_rise]
        if not high or not low:
            raise MeasureError(f"the cycle at {rise * 1e6:.4f} us has no samples in one phase")
        worst = min(worst, 100 * max(high) / vdd, 100 * (1 - min(low) / vdd))
    return worst


def first_periods(rises, full_swing, settled, enable=EN_RISE):
    """Shortest CLK period from the first full-swing rising edge on, in % of the settled period,
    and the time from EN after which every period is within SETTLED_PCT of the settled one."""
    first = bisect.bisect_right(rises, full_swing) - 1
    edges = rises[max(first, 0):]
    if first < 0 or len(edges) < 3:
        raise MeasureError(f"{len(edges)} CLK rising edges from the first full-swing edge, 3 needed")
    periods = list(zip(edges, edges[1:]))
    shortest = min(end - begin for begin, end in periods)
    settle = edges[0]
    for begin, end in periods:
        if abs((end - begin) / settled - 1) * 100 > SETTLED_PCT:
            settle = end
    if settle == edges[-1]:
        raise MeasureError("the last CLK period is not within "
                           f"{SETTLED_PCT}% of the settled one, so the clock has not settled in the run")
    return 100 * shortest / settled, (settle - enable) * 1e6


def settle_fine_us(rises, periods=END_PERIODS, band=FINE_PCT, enable=EN_RISE):
    """Time from EN after which every CLK period is within band % of the mean of the last periods,
    with that final period."""
    if len(rises) < periods + 3:
        raise MeasureError(f"{len(rises)} CLK rising edges, {periods + 3} needed for the fine settling time")
    final = (rises[-1] - rises[-1 - periods]) / periods
    settle = rises[0]
    for begin, end in zip(rises, rises[1:]):
        if abs((end - begin) / final - 1) * 100 > band:
            settle = end
    if settle >= rises[-1 - periods]:
        raise MeasureError(f"a CLK period among the last {periods} is not within {band}% of their mean, "
                           "so the clock has not settled in the run")
    return (settle - enable) * 1e6, final


def half_rise_us(times, values, window, enable=EN_RISE):
    """Time from EN at which a signal first reaches half its mean over the window."""
    inside = [value for time, value in zip(times, values) if window[0] <= time <= window[1]]
    if not inside:
        raise MeasureError("no samples in the settled window")
    final = sum(inside) / len(inside)
    if final <= 0:
        raise MeasureError(f"the settled level is {final:.4g}, not positive")
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if times[index] > enable and after >= final / 2:
            crossing = times[index]
            if before < final / 2:
                crossing -= (after - final / 2) / (after - before) * (times[index] - times[index - 1])
            return (max(crossing, enable) - enable) * 1e6
    raise MeasureError("the signal never reached half its settled level")


def clock_figures(times, values, vdd):
    rises, falls = rising_edges(times, values, vdd), falling_edges(times, values, vdd)
    edges = [time for time in rises if WINDOW[0] <= time <= WINDOW[1]]
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} CLK rising edges between {WINDOW[0] * 1e6} and {WINDOW[1] * 1e6} us, 5 needed")
    settled = (edges[-1] - edges[0]) / (len(edges) - 1)
    start = startup_us(times, values, vdd)
    first_period_pct, settle_us = first_periods(rises, EN_RISE + start * 1e-6, settled)
    fine_us, _ = settle_fine_us(rises)
    return {
        "freq_mhz": frequency_mhz(edges),
        "duty_pct": duty_pct(edges, falls),
        "swing_pct": swing_pct(times, values, vdd, edges, falls),
        "startup_us": start,
        "first_period_pct": first_period_pct,
        "settle_us": settle_us,
        "settle_fine_us": fine_us,
    }


def long_figures(rises, window=WINDOW, enable=EN_RISE):
    """Fine settling against the end of a long run, and how far a window of the run, 0.8 to 1.2 us
    after EN in osc_long and powerup, reads from that end."""
    fine_us, final = settle_fine_us(rises, 8, enable=enable)
    edges = [time for time in rises if window[0] <= time <= window[1]]
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} CLK rising edges between {window[0] * 1e6:g} and {window[1] * 1e6:g} us, 5 needed")
    mean = (edges[-1] - edges[0]) / (len(edges) - 1)
    return {
        "settle_fine_us": fine_us,
        "final_mhz": 1e-6 / final,
        "window_shift_pct": 100 * (final / mean - 1),
    }


def core_current_ua(log):
    """The deck's own supply current, which it prints as idd_core_ua."""
    found = CORE_CURRENT.findall(log.read_text(errors="replace")) if log.is_file() else []
    if len(found) != 1:
        raise MeasureError(f"{log} holds idd_core_ua {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"idd_core_ua = {found[0]!r} is not a number") from None


def supply_figures(folder, times, values, vdd):
    """The IP's current: the deck's own supply, which feeds no load, and READY's gates, which the deck
    runs as RTL that draws nothing. The gates take this run's CLK, repeated past its end with its last
    period, over the deck's window while they count and over eight periods from two after READY."""
    core = core_current_ua(folder / "run.log")
    points = ready_current.clock_points(times, values, vdd, rises_to=READY_EDGE + 10)
    rises = [time for time in ready_current.rising_points(points) if time > EN_RISE]
    if len(rises) < READY_EDGE + 10:
        raise MeasureError(f"the READY gates' clock has {len(rises)} rising edges, {READY_EDGE + 10} needed")
    windows = {"counting": IDD_WINDOW, "ready": (rises[READY_EDGE + 1], rises[READY_EDGE + 9])}
    figures = ready_current.currents_ua(folder, os.environ["SIGNOFF_PROCESS"], vdd, float(os.environ["SIGNOFF_TEMP"]),
                                        points, EN_RISE, windows)
    (counting, counting_level), (ready, ready_level) = figures["counting"], figures["ready"]
    if counting_level > 1 or ready_level < 99:
        raise MeasureError(f"READY's gates read {counting_level:.3g}% of VDD while counting and {ready_level:.3g}% "
                           "after their 34th edge, not low and then high")
    return {"idd_ua": core + ready, "idd_counting_ua": core + counting, "ready_idd_ua": ready,
            "ready_counting_idd_ua": counting}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--long", action="store_true", help="the long run of osc_long.sp")
    settings = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if settings.long:
            times, values = read_wrdata(folder / "clk.txt", LONG_STOP)
            print_figures(long_figures(rising_edges(times, values, vdd)))
            return 0
        times, values = read_wrdata(folder / "clk.txt", STOP)
        figures = clock_figures(times, values, vdd)
        ptat_times, ptat_values = read_wrdata(folder / "ptat.txt", STOP, "xdut.xtrig.pr")
        figures["selfbias_start_us"] = half_rise_us(ptat_times, ptat_values, WINDOW)
        # A mismatch sample serves freq_sigma alone, so the READY gates run for the nominal run only.
        if not os.environ.get("SIGNOFF_SEED"):
            figures.update(supply_figures(folder, times, values, vdd))
        print_figures(figures)
    except (KeyError, ValueError) as error:
        print(f"osc_post: bad environment: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
