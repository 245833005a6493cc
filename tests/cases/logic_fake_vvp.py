import os
import signal
import sys
from pathlib import Path

top = Path(sys.argv[-1]).read_text().strip()
print(Path(os.environ[f"FAKE_LOG_{top.upper()}"]).read_text(), end="", flush=True)
status = int(os.environ.get("FAKE_VVP_STATUS", "0"))
if status < 0:
    os.kill(os.getpid(), -status)
sys.exit(status)
