"""`make devices`: regenerate the committed device tables (devices/gmid_*.csv).

The |VDS| = 0.9 V tables (`.venv/bin/python -m devices.gmid_sweep`), then the VDS-axis and MOS-capacitor tables
(`... --vds`); extra arguments (--workers N, --out DIR) go to both.  Run output goes to build/devices/.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from devices import gmid_sweep  # noqa: E402

if __name__ == "__main__":
    raise SystemExit(gmid_sweep.main(sys.argv[1:]) or gmid_sweep.main(sys.argv[1:] + ["--vds"]))
