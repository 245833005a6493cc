import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/quorx_ready.sv"
BENCH = "quorx_ready_tb"
RESET = "quorx_ready_reset_tb"
READY_EDGE = 34

SUMMARY = {
    BENCH: ("checks", "failures"),
    RESET: ("unknown_outputs", "clock_edges"),
}
FAILURE = re.compile(r"^FAIL at ", re.MULTILINE)
SIMULATOR_ERROR = re.compile(r"\b(error|fatal)\b|I give up", re.IGNORECASE)


class LogicError(Exception):
    pass


def options(arguments=None):
    parser = argparse.ArgumentParser(description="Run the READY bench and the reset test of Quorx in Icarus around the model.")
    parser.add_argument("--model", default="model/quorx.sv")
    parser.add_argument("--table", default="model/tables/tt.tbl")
    return parser.parse_args(arguments)


def tool(name):
    return shlex.split(os.environ.get(f"QUORX_{name.upper()}", name))


# SIMULATOR OUTPUT
def read_summary(text, names):
    """Each named count from its one "name = N" line, after the log has been searched for simulator errors."""
    for line in text.splitlines():
        if not FAILURE.match(line) and SIMULATOR_ERROR.search(line):
            raise LogicError(f"simulator error: {line.strip()}")
    counts = {}
    for name in names:
        values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if not values:
            raise LogicError(f"no '{name} = ' line")
        if len(values) > 1:
            raise LogicError(f"{len(values)} '{name} = ' lines")
        if not re.fullmatch(r"[0-9]+", values[0].strip()):
            raise LogicError(f"'{name} = {values[0]}' is not a count")
        counts[name] = int(values[0])
    return counts


def bench_figures(text):
    counts = read_summary(text, SUMMARY[BENCH])
    listed = len(FAILURE.findall(text))
    if listed != counts["failures"]:
        raise LogicError(f"failures = {counts['failures']} but {listed} failure lines")
    if counts["failures"] > counts["checks"]:
        raise LogicError(f"failures = {counts['failures']} exceeds checks = {counts['checks']}")
    return counts


def reset_figures(text):
    counts = read_summary(text, SUMMARY[RESET])
    if counts["clock_edges"] < READY_EDGE:
        raise LogicError(f"the reset test saw {counts['clock_edges']} rising CLK edges with EN high, "
                         f"fewer than the {READY_EDGE} that READY needs")
    return counts


# COMPILE AND RUN
def simulate(top, sources, table, folder):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compile_command = tool("iverilog") + ["-g2012", "-s", top, "-o", str(image),
                                          f'-DQUORX_TABLE="{table}"'] + [str(source) for source in sources]
    try:
        compiled = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LogicError(f"{compile_command[0]} is not installed") from None
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{top} did not compile (exit {compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")

    run_command = tool("vvp") + ["-n", str(image)]
    try:
        run = subprocess.run(run_command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LogicError(f"{run_command[0]} is not installed") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{top} ended with exit {run.returncode}, see {log}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout + run.stderr


def main(arguments=None):
    settings = options(arguments)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LogicError("SIGNOFF_DIR is not set")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        model, table = ROOT / settings.model, ROOT / settings.table
        for path in (ROOT / RTL, model, table, ROOT / f"benches/{BENCH}.sv", ROOT / f"benches/{RESET}.sv"):
            if not path.is_file():
                raise LogicError(f"{path} is missing")

        bench_log = simulate(BENCH, [ROOT / RTL, model, ROOT / f"benches/{BENCH}.sv"], table, folder)
        bench = bench_figures(bench_log)
        reset_log = simulate(RESET, [ROOT / RTL, model, ROOT / f"benches/{RESET}.sv"], table, folder)
        reset = reset_figures(reset_log)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Failed checks and the reset test's cases go to the log, so the figures stand alone on stdout.
    for line in bench_log.splitlines() + reset_log.splitlines():
        if FAILURE.match(line) or line.startswith("EN "):
            print(line, file=sys.stderr)
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
