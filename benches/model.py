import argparse
import bisect
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import oscmeas
import osc_post
from drift import GRID_TEMPS, GRID_VDDS, point_label
from oscmeas import EN_RISE, MID_CODE, ROOT, MeasureError

TRIM_CODES = (0, 32, 127)
CHECKS = ((1.14, -7, 96), (1.26, 76, 20))  # off the grid in supply, temperature and code
NOMINAL = (1.2, 27)
FIRST = 3             # first CLK periods tabulated as ratios
MEASURE = 2           # settled CLK periods measured
# From EN to the window. The converter settles in time, not in periods, so the start covers osc's
# settle_fine_us at every code (row settle_fine), and grows with the period only above code 64,
# where CLK starts later and its first periods run later.
STARTUP = 0.9e-6
MARGIN = 1.35         # longest CLK period over the expected one
MAX_STEP = 300e-12
WORKERS = 3

SOURCES = [ROOT / "model/quorx.sv", ROOT / "rtl/quorx_ready.sv", ROOT / "benches/model_tb.sv"]
EVENT = re.compile(r"(rise|fall|ready_rise|ready_fall|done) (-?\d+\.\d+)")


@dataclass
class Clock:
    period: float     # s, settled
    duty: float       # %
    startup: float    # s, EN to the first full-swing rising edge
    first: tuple      # the first periods over the settled one


# MEASUREMENT
def window(code):
    """Start and stop of the settled window at a code, the same for the transistors and the model."""
    start = EN_RISE + STARTUP * max(1.0, oscmeas.period_factor(code))
    return start, start + (MEASURE + 1) * MARGIN * oscmeas.expected_period(code)


def clock_figures(rises, falls, first_edge, code, label):
    """Settled period and duty cycle in the window, and the first periods from the rising edge at first_edge."""
    start, stop = window(code)
    edges = oscmeas.window_edges(rises, start, stop, 0, MEASURE, label)
    period = (edges[-1] - edges[0]) / MEASURE
    first = bisect.bisect_right(rises, first_edge) - 1
    opening = rises[max(first, 0):max(first, 0) + FIRST + 1]
    if first < 0 or len(opening) < FIRST + 1:
        raise MeasureError(f"{label}: {len(opening)} CLK rising edges from the first full-swing edge, {FIRST + 1} needed")
    ratios = tuple((end - begin) / period for begin, end in zip(opening, opening[1:]))
    return Clock(period, oscmeas.duty_pct(edges, falls), first_edge - EN_RISE, ratios)


# TRANSISTORS
def transistor_clock(corner, point, name):
    vdd, temp, code = point
    _, stop = window(code)
    overrides = [f".temp {temp:g}", f".param vdd={vdd:g}"]
    times, values = oscmeas.simulate(corner.folder / f"{name}.sp", corner, f"Quorx model table, code {code}, {vdd:g} V, {temp:g} C",
                                     oscmeas.dc_trim(code), stop, MAX_STEP, overrides)
    rises, falls = oscmeas.rising_edges(times, values, vdd), oscmeas.falling_edges(times, values, vdd)
    first_edge = EN_RISE + osc_post.startup_us(times, values, vdd) * 1e-6
    return clock_figures(rises, falls, first_edge, code, name)


def run_name(point):
    vdd, temp, code = point
    return f"{point_label(temp, vdd)}_code{code:03d}"


def transistor_clocks(corner, points):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {point: pool.submit(transistor_clock, corner, point, run_name(point)) for point in points}
        try:
            return {point: run.result() for point, run in runs.items()}
        except MeasureError:
            for run in runs.values():
                run.cancel()
            raise


# TABLE
def write_table(path, corner_name, grid, trims):
    """grid maps (vdd, temp) to the Clock at code 64, trims maps each code to its Clock at 1.2 V and 27 C."""
    lines = [
        f"# Quorx model table, corner {corner_name}, from benches/model.py",
        "# point vdd_v temp_c period_ns duty_pct startup_ns first_period_ratios",
    ]
    for temp in GRID_TEMPS:
        for vdd in GRID_VDDS:
            clock = grid[vdd, temp]
            ratios = " ".join(f"{ratio:.6f}" for ratio in clock.first)
            lines.append(f"point {vdd:g} {temp:g} {clock.period * 1e9:.4f} {clock.duty:.3f} {clock.startup * 1e9:.2f} {ratios}")
    nominal = trims[MID_CODE]
    lines += ["", f"# trim code period_ratio startup_ratio, at {NOMINAL[0]:g} V and {NOMINAL[1]:g} C"]
    lines += [f"trim {code} {clock.period / nominal.period:.6f} {clock.startup / nominal.startup:.6f}"
              for code, clock in sorted(trims.items())]
    path.write_text("\n".join(lines) + "\n")


# MODEL
def tool(variable, default):
    return shlex.split(os.environ.get(variable, default))


def compile_model(table, folder):
    """The model, its READY logic and the testbench, compiled for one table."""
    binary = folder / "model.vvp"
    binary.unlink(missing_ok=True)
    command = [*tool("QUORX_IVERILOG", "iverilog"), "-g2012", f'-DQUORX_TABLE="{Path(table).resolve()}"',
               "-o", str(binary), *map(str, SOURCES)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasureError(f"cannot start {command[0]}: {error.strerror}") from None
    if done.returncode or not binary.is_file():
        message = (done.stderr + done.stdout).strip().splitlines() or ["no message"]
        raise MeasureError(f"iverilog failed: {message[0][:160]}")
    return binary


def run_model(binary, point, stop, en_fall=None):
    """Rising and falling CLK edges and READY events of one model run, in seconds."""
    vdd, temp, code = point
    command = [*tool("QUORX_VVP", "vvp"), "-n", str(binary), f"+vdd={vdd:g}", f"+temp={temp:g}", f"+code={code}",
               f"+en_rise_ns={EN_RISE * 1e9:.4f}", f"+stop_ns={stop * 1e9:.4f}"]
    if en_fall is not None:
        command.append(f"+en_fall_ns={en_fall * 1e9:.4f}")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasureError(f"cannot start {command[0]}: {error.strerror}") from None
    lines = (done.stdout + done.stderr).strip().splitlines()
    if done.returncode:
        raise MeasureError(f"the model run at {run_name(point)} failed: {lines[0][:300] if lines else 'no message'}")
    if not lines:
        raise MeasureError(f"the model run at {run_name(point)} printed nothing")

    events = {"rise": [], "fall": [], "ready_rise": [], "ready_fall": [], "done": []}
    for line in lines:
        match = EVENT.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"the model run at {run_name(point)} printed {line.strip()[:80]!r}")
        events[match[1]].append(float(match[2]) * 1e-9)
    if not events["done"] or events["done"][0] < stop * (1 - 1e-6):
        raise MeasureError(f"the model run at {run_name(point)} did not reach {stop * 1e6:.4f} us")
    return events


def model_clock(binary, point):
    _, stop = window(point[2])
    events = run_model(binary, point, stop)
    rises = events["rise"]
    if not rises:
        raise MeasureError(f"the model run at {run_name(point)} printed no CLK edge")
    return clock_figures(rises, events["fall"], rises[0], point[2], f"model at {run_name(point)}")


def model_periods(table, points, folder):
    """Settled CLK period of the model in seconds at each (vdd, temp, code), from one table."""
    binary = compile_model(table, Path(folder))
    return [model_clock(binary, point).period for point in points]


# FIGURES
def check_figures(checks):
    """checks maps each check point to its (model, transistor) Clocks. Errors are signed per point."""
    period_errors = {f"period_err_{run_name(point)}_pct": 100 * (modelled.period / simulated.period - 1)
                     for point, (modelled, simulated) in checks.items()}
    return {
        "period_error_pct": max(abs(error) for error in period_errors.values()),
        **period_errors,
        "duty_error_pct": max(abs(modelled.duty - simulated.duty) for modelled, simulated in checks.values()),
        "startup_error_pct": max(abs(100 * (modelled.startup / simulated.startup - 1)) for modelled, simulated in checks.values()),
        "first_period_error_pct": max(abs(100 * (mine - theirs)) for modelled, simulated in checks.values()
                                      for mine, theirs in zip(modelled.first, simulated.first)),
    }


def figures(checks, table_grid, trims, runs):
    nominal = table_grid[NOMINAL]
    return {
        **check_figures(checks),
        "table_period_ns": nominal.period * 1e9,
        "table_spread_pct": max(abs(100 * (clock.period / nominal.period - 1)) for clock in table_grid.values()),
        "table_duty_pct": nominal.duty,
        "table_startup_us": nominal.startup * 1e6,
        "table_first_period_pct": 100 * min(nominal.first),
        "table_trim0_ratio": trims[0].period / nominal.period,
        "table_trim127_ratio": trims[127].period / nominal.period,
        "runs": runs,
    }


def options(arguments=None):
    parser = argparse.ArgumentParser(description="Write the model's table at one corner and check the model against the transistors.")
    parser.add_argument("--tables", type=Path,
                        help="check the committed table CORNER.tbl in this folder, from the project's root, "
                             "at the check points only, in place of writing a new one")
    return parser.parse_args(arguments)


def check_committed(corner, table):
    """The model with a committed table against transistor runs at the check points."""
    if not table.is_file():
        raise MeasureError(f"there is no table {table}")
    clocks = transistor_clocks(corner, list(CHECKS))
    binary = compile_model(table, corner.folder)
    checks = {point: (model_clock(binary, point), clocks[point]) for point in CHECKS}
    return {**check_figures(checks), "runs": len(clocks)}


def main(arguments=None):
    settings = options(arguments)
    corner = oscmeas.corner_from_environment()
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        raise MeasureError("SIGNOFF_CORNER is not set")
    if settings.tables:
        oscmeas.print_figures(check_committed(corner, ROOT / settings.tables / f"{corner_name}.tbl"))
        return

    # TRANSISTORS
    grid_points = [(vdd, temp, MID_CODE) for temp in GRID_TEMPS for vdd in GRID_VDDS]
    trim_points = [(*NOMINAL, code) for code in TRIM_CODES]
    clocks = transistor_clocks(corner, grid_points + trim_points + list(CHECKS))

    # TABLE
    grid = {(vdd, temp): clocks[vdd, temp, code] for vdd, temp, code in grid_points}
    trims = {code: clocks[(*NOMINAL, code)] for code in (*TRIM_CODES, MID_CODE)}
    table = corner.folder / f"{corner_name}.tbl"
    write_table(table, corner_name, grid, trims)

    # MODEL AT THE CHECK POINTS
    binary = compile_model(table, corner.folder)
    checks = {point: (model_clock(binary, point), clocks[point]) for point in CHECKS}
    oscmeas.print_figures(figures(checks, grid, trims, len(clocks)))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
