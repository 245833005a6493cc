"""Plots and results tables of the datasheet, from the build folder of a signoff run of signoff/quorx.toml."""

import argparse
import csv
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model
from oscmeas import MeasureError, read_wrdata

CORNERS = ("tt", "slow", "fast", "sf", "fs")
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = range(-40, 130, 5)
SIZE = (7.5, 2.6)
DPI = 90


def bench_folders(spec, bench, corner):
    folders = sorted(path for path in (spec / bench).glob(f"{corner}*") if path.is_dir())
    if not folders:
        raise MeasureError(f"no run of {bench} at {corner} under {spec}")
    return folders


def read_csv(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with open(path) as table:
        return list(csv.DictReader(table))


# FREQUENCY AGAINST TEMPERATURE
def drift_points(spec, corner):
    rows = read_csv(bench_folders(spec, "drift", corner)[0] / "drift.csv")
    return int(rows[0]["code"]), [(float(row["vdd_v"]), float(row["temp_c"]), float(row["freq_mhz"])) for row in rows]


def plot_drift(spec, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=SIZE, sharey=True)
    with tempfile.TemporaryDirectory() as scratch:
        for axis, corner in zip(axes, CORNERS):
            code, points = drift_points(spec, corner)
            table = ROOT / "model/tables" / f"{corner}.tbl"
            folder = Path(scratch) / corner
            folder.mkdir()
            for vdd, color in zip(SUPPLIES, ("tab:blue", "tab:green", "tab:red")):
                grid = [(vdd, temp, code) for temp in TEMPERATURES]
                periods = model.model_periods(table, grid, folder)
                axis.plot(list(TEMPERATURES), [1e-6 / period for period in periods], color=color, lw=1,
                          label=f"{vdd:g} V, model")
                measured = [(temp, mhz) for supply, temp, mhz in points if abs(supply - vdd) < 1e-6]
                axis.plot(*zip(*measured), "o", color=color, ms=3, label=f"{vdd:g} V, transistors")
            axis.axhspan(16 * 0.96, 16 * 1.04, color="0.92", zorder=0)
            axis.set_title(f"{corner}, code {code}", fontsize=8)
            axis.set_xlabel("temperature (C)", fontsize=7)
            axis.tick_params(labelsize=7)
    axes[0].set_ylabel("CLK (MHz)", fontsize=7)
    axes[0].legend(fontsize=5, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "freq_temp.png", dpi=DPI)
    plt.close(figure)


# TRIM LAW
def plot_trim(spec, out):
    figure, axis = plt.subplots(figsize=(4.2, 2.8))
    corners = [corner for corner in CORNERS if list((spec / "trim").glob(f"{corner}*/trim.csv"))]
    if not corners:
        raise MeasureError(f"no finished trim sweep under {spec}")
    for corner in corners:
        # CI's trim bench holds the codes of the carry steps and of its search; a sweep holds all 128.
        rows = [row for row in read_csv(bench_folders(spec, "trim", corner)[0] / "trim.csv") if row.get("run", "steps") == "steps"]
        rows.sort(key=lambda row: int(row["code"]))
        axis.plot([int(row["code"]) for row in rows], [float(row["freq_mhz"]) for row in rows], lw=1, marker=".", ms=2,
                  label=corner)
    axis.axhline(16, color="0.5", lw=0.5)
    axis.set_xlabel("TRIM code", fontsize=8)
    axis.set_ylabel("CLK at 1.2 V, 27 C (MHz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "trim_law.png", dpi=DPI)
    plt.close(figure)


# START-UP
def plot_startup(spec, out):
    folder = bench_folders(spec, "powerup", "tt")[0]
    clk_times, clk = read_wrdata(folder / "clk.txt", 6.8e-6)
    ready_times, ready = read_wrdata(folder / "ready.txt", 6.8e-6, "ready")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([time * 1e6 for time in clk_times], clk, lw=0.5, label="CLK")
    axis.plot([time * 1e6 for time in ready_times], [value + 1.4 for value in ready], lw=1, label="READY (offset 1.4 V)")
    axis.axvline(3.0, color="0.5", lw=0.5)
    axis.text(3.05, 2.7, "EN", fontsize=7)
    axis.set_xlabel("time (us); VDD ramps from 0 to 1.2 V in the first 2 us", fontsize=7)
    axis.set_ylabel("V", fontsize=7)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=DPI)
    plt.close(figure)


# RESULTS TABLE
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def limits():
    rows = {}
    for name in ("signoff/quorx.limits.toml", "signoff/quorx.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            bounds = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
            rows[row["name"]] = (" and ".join(bound for bound in bounds if bound), row.get("unit", ""), row.get("stretch", False),
                                 row["figure"], "samples" in row, row.get("corners", list(CORNERS)))
    return rows


def printed_figures(folder):
    """The last value printed under each name in a run folder's logs."""
    figures = {}
    for log in ("run.log", "command.log", "post.log"):
        if (folder / log).is_file():
            for line in (folder / log).read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match[1]] = float(match[2])
    return figures


def figures_from_runs(spec):
    """Figures of the finished runs of each corner, for a run whose values.csv is not written yet."""
    found = {}
    for name, (_, _, _, figure, sampled, corners) in limits().items():
        bench, printed = figure.split(".")
        if sampled:
            continue
        for corner in corners:
            for folder in sorted((spec / bench).glob(f"{corner}*")):
                rest = folder.name[len(corner):]
                if rest and not rest.startswith("_temp_"):
                    continue
                value = printed_figures(folder).get(printed)
                if value is not None:
                    found.setdefault(name, {}).setdefault(corner, []).append(value)
    return found


def results_table(spec, commit):
    found = {}
    if (spec / "values.csv").is_file():
        source = f"the values.csv of the signoff run on commit {commit}"
        for row in read_csv(spec / "values.csv"):
            corner = row["where"].split()[0].split(",")[0].split("_")[0]
            found.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
    else:
        source = (f"the logs of the runs that had finished in the signoff run on commit {commit}, "
                  "before it had written values.csv; an empty cell had not run")
        found = figures_from_runs(spec)
    lines = [f".. Written by doc/plots.py from {source}.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit",
             *[f"     - {corner}" for corner in CORNERS]]
    for name, (bound, unit, stretch, _, _, _) in limits().items():
        if name not in found:
            continue
        cells = []
        for corner in CORNERS:
            numbers = found[name].get(corner)
            if not numbers:
                cells.append("")
                continue
            low, high = min(numbers), max(numbers)
            cells.append(f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}")
        lines += [f"   * - {name}{' (stretch)' if stretch else ''}", f"     - {bound} {unit}".rstrip(),
                  *[f"     - {cell}" for cell in cells]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder of the run")
    parser.add_argument("--commit", required=True, help="commit of the run, for the caption")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    settings = parser.parse_args()
    spec = settings.build / "signoff/quorx/spec"
    settings.out.mkdir(parents=True, exist_ok=True)
    failed = 0
    steps = [
        lambda: (ROOT / "doc/results.rst").write_text(results_table(spec, settings.commit)),
        lambda: plot_trim(spec, settings.out),
        lambda: plot_startup(spec, settings.out),
        lambda: plot_drift(spec, settings.out),
    ]
    for step in steps:
        try:
            step()
        except (MeasureError, KeyError, ValueError, IndexError) as error:
            print(f"plots: {error}", file=sys.stderr)
            failed += 1
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
