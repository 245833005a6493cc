"""Supply current of the READY logic as standard cells, clocked by the CLK of a whole-circuit run."""

import os
import re
import statistics
from pathlib import Path

import oscmeas
from oscmeas import ROOT, MeasureError, crossings, falling_edges, rising_edges

GATES = Path(os.environ.get("QUORX_READY_GATES", ROOT / "build/rtl/quorx_ready_gates.spice"))


def clock_points(times, values, vdd, rises_to=None):
    """PWL points of a clean copy of CLK: its own edge times, ramps of its own 10 to 90% time, and
    with rises_to its last whole period repeated until it has that many rising edges.

    A copy of every simulated sample would put a breakpoint on each and cost twenty times more.
    """
    rises, falls = rising_edges(times, values, vdd), falling_edges(times, values, vdd)
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError(f"CLK has {len(rises)} rising and {len(falls)} falling edges, 2 of each needed")
    low, high = crossings(times, values, 0.1 * vdd, 0.05 * vdd), crossings(times, values, 0.9 * vdd, 0.05 * vdd)
    spans = [end - begin for begin in low for end in high if 0 < end - begin < 2e-9]
    if not spans:
        raise MeasureError("no CLK rising edge passes 10% and 90% of VDD within 2 ns")
    ramp = statistics.median(spans) / 0.8
    edges = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    if rises_to is not None:
        last = max(index for index, (_, rising) in enumerate(edges) if rising)
        period = rises[-1] - rises[-2]
        high_time = next((time for time, rising in edges[last:] if not rising), rises[-1] + period / 2) - rises[-1]
        edges = edges[:last + 1]
        rise = rises[-1]
        for _ in range(rises_to - len(rises)):
            edges.append((rise + high_time, False))
            rise += period
            edges.append((rise, True))
    points = [(0.0, 0.0)]
    for time, rising in edges:
        begin, end = time - ramp / 2, time + ramp / 2
        if begin <= points[-1][0]:
            raise MeasureError(f"CLK edges at {time * 1e6:.4f} us are closer than their ramp")
        points += [(begin, 0.0 if rising else vdd), (end, vdd if rising else 0.0)]
    return points


def rising_points(points):
    """Mid-ramp times of the rising edges of PWL clock points."""
    return [(begin + end) / 2 for (begin, low), (end, high) in zip(points[1::2], points[2::2]) if high > low]


def write_deck(path, process, vdd, temp, points, en_rise, windows):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set, so the standard cells cannot be found")
    if not GATES.is_file():
        raise MeasureError(f"{GATES} is missing (make rtl writes it)")
    kit = Path(pdk) / "ihp-sg13g2"
    clock = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    stop = max(end for _, end in windows.values())
    measures = []
    for name, (begin, end) in windows.items():
        measures += [f"meas tran {name}_idd avg i(vdd) from={begin:.6e} to={end:.6e}",
                     f"meas tran {name}_ready avg v(ready) from={begin:.6e} to={end:.6e}",
                     f"let {name}_idd_ua = -{name}_idd*1e6",
                     f"let {name}_ready_pct = 100*{name}_ready/{vdd:g}",
                     f'echo "{name}_idd_ua = $&{name}_idd_ua"',
                     f'echo "{name}_ready_pct = $&{name}_ready_pct"']
    path.write_text("\n".join([
        "* READY logic current",
        ".control",
        f"pre_osdi {kit / 'libs.tech/ngspice/osdi/psp103.osdi'}",
        ".endc",
        f".lib {kit / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_{process}",
        ".option method=gear reltol=3e-4",
        f".temp {temp:g}",
        f".include {kit / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
        f".include {GATES}",
        f"vdd vdd 0 {vdd:g}",
        f"ven en_drive 0 pwl(0 0 {en_rise:.6e} 0 {en_rise + 200e-12:.6e} {vdd:g})" if en_rise is not None else "ven en_drive 0 0",
        "ren en_drive en 1k",
        f"vclk clk 0 pwl({clock})",
        "xready vdd 0 en clk ready quorx_ready_gates",
        "cready ready 0 10f",
        ".save i(vdd) v(ready)",
        ".control",
        "set num_threads=1",
        f"tran 1n {stop:.6e} 0 2n",
        *measures,
        ".endc",
        ".end",
    ]) + "\n")


def read_figure(text, name, deck):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{deck}: ngspice printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{deck}: {name} = {found[0]!r} is not a number") from None


def currents_ua(folder, process, vdd, temp, points, en_rise, windows):
    """Mean supply current of the READY gates in uA, and READY's mean level in % of VDD, over each
    named window, with CLK on the PWL points and EN rising at en_rise (None holds it low).

    The gates carry no mismatch, which moves their current far less than the converter's
    mismatch moves the rest. A current below -1 nA is a sign error and fails.
    """
    deck = Path(folder) / "ready_current.sp"
    write_deck(deck, process, vdd, temp, points, en_rise, windows)
    oscmeas.run_ngspice(deck)
    text = deck.with_suffix(".log").read_text(errors="replace")
    figures = {}
    for name in windows:
        current = read_figure(text, f"{name}_idd_ua", deck.name)
        if not -1e-3 < current < 1000:
            raise MeasureError(f"{deck.name}: {name}_idd_ua = {current:g} is not a current that logic draws")
        figures[name] = (current, read_figure(text, f"{name}_ready_pct", deck.name))
    return figures
