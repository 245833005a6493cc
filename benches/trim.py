import argparse
import bisect
import sys
from concurrent.futures import ThreadPoolExecutor

import oscmeas
from oscmeas import CORE, EN_RISE, MID_CODE, TOP_CODE, MeasureError

CODES = list(range(TOP_CODE + 1))
ORDERS = {"up": CODES, "down": CODES[::-1]}
LSB = "trim0"          # the pin that toggles at every code change
DONE = "sweep_done"    # rises on the fourth core edge after the last change, after the last code's measured period
# The longest core period of the drawn core's sweeps is 1.16 times the expected one (slow);
# the transient stops on DONE, and only a sweep that runs longer than this stops on time.
GUARD = 1.5


def options(arguments=None):
    parser = argparse.ArgumentParser(description="Sweep every trim code of Quorx, upwards and downwards, in two transients.")
    # The bench's sequencer (oscmeas.sequenced_trim) changes the code right after a rising
    # edge of the core node, once the code has been held for two core periods, or three below
    # code 32. The first period carries the change (the code switches' gates kick N1's source)
    # and is dropped with any other but the last, which is measured. What is left is the
    # converter's lag behind its new resistor, which biases an upward sweep towards the code
    # below and a downward sweep towards the code above (doc/notes/trim-sweep-settle.md).
    parser.add_argument("--startup-us", type=float, default=1.0, help="time allowed from EN to the first code")
    # At tt, 300 ps gives the frequency within 0.1% of a 100 ps run at three quarters of the CPU time.
    parser.add_argument("--max-step-ps", type=float, default=300.0)
    return parser.parse_args(arguments)


def guard_time(go):
    """Latest stop: the sweep at GUARD times the expected core periods after GO."""
    return go + GUARD * sum(oscmeas.hold_periods(code) * oscmeas.expected_period(code) / 2 for code in CODES) + 0.2e-6


def figures(frequencies):
    code = oscmeas.nearest(dict(enumerate(frequencies)))
    step_pct, _ = oscmeas.largest_step_pct(frequencies)
    return {
        "freq_mhz": frequencies[code],
        "code": code,
        "untrimmed_mhz": frequencies[MID_CODE],
        "lowest_mhz": min(frequencies),
        "highest_mhz": max(frequencies),
        "step_pct": step_pct,
    }


def code_changes(times, lsb, vdd):
    """Times at which the LSB pin passed half the supply, either way."""
    return sorted(oscmeas.crossings(times, lsb, vdd / 2, 0.1 * vdd) +
                  oscmeas.crossings(times, lsb, vdd / 2, 0.1 * vdd, rising=False))


def read_sweep(times, core, lsb, done, go, vdd, direction):
    """CLK frequency of each code, indexed by code, from one sequenced transient.

    Code k of the order holds from its change (GO for the first) to the next change, for
    hold_periods(code) core periods, and the last of them is measured: the period that ends on
    the rising edge right before the next change, or, for the last code, the hold_periods-th
    period after its change. Between two changes there must be exactly hold_periods rising
    edges, and each change must follow a rising edge by less than a tenth of a core period, as
    the sequencer makes them. The first code follows start-up, so only its last period counts.
    """
    codes = ORDERS[direction]
    rises = oscmeas.rising_edges(times, core, vdd)
    changes = code_changes(times, lsb, vdd)

    first_end = changes[0] if changes else times[-1]
    first = oscmeas.window_edges(rises, go, first_end, 0, 1, f"code {codes[0]} ({direction})")
    if done[-1] < vdd / 2:
        raise MeasureError(f"the {direction} sweep ends at {times[-1] * 1e6:.4f} us, short of the end of the sweep "
                           f"({DONE} never rose)")
    if len(changes) != len(codes) - 1:
        raise MeasureError(f"the {direction} sweep changed the code {len(changes)} times, not {len(codes) - 1}")

    frequencies = [0.0] * len(CODES)
    before_first = bisect.bisect_left(rises, first_end)
    frequencies[codes[0]] = oscmeas.frequency_mhz(rises[before_first - 2:before_first]) / 2
    ends = changes[1:] + [times[-1]]
    for index, (code, begin, end) in enumerate(zip(codes[1:], changes, ends), 1):
        label = f"code {code} ({direction})"
        hold = oscmeas.hold_periods(code)
        edges = oscmeas.window_edges(rises, begin, end, hold - 2, 1, label)
        inside = bisect.bisect_left(rises, end) - bisect.bisect_left(rises, begin)
        if index < len(codes) - 1 and inside != hold:
            raise MeasureError(f"{label}: {inside} rising edges between its change and the next, not {hold}")
        previous = bisect.bisect_right(rises, begin) - 1
        if previous < 0 or begin - rises[previous] > 0.1 * (edges[1] - edges[0]):
            raise MeasureError(f"{label}: the change at {begin * 1e6:.4f} us does not follow a core edge")
        frequencies[code] = oscmeas.frequency_mhz(edges) / 2
    return frequencies


def sweep_order(corner, settings, direction):
    """CLK frequency of each code, indexed by code, from one transient that takes the codes in one order."""
    go = EN_RISE + settings.startup_us * 1e-6
    times, (core, lsb, done) = oscmeas.simulate_columns(
        corner.folder / f"trim_{direction}.sp", corner, f"Quorx trim sweep, codes {direction}",
        oscmeas.sequenced_trim(direction, go), guard_time(go), settings.max_step_ps * 1e-12,
        [CORE, LSB, DONE], [f"stop when v({DONE}) > {corner.vdd / 2:g}"])
    return read_sweep(times, core, lsb, done, go, corner.vdd, direction)


def combine(up, down):
    """Each code's frequency from the mean of its two periods.

    The lag after a change is linear in the change, so it lengthens the upward
    reading's period by as much as it shortens the downward one's, up to the
    curvature of the period against code, which the trim law keeps near zero.
    The first code of each transient follows start-up and no change, so it is
    taken from that transient alone.
    """
    frequencies = [2 / (1 / rising + 1 / falling) for rising, falling in zip(up, down)]
    for direction, readings in (("up", up), ("down", down)):
        first = ORDERS[direction][0]
        frequencies[first] = readings[first]
    return frequencies


def sweep(corner, settings):
    """CLK frequency at every code, and the two readings, from two transients run side by side."""
    with ThreadPoolExecutor(max_workers=len(ORDERS)) as pool:
        runs = {direction: pool.submit(sweep_order, corner, settings, direction) for direction in ORDERS}
        up, down = (runs[direction].result() for direction in ORDERS)
    return combine(up, down), up, down


def main(arguments=None):
    settings = options(arguments)
    corner = oscmeas.corner_from_environment()
    frequencies, up, down = sweep(corner, settings)

    with open(corner.folder / "trim.csv", "w") as table:
        table.write("code,freq_mhz,up_mhz,down_mhz\n")
        table.writelines(f"{code},{mhz:.6f},{rising:.6f},{falling:.6f}\n"
                         for code, mhz, rising, falling in zip(CODES, frequencies, up, down))
    oscmeas.print_figures(figures(frequencies))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trim: {error}")
