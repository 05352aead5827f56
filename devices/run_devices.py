"""`make devices`: regenerate the committed device tables (devices/gmid_*.csv).

Same as `.venv/bin/python -m devices.gmid_sweep`; run output goes to build/devices/.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from devices import gmid_sweep  # noqa: E402

if __name__ == "__main__":
    raise SystemExit(gmid_sweep.main(sys.argv[1:]))
