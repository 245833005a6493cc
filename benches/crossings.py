"""Block benches and the whole oscillator at the crossings of the specification's ranges, outside CI."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import scratch

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("trig", "rs", "div", "loop", "osc")

# ss with bcs passives when cold at high supply, ff with wcs passives when hot at low supply,
# and the skewed processes at both temperature ends and both supply ends.
CROSSINGS = [("ss_cold_high", "ss", -40, 1.32, "bcs"), ("ff_hot_low", "ff", 125, 1.08, "wcs")]
CROSSINGS += [(f"{process}_{'cold' if temp < 0 else 'hot'}_{'low' if vdd < 1.2 else 'high'}", process, temp, vdd, None)
              for process in ("sf", "fs") for temp in (-40, 125) for vdd in (1.08, 1.32)]


def write_config(folder):
    return scratch.write(folder / "quorx_crossings.toml", corners=CROSSINGS)


def run(config, folder, bench, corner):
    out = folder / f"{bench}_{corner}"
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [line for line in done.stdout.splitlines() if line.startswith((f"{bench} ", "row "))]
    if done.returncode or not lines:
        lines.append(f"{bench} {corner}: signoff sim exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return bench, corner, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once, one ngspice thread each")
    parser.add_argument("--out", type=Path, default=ROOT / "build/crossings")
    settings = parser.parse_args()
    settings.out.mkdir(parents=True, exist_ok=True)
    config = write_config(settings.out)

    runs = [(bench, crossing[0]) for crossing in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(settings.jobs) as pool:
        results = list(pool.map(lambda job: run(config, settings.out, *job), runs))

    failed = 0
    for bench, corner, lines in results:
        print("\n".join(lines))
        failed += any("exited with" in line or ", missed" in line or "not measured" in line for line in lines)
    print(f"crossings: {len(results)} runs, {failed} with a failure or a missed row")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
