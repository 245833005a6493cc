import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import oscmeas
from oscmeas import EN_RISE, MID_CODE, TARGET_MHZ, TOP_CODE, MeasureError

GRID_TEMPS = (-40, 27, 125)
GRID_VDDS = (1.08, 1.2, 1.32)
SEARCH_RUNS = 7
WORKERS = 2


def options(arguments=None):
    parser = argparse.ArgumentParser(description="Trim Quorx at one point and measure its drift over supply and temperature.")
    parser.add_argument("--measure", type=int, default=2, help="core periods measured after start-up")
    # The start covers the fine settling time of the clock, every period within 0.05% of the end of
    # a long run, at every corner (rows settle_fine and settle_fine_long, at most 0.9 us).
    parser.add_argument("--startup-us", type=float, default=0.9, help="time allowed from EN to the first measured edge")
    parser.add_argument("--margin", type=float, default=1.35, help="longest core period over the expected one")
    # At tt, 300 ps gives the frequency within 0.1% of a 100 ps run at three quarters of the CPU time.
    parser.add_argument("--max-step-ps", type=float, default=300.0)
    parser.add_argument("--points", type=point_list, default=None,
                        help="grid points to run, as TEMP,VDD separated by spaces (default: the whole grid)")
    return parser.parse_args(arguments)


def point_list(text):
    points = []
    for word in text.split():
        try:
            temp, vdd = (float(part) for part in word.split(","))
        except ValueError:
            raise argparse.ArgumentTypeError(f"{word!r} is not TEMP,VDD") from None
        if temp not in GRID_TEMPS or vdd not in GRID_VDDS:
            raise argparse.ArgumentTypeError(f"{word!r} is not a point of the grid")
        points.append((temp, vdd))
    if not points:
        raise argparse.ArgumentTypeError("no grid point given")
    return points


def run_code(corner, settings, code, vdd, temp, name):
    """CLK frequency, from the core's periods, and the core's duty cycle at one code, supply and temperature."""
    start = EN_RISE + settings.startup_us * 1e-6
    stop = start + (settings.measure + 1) * settings.margin * oscmeas.expected_period(code) / 2
    overrides = [f".temp {temp:g}", f".param vdd={vdd:g}"]
    times, values = oscmeas.simulate(corner.folder / f"{name}.sp", corner, f"Quorx drift, code {code}, {vdd:g} V, {temp:g} C",
                                     oscmeas.dc_trim(code), stop, settings.max_step_ps * 1e-12, overrides,
                                     node=oscmeas.CORE)
    rises, falls = oscmeas.rising_edges(times, values, vdd), oscmeas.falling_edges(times, values, vdd)
    edges = oscmeas.window_edges(rises, start, stop, 0, settings.measure, name)
    return oscmeas.frequency_mhz(edges) / 2, oscmeas.duty_pct(edges, falls)


# CODE SEARCH
def secant_code(found):
    """Next code from the two results nearest the target, taking the period as linear in code."""
    (code_a, mhz_a), (code_b, mhz_b) = sorted(found.items(), key=lambda item: abs(item[1] - TARGET_MHZ))[:2]
    if mhz_a == mhz_b:
        return oscmeas.law_code(code_a, mhz_a)
    slope = (1 / mhz_b - 1 / mhz_a) / (code_b - code_a)
    return oscmeas.clamp_code(code_a + (1 / TARGET_MHZ - 1 / mhz_a) / slope)


def search(measure, budget=SEARCH_RUNS):
    """The code nearest 16 MHz and every result taken, given measure(code) in MHz.

    The frequency falls as the code rises, so the best code is accepted once its
    neighbour on the far side of the target is measured and found beyond it, or
    else once both its neighbours are measured (at the ends of the range, or where
    the trim is not monotonic).
    """
    found = {MID_CODE: measure(MID_CODE)}
    guess = oscmeas.law_code(MID_CODE, found[MID_CODE])
    while guess not in found and len(found) < budget:
        found[guess] = measure(guess)
        guess = secant_code(found)

    while True:
        best = oscmeas.nearest(found)
        far = best + 1 if found[best] > TARGET_MHZ else best - 1
        near = 2 * best - far
        if far in found and (found[far] - TARGET_MHZ) * (found[best] - TARGET_MHZ) <= 0:
            return best, found
        missing = [code for code in (far, near) if 0 <= code <= TOP_CODE and code not in found]
        if not missing:
            return best, found
        if len(found) >= budget:
            raise MeasureError(f"the trim search used its {budget} runs without bracketing {TARGET_MHZ:g} MHz "
                               f"(codes {sorted(found)})")
        found[missing[0]] = measure(missing[0])


# FIGURES
def point_label(temp, vdd):
    temperature = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{temperature}c_{vdd:.2f}".replace(".", "v")


def figures(code, trim_mhz, runs, grid):
    """grid maps (temp, vdd) to MHz. Deviations are signed per point, the largest is unsigned."""
    deviations = {f"dev_{point_label(*point)}_pct": 100 * (mhz / trim_mhz - 1) for point, mhz in grid.items()}
    return {
        "deviation_pct": max(abs(value) for value in deviations.values()),
        "code": code,
        "trim_mhz": trim_mhz,
        "runs": runs,
        **deviations,
    }


def main(arguments=None):
    settings = options(arguments)
    corner = oscmeas.corner_from_environment()

    # TRIM
    duties = {}

    def trim_run(code):
        mhz, duties[code] = run_code(corner, settings, code, corner.vdd, corner.temp, f"search_code{code:03d}")
        return mhz

    code, found = search(trim_run)
    trim_mhz = found[code]

    # SUPPLY AND TEMPERATURE
    # The eight points away from the trim point are independent runs, taken two at a time.
    points = [(temp, vdd) for temp in GRID_TEMPS for vdd in GRID_VDDS if not settings.points or (temp, vdd) in settings.points
              or (math.isclose(vdd, corner.vdd) and math.isclose(temp, corner.temp))]
    away = [(temp, vdd) for temp, vdd in points if not (math.isclose(vdd, corner.vdd) and math.isclose(temp, corner.temp))]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {point: pool.submit(run_code, corner, settings, code, point[1], point[0], f"drift_{point_label(*point)}")
                for point in away}
        try:
            results = {point: run.result() for point, run in runs.items()}
        except MeasureError:
            for run in runs.values():
                run.cancel()
            raise
    grid, rows = {}, []
    for temp, vdd in points:
        mhz, duty = results.get((temp, vdd), (trim_mhz, duties[code]))
        grid[temp, vdd] = mhz
        rows.append(f"{temp:g},{vdd:g},{code},{mhz:.6f},{100 * (mhz / trim_mhz - 1):.4f},{duty:.3f}\n")

    with open(corner.folder / "drift.csv", "w") as table:
        table.write("temp_c,vdd_v,code,freq_mhz,deviation_pct,core_duty_pct\n")
        table.writelines(rows)
    oscmeas.print_figures(figures(code, trim_mhz, len(found), grid))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"drift: {error}")
