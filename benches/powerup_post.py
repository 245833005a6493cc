"""Clock figures of the powerup bench: edges while EN is low, start-up and first periods from EN, then READY."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ready_current
from oscmeas import MeasureError, print_figures, read_wrdata, rising_edges
from osc_post import first_periods, long_figures, startup_us

RAMP = 2e-6
EN_RISE = 3e-6
STOP = 6.8e-6
WINDOW = (6.2e-6, STOP)
LONG_WINDOW = (EN_RISE + 0.8e-6, EN_RISE + 1.2e-6)   # the osc bench's window, from EN
ALIVE_V = 0.3  # supply above which a CLK level counts
STOPPED = (2.5e-6, 3e-6)   # the deck's window of its EN-low supply current
STOPPED_CURRENT = re.compile(r"^idd_en_low_core_ua\s*=\s*(\S+)\s*$", re.MULTILINE)


def supply(time, vdd):
    return vdd * min(time / RAMP, 1.0)


def edges_while_stopped(times, values, vdd):
    """CLK rising edges through half the present supply before EN rises.

    A CLK that is already high when the supply passes ALIVE_V counts as one edge.
    """
    count, high = 0, False
    for time, value in zip(times, values):
        if time >= EN_RISE:
            break
        level = supply(time, vdd)
        if level < ALIVE_V:
            continue
        now_high = value > level / 2
        if now_high and not high:
            count += 1
        high = now_high
    return count


def highest_stopped_pct(times, values, vdd):
    """Highest CLK level before EN rises, in % of the present supply."""
    levels = [100 * value / supply(time, vdd) for time, value in zip(times, values)
              if time < EN_RISE and supply(time, vdd) >= ALIVE_V]
    if not levels:
        raise MeasureError("no CLK samples while the supply is up and EN is low")
    return max(levels)


def ready_figures(clock_rises, ready_times, ready_values, vdd, settled):
    """READY's rise from EN, the CLK rising edges up to it, and the worst CLK period error from
    the edge that raised it, in % of the settled period."""
    rises = [time for time in rising_edges(ready_times, ready_values, vdd) if time > EN_RISE]
    if not rises:
        raise MeasureError("READY never rose after EN")
    counted = [time for time in clock_rises if EN_RISE < time < rises[0]]
    edges = [time for time in clock_rises if time >= (counted or [EN_RISE])[-1]]
    if len(edges) < 4:
        raise MeasureError(f"{len(edges) - 1} CLK periods from READY to the end of the run, 3 needed")
    errors = [abs((end - begin) / settled - 1) * 100 for begin, end in zip(edges, edges[1:])]
    return {
        "ready_us": (rises[0] - EN_RISE) * 1e6,
        "ready_clk_edges": len(counted),
        "ready_error_pct": max(errors),
        "ready_edges_en_low": edges_while_stopped(ready_times, ready_values, vdd),
    }


def settled_period(rises):
    edges = [time for time in rises if WINDOW[0] <= time <= WINDOW[1]]
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} CLK rising edges in the settled window, 5 needed")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def powerup_figures(times, values, vdd):
    rises = rising_edges(times, values, vdd)
    settled = settled_period(rises)
    start = startup_us(times, values, vdd, EN_RISE)
    first_period_pct, settle_us = first_periods(rises, EN_RISE + start * 1e-6, settled, EN_RISE)
    return {
        "clk_edges_en_low": edges_while_stopped(times, values, vdd),
        "clk_high_en_low_pct": highest_stopped_pct(times, values, vdd),
        "powerup_startup_us": start,
        "powerup_first_period_pct": first_period_pct,
        "powerup_settle_us": settle_us,
    }


def stopped_current_ua(folder, vdd):
    """EN-low supply current of the IP: the deck's own supply, and the leakage of READY's gates with EN
    and CLK low at full supply, which the deck runs as RTL."""
    log = folder / "run.log"
    found = STOPPED_CURRENT.findall(log.read_text(errors="replace")) if log.is_file() else []
    if len(found) != 1:
        raise MeasureError(f"{log} holds idd_en_low_core_ua {len(found)} times, not once")
    try:
        core = float(found[0])
    except ValueError:
        raise MeasureError(f"idd_en_low_core_ua = {found[0]!r} is not a number") from None
    figures = ready_current.currents_ua(folder, os.environ["SIGNOFF_PROCESS"], vdd, float(os.environ["SIGNOFF_TEMP"]),
                                        [(0.0, 0.0)], None, {"stopped": (STOPPED[0] - 2e-6, STOPPED[1] - 2e-6)})
    leakage, level = figures["stopped"]
    if level > 1:
        raise MeasureError(f"READY's gates read {level:.3g}% of VDD with EN low")
    return {"idd_en_low_ua": core + leakage, "ready_en_low_ua": leakage}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        times, values = read_wrdata(folder / "clk.txt", STOP)
        figures = powerup_figures(times, values, vdd)
        rises = rising_edges(times, values, vdd)
        ready_times, ready_values = read_wrdata(folder / "ready.txt", STOP, "ready")
        figures |= ready_figures(rises, ready_times, ready_values, vdd, settled_period(rises))
        figures |= {f"powerup_{name}": value for name, value in long_figures(rises, LONG_WINDOW, EN_RISE).items()}
        figures["ready_margin_us"] = figures["ready_us"] - figures["powerup_settle_us"]
        figures |= stopped_current_ua(folder, vdd)
        print_figures(figures)
    except (KeyError, ValueError) as error:
        print(f"powerup_post: bad environment: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
