"""Clock figures of the osc bench, from the CLK waveform that its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscmeas import MeasureError, crossings, duty_pct, falling_edges, frequency_mhz, print_figures, read_wrdata, rising_edges

EN_RISE = 100e-9
STOP = 1.2e-6
WINDOW = (0.7e-6, STOP)


def startup_us(times, values, vdd):
    """First CLK rising edge that reaches 90% of VDD, from EN."""
    full = crossings(times, values, 0.9 * vdd, 0.8 * vdd)
    full = [time for time in full if time > EN_RISE]
    if not full:
        raise MeasureError("CLK never rose to 90% of VDD")
    return (full[0] - EN_RISE) * 1e6


def swing_pct(times, values, vdd, edges, falls):
    """Worst of the lowest high level and the highest low level over every whole cycle, in % of VDD.

    A cycle that never reaches 90% high and 10% low reads below 90.
    """
    worst = 100.0
    for rise, next_rise in zip(edges, edges[1:]):
        fall = next(time for time in falls if rise < time < next_rise)
        high = [value for time, value in zip(times, values) if rise < time < fall]
        low = [value for time, value in zip(times, values) if fall < time < next_rise]
        if not high or not low:
            raise MeasureError(f"the cycle at {rise * 1e6:.4f} us has no samples in one phase")
        worst = min(worst, 100 * max(high) / vdd, 100 * (1 - min(low) / vdd))
    return worst


def clock_figures(times, values, vdd):
    rises, falls = rising_edges(times, values, vdd), falling_edges(times, values, vdd)
    edges = [time for time in rises if WINDOW[0] <= time <= WINDOW[1]]
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} CLK rising edges between {WINDOW[0] * 1e6} and {WINDOW[1] * 1e6} us, 5 needed")
    return {
        "freq_mhz": frequency_mhz(edges),
        "duty_pct": duty_pct(edges, falls),
        "swing_pct": swing_pct(times, values, vdd, edges, falls),
        "startup_us": startup_us(times, values, vdd),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        times, values = read_wrdata(folder / "clk.txt", STOP)
        print_figures(clock_figures(times, values, vdd))
    except (KeyError, ValueError) as error:
        print(f"osc_post: bad environment: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
