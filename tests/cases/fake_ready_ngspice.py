"""Stand-in for ngspice on the READY current deck: checks the deck and prints a set current."""

import os
import re
import sys
from pathlib import Path

MODE = os.environ.get("FAKE_READY_MODE", "ok")
deck = Path(sys.argv[-1]).read_text()
for needed in (r"^xready vdd 0 en clk ready quorx_ready_gates$", r"^vclk clk 0 pwl\(", r"^tran ", r"^meas tran ready_idd avg i\(vdd\)"):
    if not re.search(needed, deck, re.MULTILINE):
        print(f"Error: the deck lacks {needed}")
        sys.exit(1)
if MODE == "error":
    print("Error: timestep too small")
    sys.exit(1)
if MODE == "garbled":
    print("ready_idd_ua = 3.2.1")
elif MODE == "twice":
    print("ready_idd_ua = 3.25\nready_idd_ua = 3.25")
elif MODE != "silent":
    print(f"ready_idd_ua = {os.environ.get('FAKE_READY_UA', '3.25')}")
