import argparse
import bisect
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import oscmeas
from oscmeas import CORE, EN_RISE, MID_CODE, TOP_CODE, TRIM_BITS, MeasureError

CODES = list(range(TOP_CODE + 1))
ORDERS = {"up": CODES, "down": CODES[::-1]}
LSB = "trim0"          # the pin that toggles at every code change
DONE = "sweep_done"    # rises on the fourth core edge after the last change, after the last code's measured period
# The longest core period of the drawn core's sweeps is 1.16 times the expected one (slow);
# the transient stops on DONE, and only a sweep that runs longer than this stops on time.
GUARD = 1.5


# STEP CODES
# A step is largest where the code's weight changes most, at a carry, and within each carry's class
# at its lowest or highest code. Both codes of those steps are held until settled.
STEPS = sorted({(2 ** bit - 1, 2 ** bit) for bit in range(TRIM_BITS)} |
               {(TOP_CODE - 2 ** bit, TOP_CODE + 1 - 2 ** bit) for bit in range(TRIM_BITS)})
STEP_RUNS = {"low": sorted({code for step in STEPS for code in step if code <= MID_CODE}),
             "high": sorted({code for step in STEPS for code in step if code > MID_CODE})}
SEARCH_SPAN = 2   # codes measured on each side of the code that the step runs predict


def options(arguments=None):
    parser = argparse.ArgumentParser(description="Trim Quorx: the carry steps held until settled and a search "
                                                 "around the predicted code, or with --all every code of a "
                                                 "sequenced sweep upwards and downwards.")
    parser.add_argument("--all", action="store_true", help="every code, in two sequenced transients")
    # From EN the first code is held for the start-up time and every other for the step hold, longer by
    # half its natural log for a jump of several codes, because the converter settles exponentially.
    # The last two core periods before the next change are measured (doc/notes/trim-steps.md).
    parser.add_argument("--step-hold-us", type=float, default=0.25)
    # The bench's sequencer (oscmeas.sequenced_trim) changes the code right after a rising
    # edge of the core node, once the code has been held for two core periods, or three below
    # code 32. The first period carries the change (the code switches' gates kick N1's source)
    # and is dropped with any other but the last, which is measured. What is left is the
    # converter's lag behind its new resistor, which biases an upward sweep towards the code
    # below and a downward sweep towards the code above (doc/notes/trim-sweep-settle.md).
    # The start covers the fine settling time of the clock, every period within 0.05% of the end of
    # a long run, at every corner (rows settle_fine and settle_fine_long, at most 0.9 us).
    parser.add_argument("--startup-us", type=float, default=0.9, help="time allowed from EN to the first code")
    # At tt, 300 ps gives the frequency within 0.1% of a 100 ps run at three quarters of the CPU time.
    parser.add_argument("--max-step-ps", type=float, default=300.0)
    # The trimmed frequency is a row at the typical corner alone, so the other corners run the
    # carry steps only.
    parser.add_argument("--search-corners", default="tt", help="corners, separated by commas, that search for the code")
    return parser.parse_args(arguments)


def searches(settings):
    """Whether this corner runs the search, from SIGNOFF_CORNER."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    return corner in settings.search_corners.split(",")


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


# HELD CODES
def hold_plan(codes, settings):
    """(code, start) of each code in order: the first from time zero, the others at their change."""
    start = EN_RISE + settings.startup_us * 1e-6
    plan = [(codes[0], 0.0)]
    for before, code in zip(codes, codes[1:]):
        plan.append((code, start))
        start += settings.step_hold_us * 1e-6 * (1 + 0.5 * math.log(abs(code - before)))
    return plan, start


def held_trim(plan):
    """Trim pins through 1 kOhm, stepped at each change of the plan with 200 ps edges, bit i SKEW later."""
    lines = []
    for bit in reversed(range(oscmeas.TRIM_BITS)):
        points = [f"0 {oscmeas.bit_level(plan[0][0], bit)}"]
        for (before, _), (code, start) in zip(plan, plan[1:]):
            if (before ^ code) >> bit & 1:
                edge = start + bit * oscmeas.SKEW
                points += [f"{oscmeas.spice_time(edge)} {oscmeas.bit_level(before, bit)}",
                           f"{oscmeas.spice_time(edge + oscmeas.EDGE)} {oscmeas.bit_level(code, bit)}"]
        lines += [f"vtrim{bit} trim{bit}_drive 0 pwl({' '.join(points)})", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    return lines


def read_holds(times, core, vdd, plan, stop, label):
    """CLK frequency of each held code, from the last two core periods before its hold ends."""
    rises = oscmeas.rising_edges(times, core, vdd)
    ends = [start for _, start in plan[1:]] + [stop]
    found = {}
    for (code, start), end in zip(plan, ends):
        last = bisect.bisect_left(rises, end)
        first = bisect.bisect_left(rises, max(start, EN_RISE))
        if last - first < 3:
            raise MeasureError(f"{label}: code {code}: {last - first} rising edges of the core in its hold, 3 needed")
        found[code] = oscmeas.frequency_mhz(rises[last - 3:last]) / 2
    return found


def held_run(corner, settings, codes, name):
    plan, stop = hold_plan(codes, settings)
    times, values = oscmeas.simulate(corner.folder / f"{name}.sp", corner, f"Quorx trim, codes {codes[0]} to {codes[-1]} held",
                                     held_trim(plan), stop, settings.max_step_ps * 1e-12, node=CORE)
    return read_holds(times, values, corner.vdd, plan, stop, name)


def predicted_code(found, target=oscmeas.TARGET_MHZ):
    """The code whose period, linear in code between the measured ones, gives the target."""
    codes = sorted(found)
    period = 1 / target
    for low, high in zip(codes, codes[1:]):
        first, second = 1 / found[low], 1 / found[high]
        if min(first, second) <= period <= max(first, second):
            return oscmeas.clamp_code(low + (period - first) / (second - first) * (high - low))
    return codes[0] if abs(1 / found[codes[0]] - period) < abs(1 / found[codes[-1]] - period) else codes[-1]


def step_figures(found, searched=None):
    """Figures of the held runs: the code nearest the target among the searched codes, where a search
    ran, and the largest step."""
    trimmed = {}
    if searched is not None:
        code = oscmeas.nearest(searched)
        if code not in (0, TOP_CODE) and not {code - 1, code + 1} <= set(searched):
            raise MeasureError(f"code {code} is nearest {oscmeas.TARGET_MHZ:g} MHz but the search holds "
                               f"codes {min(searched)} to {max(searched)} only")
        trimmed = {"freq_mhz": searched[code], "code": code}
    steps = {(low, high): 100 * abs(found[high] - found[low]) / min(found[low], found[high]) for low, high in STEPS}
    (step_low, _), step_pct = max(steps.items(), key=lambda item: item[1])
    return {
        **trimmed,
        "untrimmed_mhz": found[MID_CODE],
        "lowest_mhz": min(found.values()),
        "highest_mhz": max(found.values()),
        "step_pct": step_pct,
        "step_code": step_low,
    }


def held_trim_run(corner, settings, search=True):
    """The step codes in two runs side by side, then a run around the predicted code if asked."""
    with ThreadPoolExecutor(max_workers=len(STEP_RUNS)) as pool:
        runs = [pool.submit(held_run, corner, settings, codes, f"trim_{name}") for name, codes in STEP_RUNS.items()]
        found = {}
        for run in runs:
            found |= run.result()
    if not search:
        return found, None
    guess = predicted_code(found)
    codes = list(range(max(0, guess - SEARCH_SPAN), min(TOP_CODE, guess + SEARCH_SPAN) + 1))
    searched = held_run(corner, settings, codes, "trim_search")
    return found, searched


def main(arguments=None):
    settings = options(arguments)
    corner = oscmeas.corner_from_environment()
    if not settings.all:
        found, searched = held_trim_run(corner, settings, searches(settings))
        with open(corner.folder / "trim.csv", "w") as table:
            table.write("code,freq_mhz,run\n")
            table.writelines(f"{code},{mhz:.6f},steps\n" for code, mhz in sorted(found.items()))
            table.writelines(f"{code},{mhz:.6f},search\n" for code, mhz in sorted((searched or {}).items()))
        oscmeas.print_figures(step_figures(found, searched))
        return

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
