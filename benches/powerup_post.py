"""Clock figures of the powerup bench: edges while EN is low, then start-up and first periods from EN."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscmeas import MeasureError, print_figures, read_wrdata, rising_edges
from osc_post import first_periods, startup_us

RAMP = 2e-6
EN_RISE = 3e-6
STOP = 5.0e-6
WINDOW = (4.4e-6, STOP)
ALIVE_V = 0.3  # supply above which a CLK level counts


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


def powerup_figures(times, values, vdd):
    rises = rising_edges(times, values, vdd)
    settled_edges = [time for time in rises if WINDOW[0] <= time <= WINDOW[1]]
    if len(settled_edges) < 5:
        raise MeasureError(f"{len(settled_edges)} CLK rising edges in the settled window, 5 needed")
    settled = (settled_edges[-1] - settled_edges[0]) / (len(settled_edges) - 1)
    start = startup_us(times, values, vdd, EN_RISE)
    first_period_pct, settle_us = first_periods(rises, EN_RISE + start * 1e-6, settled, EN_RISE)
    return {
        "clk_edges_en_low": edges_while_stopped(times, values, vdd),
        "clk_high_en_low_pct": highest_stopped_pct(times, values, vdd),
        "powerup_startup_us": start,
        "powerup_first_period_pct": first_period_pct,
        "powerup_settle_us": settle_us,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        times, values = read_wrdata(folder / "clk.txt", STOP)
        print_figures(powerup_figures(times, values, vdd))
    except (KeyError, ValueError) as error:
        print(f"powerup_post: bad environment: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
