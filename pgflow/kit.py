"""Flow kit check: the process kit in use is the one the spec names, and it is installed.

    python -m pgflow.kit [spec/gyrator_core.yaml]

Run first by every Makefile flow target, before anything is written to build/.  Exit 0 when
$PDK (default sky130A) is the spec's `PDK:` and the kit's files the flow reads are under
$PDK_ROOT/$PDK (default /opt/pdk); otherwise every problem is printed on stderr as one line
starting with "nokit:" (a wrong kit name first: then the files are not looked at) and the
exit code is 2.  Nothing is written in either case.

The file check (`missing_kit_files`) uses the standard library only, so .ci/run can call it
(through pgflow/toolcheck.py) with the system python before the venv exists.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from pgflow import paths

EXIT_NOKIT = 2
SPEC_DEFAULT = paths.REPO / "spec" / "gyrator_core.yaml"

# what the flow reads from the kit, relative to $PDK_ROOT/$PDK (the names pgflow/paths.py uses)
KIT_FILES = {
    "ngspice model library": paths.SPICE_LIB.relative_to(paths.KIT),
    "Magic rc file": paths.MAGICRC.relative_to(paths.KIT),
    "Netgen setup": paths.NETGEN_SETUP.relative_to(paths.KIT),
    "KLayout DRC deck": paths.KLAYOUT_DRC.relative_to(paths.KIT),
    "xschem rc file": paths.XSCHEMRC.relative_to(paths.KIT),
}


def missing_kit_files(pdk_root: Path | str | None = None, pdk: str | None = None) -> list[str]:
    """Kit files the flow needs that are not under pdk_root/pdk ("what (path)" per file)."""
    kit = Path(pdk_root if pdk_root is not None else paths.PDK_ROOT) / (pdk or paths.PDK)
    return [f"{what} ({kit / rel})" for what, rel in KIT_FILES.items() if not (kit / rel).is_file()]


def missing_kit_message(pdk_root: Path | str | None = None, pdk: str | None = None) -> str:
    """'' when the kit is complete, else one line starting with 'nokit:'."""
    root = Path(pdk_root if pdk_root is not None else paths.PDK_ROOT)
    pdk = pdk or paths.PDK
    gone = missing_kit_files(root, pdk)
    if not gone:
        return ""
    if not (root / pdk).is_dir():
        return (f"nokit: kit {pdk} not found: {root / pdk} is not a folder (PDK_ROOT={root}); "
                f"install the {pdk} kit there or point PDK_ROOT at the folder that holds it")
    return (f"nokit: kit {pdk} under PDK_ROOT={root} is incomplete, missing: " + "; ".join(gone))


def spec_pdk(spec_path: Path | str = SPEC_DEFAULT) -> str:
    """The spec's `PDK:` entry, read through the spec checker's own loader."""
    from pgflow.spec import load_spec      # needs PyYAML (the venv); imported only here
    raw = load_spec(spec_path).raw
    if not isinstance(raw.get("PDK"), str) or not raw["PDK"]:
        raise ValueError(f"{spec_path}: no 'PDK:' entry")
    return raw["PDK"]


def kit_problems(spec_path: Path | str = SPEC_DEFAULT, pdk: str | None = None,
                 pdk_root: Path | str | None = None) -> list[str]:
    """Every reason the flow must not run with this kit ([] = go), each starting with 'nokit:'."""
    pdk = pdk or paths.PDK
    try:
        want = spec_pdk(spec_path)
    except Exception as e:     # a spec we cannot read gives no kit to check against: stop
        return [f"nokit: cannot read the kit the spec asks for from {spec_path}: {type(e).__name__}: {e}"]
    if pdk != want:
        return [f"nokit: PDK={pdk}, but {Path(spec_path).name} asks for PDK {want}: the flow "
                f"runs on {want} only (set PDK={want} or leave PDK unset)"]
    msg = missing_kit_message(pdk_root, pdk)
    return [msg] if msg else []


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pgflow.kit", description=__doc__.splitlines()[0])
    ap.add_argument("spec", nargs="?", default=str(SPEC_DEFAULT), help="spec/<cell>.yaml (its PDK: entry)")
    a = ap.parse_args(argv)
    problems = kit_problems(a.spec)
    for p in problems:
        print(p, file=sys.stderr)
    if problems:
        return EXIT_NOKIT
    print(f"kit: {paths.PDK} under PDK_ROOT={paths.PDK_ROOT}, as {Path(a.spec).name} asks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
