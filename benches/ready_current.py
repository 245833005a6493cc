"""Supply current of the READY logic as standard cells, clocked by the CLK of a whole-circuit run."""

import os
import re
import statistics
from pathlib import Path

import oscmeas
from oscmeas import ROOT, MeasureError, crossings, falling_edges, rising_edges

GATES = Path(os.environ.get("QUORX_READY_GATES", ROOT / "build/rtl/quorx_ready_gates.spice"))
FIGURE = re.compile(r"^ready_idd_ua\s*=\s*(\S+)\s*$", re.MULTILINE)


def clock_points(times, values, vdd):
    """PWL points of a clean copy of CLK: its own edge times, ramps of its own 10 to 90% time.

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
    points = [(0.0, 0.0)]
    for time, rising in sorted([(time, True) for time in rises] + [(time, False) for time in falls]):
        begin, end = time - ramp / 2, time + ramp / 2
        if begin <= points[-1][0]:
            raise MeasureError(f"CLK edges at {time * 1e6:.4f} us are closer than their ramp")
        points += [(begin, 0.0 if rising else vdd), (end, vdd if rising else 0.0)]
    return points


def write_deck(path, process, vdd, temp, points, en_rise, stop, window):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set, so the standard cells cannot be found")
    if not GATES.is_file():
        raise MeasureError(f"{GATES} is missing (make rtl writes it)")
    kit = Path(pdk) / "ihp-sg13g2"
    clock = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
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
        ".control",
        "set num_threads=1",
        f"tran 1n {stop:.6e} 0 2n",
        f"meas tran ready_idd avg i(vdd) from={window[0]:.6e} to={window[1]:.6e}",
        "let ready_idd_ua = -ready_idd*1e6",
        'echo "ready_idd_ua = $&ready_idd_ua"',
        ".endc",
        ".end",
    ]) + "\n")


def current_ua(folder, process, vdd, temp, points, en_rise, window):
    """Mean supply current of the READY gates over the window, in uA, with CLK on the PWL points
    and EN rising at en_rise (None holds it low).

    The gates carry no mismatch, which moves their current far less than the converter's
    mismatch moves the rest.
    """
    deck = Path(folder) / "ready_current.sp"
    write_deck(deck, process, vdd, temp, points, en_rise, window[1], window)
    oscmeas.run_ngspice(deck)
    found = FIGURE.findall(deck.with_suffix(".log").read_text(errors="replace"))
    if len(found) != 1:
        raise MeasureError(f"{deck.name}: ngspice printed ready_idd_ua {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{deck.name}: ready_idd_ua = {found[0]!r} is not a number") from None
    if not 0 < value < 1000:
        raise MeasureError(f"{deck.name}: ready_idd_ua = {value:g} is not a current that logic draws")
    return value
