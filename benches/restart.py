import argparse
import bisect
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import model
import oscmeas
from oscmeas import EN_RISE, MID_CODE, ROOT, MeasureError, spice_time

DROPS_NS = (20, 50, 100, 200)
SETTLE = 1.0e-6       # from EN to the CLK edge that a drop spans
LEAD = 10e-9          # EN falls this long before that edge
MARGIN = 1.25         # on the table's start-up, for the longest restart
AFTER = 4             # CLK periods run after the longest restart
RESUMED = 3           # rising edges needed from the resumed clock
MAX_STEP = 300e-12
WORKERS = 2

FIXTURE = ROOT / "benches/fixture.inc"
FIXTURE_EN = "ven en_drive 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})"
RUN = "xdut.run"


@dataclass
class Drop:
    fall: float       # s, EN falls
    rise: float       # s, EN rises again
    stop: float       # s, end of both runs


@dataclass
class Restart:
    gap: float        # s, last CLK falling edge before the resumed clock to its first rising edge
    resume: float     # s, EN rising again to that rising edge
    lead: float       # s, EN falling to the next CLK falling edge


# MEASUREMENT
def restart(rises, falls, drop, label):
    """The CLK gap across a drop of EN and the delay of the first rising edge after EN rises again."""
    first = bisect.bisect_right(rises, drop.rise)
    if len(rises) - first < RESUMED:
        raise MeasureError(f"{label}: {len(rises) - first} CLK rising edges after EN rose again at "
                           f"{drop.rise * 1e6:.4f} us, {RESUMED} needed")
    resume = rises[first]
    last = bisect.bisect_left(falls, resume) - 1
    if last < 0 or falls[last] < EN_RISE:
        raise MeasureError(f"{label}: no CLK falling edge before the resumed clock at {resume * 1e6:.4f} us")
    spanned = bisect.bisect_right(falls, drop.fall)
    if spanned == len(falls) or falls[spanned] > resume:
        raise MeasureError(f"{label}: no CLK falling edge between EN falling at {drop.fall * 1e6:.4f} us and the resumed clock")
    return Restart(resume - falls[last], resume - drop.rise, falls[spanned] - drop.fall)


def lowest_pct(times, values, start, stop, vdd):
    """Lowest level between two times, as a share of the supply."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no sample between {start * 1e6:.4f} and {stop * 1e6:.4f} us")
    return 100 * min(inside) / vdd


def place(edges, period, startup, drop_ns):
    """EN's drop, LEAD before the first of the CLK edges SETTLE after EN, and the end of the runs."""
    settled = EN_RISE + SETTLE
    index = bisect.bisect_left(edges, settled)
    if index == len(edges):
        raise MeasureError(f"no CLK edge after {settled * 1e6:.4f} us to place the drop on")
    fall = edges[index] - LEAD
    rise = fall + drop_ns * 1e-9
    return Drop(fall, rise, rise + MARGIN * startup + AFTER * period)


def measure_waveform(data, drop, vdd, label):
    """The Restart of a wrdata file of CLK and RUN, and RUN's lowest level from EN falling to the resumed clock."""
    times, (clk, run) = oscmeas.read_columns(data, drop.stop, ["clk", RUN])
    rises, falls = oscmeas.rising_edges(times, clk, vdd), oscmeas.falling_edges(times, clk, vdd)
    found = restart(rises, falls, drop, label)
    return found, lowest_pct(times, run, drop.fall, drop.rise + found.resume, vdd)


def figures(results):
    """results maps each drop in ns to its (transistor, model) Restarts. Differences are model less transistors."""
    values = {}
    for drop_ns, (simulated, modelled) in results.items():
        name = f"{drop_ns:03d}"
        values |= {
            f"gap_tran_{name}_ns": simulated.gap * 1e9,
            f"gap_model_{name}_ns": modelled.gap * 1e9,
            f"gap_diff_{name}_ns": (modelled.gap - simulated.gap) * 1e9,
            f"resume_tran_{name}_ns": simulated.resume * 1e9,
            f"resume_model_{name}_ns": modelled.resume * 1e9,
            f"resume_diff_{name}_ns": (modelled.resume - simulated.resume) * 1e9,
            f"lead_{name}_ns": simulated.lead * 1e9,
        }
    values["worst_gap_diff_ns"] = max(abs(modelled.gap - simulated.gap) for simulated, modelled in results.values()) * 1e9
    values["worst_resume_diff_ns"] = max(abs(modelled.resume - simulated.resume)
                                         for simulated, modelled in results.values()) * 1e9
    return values


# TRANSISTORS
def en_source(drop):
    edge = spice_time(200e-12)
    return (f"ven en_drive 0 pwl(0 0 {{ten}} 0 {{ten+{edge}}} {{vdd}} {spice_time(drop.fall)} {{vdd}} "
            f"{spice_time(drop.fall + 200e-12)} 0 {spice_time(drop.rise)} 0 {spice_time(drop.rise + 200e-12)} {{vdd}})")


def fixture_with_drop(drop):
    """The osc bench's fixture with EN dropped and raised again."""
    text = FIXTURE.read_text()
    if text.count(FIXTURE_EN) != 1:
        raise MeasureError(f"{FIXTURE} does not hold the EN source {FIXTURE_EN!r} once")
    return text.replace(FIXTURE_EN, en_source(drop))


def transistor_restart(corner, drop, name):
    deck = corner.folder / f"{name}.sp"
    data = oscmeas.write_deck(deck, corner, f"Quorx restart, EN low for {(drop.rise - drop.fall) * 1e9:g} ns, code {MID_CODE}",
                              oscmeas.dc_trim(MID_CODE), drop.stop, MAX_STEP, node=["clk", RUN])
    include = f'.include "{FIXTURE}"'
    text = deck.read_text()
    if text.count(include) != 1:
        raise MeasureError(f"{deck.name} does not include {FIXTURE} once")
    deck.write_text(text.replace(include, "* FIXTURE, EN DROPPED\n" + fixture_with_drop(drop).rstrip()))
    oscmeas.run_ngspice(deck)
    return measure_waveform(data, drop, corner.vdd, name)


# MODEL
def model_edges(binary, corner, stop, drop=None):
    """Rising and falling CLK edges of the model at the corner, EN dropped as given."""
    command = [*model.tool("QUORX_VVP", "vvp"), "-n", str(binary), f"+vdd={corner.vdd:g}", f"+temp={corner.temp:g}",
               f"+code={MID_CODE}", f"+en_rise_ns={EN_RISE * 1e9:.4f}", f"+stop_ns={stop * 1e9:.4f}"]
    if drop:
        command += [f"+en_fall_ns={drop.fall * 1e9:.4f}", f"+en_again_ns={drop.rise * 1e9:.4f}"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasureError(f"cannot start {command[0]}: {error.strerror}") from None
    lines = (done.stdout + done.stderr).strip().splitlines()
    if done.returncode or not lines:
        raise MeasureError(f"the model run failed: {lines[0][:300] if lines else 'no message'}")

    events = {"rise": [], "fall": [], "ready_rise": [], "ready_fall": [], "done": []}
    for line in lines:
        match = model.EVENT.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"the model run printed {line.strip()[:80]!r}")
        events[match[1]].append(float(match[2]) * 1e-9)
    if not events["done"] or events["done"][0] < stop * (1 - 1e-6):
        raise MeasureError(f"the model run did not reach {stop * 1e6:.4f} us")
    return events["rise"], events["fall"]


def reference(binary, corner):
    """Settled period, start-up, and rising and falling edges of the model's clock with EN held high."""
    stop = EN_RISE + SETTLE + 4 * oscmeas.NOMINAL_PERIOD
    rises, falls = model_edges(binary, corner, stop)
    settled = [rise for rise in rises if rise > EN_RISE + SETTLE / 2]
    if not rises or len(settled) < 2:
        raise MeasureError(f"the model gave {len(rises)} CLK rising edges by {stop * 1e6:.4f} us")
    return (settled[-1] - settled[0]) / (len(settled) - 1), rises[0] - EN_RISE, {"rise": rises, "fall": falls}


def options(arguments=None):
    parser = argparse.ArgumentParser(description="EN dropped across a CLK edge: the restart of the transistors against the model's.")
    parser.add_argument("--drops", default=",".join(map(str, DROPS_NS)), help="EN low times in ns")
    parser.add_argument("--edge", choices=("fall", "rise"), default="fall",
                        help="the CLK edge that each drop spans, EN falling LEAD before it")
    parser.add_argument("--tables", default="model/tables", help="the committed tables CORNER.tbl, from the project's root")
    return parser.parse_args(arguments)


def main(arguments=None):
    settings = options(arguments)
    corner = oscmeas.corner_from_environment()
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        raise MeasureError("SIGNOFF_CORNER is not set")
    table = ROOT / settings.tables / f"{corner_name}.tbl"
    if not table.is_file():
        raise MeasureError(f"there is no table {table}")
    try:
        drops_ns = [int(word) for word in settings.drops.split(",")]
    except ValueError:
        raise MeasureError(f"--drops {settings.drops!r} is not a list of whole nanoseconds") from None

    # PLACEMENT
    # The drops are placed on the model's clock with EN held high, whose settled period and
    # start-up are the table's, so they land LEAD before a transistor falling edge to within the
    # table's accuracy. Each transistor run measures its own lead.
    binary = model.compile_model(table, corner.folder)
    period, startup, edges = reference(binary, corner)
    drops = {drop_ns: place(edges[settings.edge], period, startup, drop_ns) for drop_ns in drops_ns}

    # RUNS
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {drop_ns: pool.submit(transistor_restart, corner, drop, f"restart_{drop_ns:03d}ns")
                for drop_ns, drop in drops.items()}
        try:
            simulated = {drop_ns: run.result() for drop_ns, run in runs.items()}
        except MeasureError:
            for run in runs.values():
                run.cancel()
            raise

    results = {}
    for drop_ns, drop in drops.items():
        rises, falls = model_edges(binary, corner, drop.stop, drop)
        results[drop_ns] = simulated[drop_ns][0], restart(rises, falls, drop, f"model, {drop_ns} ns")
    values = figures(results)
    values |= {f"run_min_{drop_ns:03d}_pct": simulated[drop_ns][1] for drop_ns in drops}
    # the table's restart line, from the longest drop
    values["restart_ratio"] = simulated[max(drops)][0].resume / startup
    oscmeas.print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"restart: {error}")
