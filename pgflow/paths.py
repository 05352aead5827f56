"""Where things are: the repository, the build tree and the process kit."""
import os
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT = PDK_ROOT / PDK
SPICE_LIB = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
MAGICRC = KIT / "libs.tech" / "magic" / "sky130A.magicrc"
NETGEN_SETUP = KIT / "libs.tech" / "netgen" / "sky130A_setup.tcl"
KLAYOUT_DRC = KIT / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
XSCHEMRC = KIT / "libs.tech" / "xschem" / "xschemrc"


def kit_present() -> bool:
    """True when the sky130A kit this project is signed off against is installed."""
    return SPICE_LIB.is_file() and MAGICRC.is_file() and NETGEN_SETUP.is_file()


def cell_build(cell: str) -> Path:
    """build/<cell>/, created on demand (never committed)."""
    d = BUILD / cell
    d.mkdir(parents=True, exist_ok=True)
    return d
