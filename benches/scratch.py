"""Scratch copies of signoff/quorx.toml with extra corners or benches, for runs outside CI."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/quorx.toml"
CELLS = '["quorx_ota", "quorx_vi", "quorx_mirror", "quorx_tcap", "quorx_trig", "quorx_div"]'


def corner_lines(name, process, temp, vdd, passives=None):
    lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if passives:
        lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
    return lines + ["params = {vref = 0.4}"]


def command_bench_lines(name, arguments="", script=None):
    command = f"python3 benches/{script or name}.py {arguments}".strip()
    return ["", "[[bench]]", f'name = "{name}"', f"command = {json.dumps(command)}", f"cell = {CELLS}", "minutes = 180"]


def write(path, corners=(), benches=(), arguments="", script=None):
    lines = CONFIG.read_text().splitlines()
    for corner in corners:
        lines += corner_lines(*corner)
    for bench in benches:
        lines += command_bench_lines(bench, arguments, script)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", type=Path)
    parser.add_argument("--bench", action="append", default=[], help="a command bench benches/NAME.py")
    parser.add_argument("--arguments", default="", help="added to each command bench's command line")
    parser.add_argument("--script", help="benches/SCRIPT.py runs each command bench, in place of benches/NAME.py")
    settings = parser.parse_args()
    write(settings.path, benches=settings.bench, arguments=settings.arguments, script=settings.script)
    sys.exit(0)
