"""Converter loop gain, crossover and phase margin at codes 0 and 127, from the loop bench's injection ratios."""

import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscmeas import MeasureError, print_figures

CODES = (0, 127)
VECTORS = [f"{kind}{code}" for code in CODES for kind in ("tv", "ti")]


def read_ratios(path):
    """Frequencies and one list of complex values a vector, of a wrdata file of VECTORS in order."""
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = ["frequency", *(name for vector in VECTORS for name in (vector, vector))]
    if lines[0].split() != names:
        raise MeasureError(f"{path} starts with {lines[0].strip()[:60]!r}, not the column names {' '.join(names)}")

    frequencies, ratios = [], {vector: [] for vector in VECTORS}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != len(names):
                raise ValueError
            frequency, *parts = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path} line {number} cannot be read: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in (frequency, *parts)) or frequency <= 0 \
                or (frequencies and frequency <= frequencies[-1]):
            raise MeasureError(f"{path} line {number} is out of order or not finite: {line.strip()[:60]!r}")
        frequencies.append(frequency)
        for index, vector in enumerate(VECTORS):
            ratios[vector].append(complex(parts[2 * index], parts[2 * index + 1]))

    if len(frequencies) < 2:
        raise MeasureError(f"{path} holds no sweep")
    return frequencies, ratios


def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current injection ratios."""
    denominator = tv + ti + 2
    if denominator == 0:
        raise MeasureError("Tv + Ti + 2 is zero, so the loop gain is undefined")
    return (tv * ti - 1) / denominator


def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for before, after in zip(gains, gains[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(after / before)))
    return phases


def margin(frequencies, gains, label):
    """DC gain in dB, the first crossover of unity gain in Hz, and the phase margin there in degrees."""
    if any(gain == 0 for gain in gains):
        raise MeasureError(f"{label}: the loop gain is zero somewhere in the sweep")
    first = gains[0]
    if abs(first) <= 1 or first.real <= 0:
        raise MeasureError(f"{label}: the loop gain at {frequencies[0]:.3g} Hz is {first:.4g}, "
                           "not a negative feedback above 1")
    phases = unwrapped_phase(gains)
    levels = [math.log(abs(gain)) for gain in gains]
    for index in range(1, len(gains)):
        if levels[index - 1] > 0 >= levels[index]:
            fraction = levels[index - 1] / (levels[index - 1] - levels[index])
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            crossover = math.exp(low + fraction * (high - low))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return 20 * math.log10(abs(first)), crossover, 180 + phase
    raise MeasureError(f"{label}: the loop gain never falls to 1 up to {frequencies[-1]:.3g} Hz")


def loop_figures(frequencies, ratios):
    figures = {}
    for code in CODES:
        gains = [loop_gain(tv, ti) for tv, ti in zip(ratios[f"tv{code}"], ratios[f"ti{code}"])]
        dc_db, crossover, phase_margin = margin(frequencies, gains, f"code {code}")
        figures[f"dcgain{code}_db"] = dc_db
        figures[f"ugf{code}_mhz"] = crossover / 1e6
        figures[f"pm{code}_deg"] = phase_margin
    figures["pm_deg"] = min(figures[f"pm{code}_deg"] for code in CODES)
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        print_figures(loop_figures(*read_ratios(folder / "loop.txt")))
    except KeyError as error:
        print(f"loop_post: bad environment: {error} is not set", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
