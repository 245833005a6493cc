"""Stand-in for ngspice on the READY current deck: checks the deck and prints set figures."""

import os
import re
import sys
from pathlib import Path

MODE = os.environ.get("FAKE_READY_MODE", "ok")
CURRENTS = {"counting": os.environ.get("FAKE_COUNTING_UA", "4.25"), "ready": os.environ.get("FAKE_READY_UA", "0.25"),
            "stopped": os.environ.get("FAKE_STOPPED_UA", "0.03")}
LEVELS = {"counting": "0", "ready": os.environ.get("FAKE_READY_LEVEL", "100")}
deck = Path(sys.argv[-1]).read_text()
for needed in (r"^xready vdd 0 en clk ready quorx_ready_gates$", r"^vclk clk 0 pwl\(", r"^tran "):
    if not re.search(needed, deck, re.MULTILINE):
        print(f"Error: the deck lacks {needed}")
        sys.exit(1)
if MODE == "error":
    print("Error: timestep too small")
    sys.exit(1)
for name in re.findall(r"^meas tran (\w+)_idd avg i\(vdd\)", deck, re.MULTILINE):
    current = CURRENTS.get(name, "1.0")
    if MODE == "garbled":
        current = "3.2.1"
    if MODE != "silent":
        print(f"{name}_idd_ua = {current}")
        print(f"{name}_ready_pct = {LEVELS.get(name, '0')}")
    if MODE == "twice":
        print(f"{name}_idd_ua = {current}")
