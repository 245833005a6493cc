import os
import sys
from pathlib import Path

arguments = sys.argv[1:]
if "FAKE_IVERILOG_ERROR" in os.environ:
    print(os.environ["FAKE_IVERILOG_ERROR"], file=sys.stderr)
    sys.exit(2)
top = arguments[arguments.index("-s") + 1]
Path(arguments[arguments.index("-o") + 1]).write_text(top + "\n")
