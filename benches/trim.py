import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import oscmeas
from oscmeas import CODE_CHANGE, EN_RISE, MID_CODE, TOP_CODE, MeasureError

CODES = list(range(TOP_CODE + 1))
ORDERS = {"up": CODES, "down": CODES[::-1]}


def options(arguments=None):
    parser = argparse.ArgumentParser(description="Sweep every trim code of Quorx, upwards and downwards, in two transients.")
    # A code change disturbs the core period that follows it by up to 2% (the code switches'
    # gates kick N1's source), so one period is dropped. What is left is the converter's lag
    # behind its new resistor, which biases an upward sweep towards the code below and a
    # downward sweep towards the code above (doc/notes/trim-sweep-settle.md).
    parser.add_argument("--settle", type=int, default=1, help="core periods dropped after the first edge that follows a change")
    parser.add_argument("--measure", type=int, default=1, help="core periods measured at each code")
    parser.add_argument("--startup-us", type=float, default=1.0, help="time allowed from EN to the first code")
    # The longest core period of the drawn core's sweeps is 1.16 times the expected one (slow).
    parser.add_argument("--margin", type=float, default=1.25, help="longest core period over the expected one")
    # At tt, 300 ps gives the frequency within 0.1% of a 100 ps run at three quarters of the CPU time.
    parser.add_argument("--max-step-ps", type=float, default=300.0)
    return parser.parse_args(arguments)


def schedule(codes, settle, measure, margin, start):
    """Change time and analysis window of each code, in the order given, in core periods.

    The partial period that a change cuts is never measured, because each window
    counts from the first core edge after the change.

    The first code is applied from time zero and measured after start-up. Every
    later window opens when its trim pins have settled and closes at the next change.
    """
    changes, windows, time = [], [], start
    for index, code in enumerate(codes):
        length = (settle + measure + 1) * margin * oscmeas.expected_period(code) / 2
        changes.append(time if index else 0.0)
        windows.append((time + CODE_CHANGE if index else time, time + length))
        time += length
    return changes, windows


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


def sweep_order(corner, settings, direction):
    """CLK frequency of each code, indexed by code, from one transient that takes the codes in one order."""
    codes = ORDERS[direction]
    start = EN_RISE + settings.startup_us * 1e-6
    changes, windows = schedule(codes, settings.settle, settings.measure, settings.margin, start)
    stop = windows[-1][1]
    times, values = oscmeas.simulate(corner.folder / f"trim_{direction}.sp", corner, f"Quorx trim sweep, codes {direction}",
                                     oscmeas.swept_trim(codes, changes), stop, settings.max_step_ps * 1e-12,
                                     node=oscmeas.CORE)

    # PER CODE
    rises = oscmeas.rising_edges(times, values, corner.vdd)
    frequencies = [0.0] * len(CODES)
    for code, (begin, end) in zip(codes, windows):
        edges = oscmeas.window_edges(rises, begin, end, settings.settle, settings.measure, f"code {code} ({direction})")
        frequencies[code] = oscmeas.frequency_mhz(edges) / 2
    return frequencies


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
