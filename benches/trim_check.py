"""The trim sweep against settled single-code runs, at the chosen code, codes 32, 64 and 96 and the largest step."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import drift
import oscmeas
import trim
from oscmeas import MeasureError

CODES = (32, 64, 96)
SETTLED = drift.options(["--startup-us", "1.5", "--measure", "16"])
WORKERS = 3


def options(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="trim.csv of a trim bench run on the same netlist, in place of a new sweep; "
                                         "{corner} stands for the corner's name, and * may stand for one folder")
    return parser.parse_args(arguments)


def table_path(pattern, corner_name):
    """The one file that the pattern names at this corner."""
    text = pattern.replace("{corner}", corner_name)
    found = sorted(Path("/").glob(str(Path(text).resolve()).lstrip("/"))) if "*" in text else [Path(text)]
    if len(found) != 1:
        raise MeasureError(f"{text} names {len(found)} files, not one")
    return found[0]


def read_table(path):
    """Combined, upward and downward MHz by code, from a trim.csv of the trim bench."""
    if not path.is_file():
        raise MeasureError(f"there is no sweep table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "code,freq_mhz,up_mhz,down_mhz":
        raise MeasureError(f"{path} does not start with the columns code,freq_mhz,up_mhz,down_mhz")
    columns = ([], [], [])
    for number, line in enumerate(lines[1:], 2):
        try:
            code, *values = line.split(",")
            if int(code) != number - 2 or len(values) != 3:
                raise ValueError
            for column, value in zip(columns, values):
                column.append(float(value))
        except ValueError:
            raise MeasureError(f"{path} line {number} cannot be read: {line[:60]!r}") from None
    if len(columns[0]) != len(trim.CODES):
        raise MeasureError(f"{path} holds {len(columns[0])} codes, not {len(trim.CODES)}")
    return columns


def single(corner, code):
    mhz, _ = drift.run_code(corner, SETTLED, code, corner.vdd, corner.temp, f"single_code{code:03d}")
    return mhz


def errors_pct(swept, settled):
    return {code: 100 * (swept[code] / settled[code] - 1) for code in settled}


def main(arguments=None):
    settings = options(arguments)
    corner = oscmeas.corner_from_environment()
    if settings.table:
        corner_name = os.environ.get("SIGNOFF_CORNER")
        if not corner_name:
            raise MeasureError("SIGNOFF_CORNER is not set")
        swept, up, down = read_table(table_path(settings.table, corner_name))
    else:
        swept, up, down = trim.sweep(corner, trim.options([]))
    chosen = oscmeas.nearest(dict(enumerate(swept)))
    _, step_code = oscmeas.largest_step_pct(swept)

    codes = sorted({chosen, *CODES, step_code, step_code + 1})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {code: pool.submit(single, corner, code) for code in codes}
        settled = {code: run.result() for code, run in runs.items()}
    errors = errors_pct(swept, settled)
    # The largest step, from the step code to the next, as a share of the step code's frequency.
    swept_step = 100 * abs(swept[step_code + 1] / swept[step_code] - 1)
    settled_step = 100 * abs(settled[step_code + 1] / settled[step_code] - 1)

    figures = {f"error_code{code}_pct": error for code, error in errors.items()}
    figures |= {
        "chosen_code": chosen,
        "step_code": step_code,
        "swept_step_pct": swept_step,
        "settled_step_pct": settled_step,
        "worst_error_pct": max(abs(error) for error in errors.values()),
        # The two readings alone, signed, the worst by size: the lag that the combination removes.
        "up_error_pct": max(errors_pct(up, settled).values(), key=abs),
        "down_error_pct": max(errors_pct(down, settled).values(), key=abs),
    }
    oscmeas.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trim_check: {error}")
