import argparse
import sys

import oscmeas
from oscmeas import CODE_CHANGE, EN_RISE, MID_CODE, TOP_CODE, MeasureError

CODES = list(range(TOP_CODE + 1))


def options(arguments=None):
    parser = argparse.ArgumentParser(description="Sweep every trim code of Quorx in one transient.")
    # A code change disturbs the core period that follows it by up to 2% (the code switches'
    # gates kick N1's source). Dropping one period brought the sweep at codes 0 to 8 at tt within
    # 0.6% of settled single-code runs and its steps within 0.4% of theirs (doc/notes/trim-sweep-settle.md).
    parser.add_argument("--settle", type=int, default=1, help="core periods dropped after the first edge that follows a change")
    parser.add_argument("--measure", type=int, default=1, help="core periods measured at each code")
    parser.add_argument("--startup-us", type=float, default=1.0, help="time allowed from EN to the first code")
    # The longest core period of the drawn core's sweeps is 1.16 times the expected one (slow).
    parser.add_argument("--margin", type=float, default=1.25, help="longest core period over the expected one")
    # At tt, 300 ps gives the frequency within 0.1% of a 100 ps run at three quarters of the CPU time.
    parser.add_argument("--max-step-ps", type=float, default=300.0)
    return parser.parse_args(arguments)


def schedule(settle, measure, margin, start):
    """Change time and analysis window of each code, in ascending order, in core periods.

    The partial period that a change cuts is never measured, because each window
    counts from the first core edge after the change.

    Code 0 is applied from time zero and measured after start-up. Every later
    window opens when its trim pins have settled and closes at the next change.
    """
    changes, windows, time = [], [], start
    for code in CODES:
        length = (settle + measure + 1) * margin * oscmeas.expected_period(code) / 2
        changes.append(time if code else 0.0)
        windows.append((time + CODE_CHANGE if code else time, time + length))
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


def sweep(corner, settings):
    """CLK frequency at every code, from one transient."""
    start = EN_RISE + settings.startup_us * 1e-6
    changes, windows = schedule(settings.settle, settings.measure, settings.margin, start)
    stop = windows[-1][1]
    times, values = oscmeas.simulate(corner.folder / "trim.sp", corner, "Quorx trim sweep",
                                     oscmeas.swept_trim(CODES, changes), stop, settings.max_step_ps * 1e-12,
                                     node=oscmeas.CORE)

    # PER CODE
    rises = oscmeas.rising_edges(times, values, corner.vdd)
    frequencies = []
    for code, (begin, end) in zip(CODES, windows):
        edges = oscmeas.window_edges(rises, begin, end, settings.settle, settings.measure, f"code {code}")
        frequencies.append(oscmeas.frequency_mhz(edges) / 2)
    return frequencies


def main(arguments=None):
    settings = options(arguments)
    corner = oscmeas.corner_from_environment()
    frequencies = sweep(corner, settings)

    with open(corner.folder / "trim.csv", "w") as table:
        table.write("code,freq_mhz\n")
        table.writelines(f"{code},{mhz:.6f}\n" for code, mhz in zip(CODES, frequencies))
    oscmeas.print_figures(figures(frequencies))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trim: {error}")
