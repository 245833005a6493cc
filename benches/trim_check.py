"""The trim sweep against settled single-code runs, at the chosen code, codes 32, 64 and 96 and the largest step."""

import sys

import drift
import oscmeas
import trim
from oscmeas import MeasureError

CODES = (32, 64, 96)
SETTLED = drift.options(["--startup-us", "1.5", "--measure", "16"])


def single(corner, code):
    mhz, _ = drift.run_code(corner, SETTLED, code, corner.vdd, corner.temp, f"single_code{code:03d}")
    return mhz


def main():
    corner = oscmeas.corner_from_environment()
    swept = trim.sweep(corner, trim.options([]))
    chosen = oscmeas.nearest(dict(enumerate(swept)))
    _, step_code = oscmeas.largest_step_pct(swept)

    codes = sorted({chosen, *CODES, step_code, step_code + 1})
    settled = {code: single(corner, code) for code in codes}
    errors = {code: 100 * (swept[code] / settled[code] - 1) for code in codes}
    swept_step = 100 * abs(swept[step_code + 1] / swept[step_code] - 1)
    settled_step = 100 * abs(settled[step_code + 1] / settled[step_code] - 1)

    figures = {f"error_code{code}_pct": error for code, error in errors.items()}
    figures |= {
        "chosen_code": chosen,
        "step_code": step_code,
        "swept_step_pct": swept_step,
        "settled_step_pct": settled_step,
        "worst_error_pct": max(abs(error) for error in errors.values()),
    }
    oscmeas.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trim_check: {error}")
