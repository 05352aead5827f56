"""Netlist an xschem schematic in batch mode, one run folder per run, and fail closed.

    python -m pgflow.xschem xschem/CELL.sch [--sim] [--run-dir DIR]
    python -m pgflow.xschem CELL                         (= xschem/CELL.sch)

Two variants of the same schematic:
  * LVS   (lvs=True):  top_is_subckt 1, lvs_netlist 1 -> the symbols' lvs_format lines
                       (no ad/as/pd/ps/nrd/...; what Netgen compares against Magic);
  * sim   (lvs=False): top_is_subckt 1, lvs_netlist 0 -> the full `format` lines, a .subckt
                       a test bench can instance.

Why the gate looks the way it does (measured, xschem 3.4.7):
  * xschem writes ~/.xschem/ even in batch mode: HOME is pointed at the run folder;
  * without top_is_subckt the top level is written commented out and Netgen cannot find it;
  * with -q a symbol that cannot be found is NOT reported on the console: xschem exits 0
    and writes "*  C1 -  cap_mim_bogus  IS MISSING !!!!" into the netlist -> that text fails;
  * without -q (and without stdin) xschem waits in its Tcl shell: stdin is /dev/null and -q
    is always given;
  * a missing schematic file exits 1 and writes nothing.
Checks: exit 0, netlist written, exactly the `.subckt TOP ports` / `.ends` of the top,
no "IS MISSING", no error line on the console.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from pgflow import netlist
from pgflow.paths import BUILD, REPO, XSCHEMRC

MARKER = ".pgflow_run"
_SAFE = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.\-]*$")
_CONSOLE_BAD = re.compile(r"error|not found|missing|cannot|can't|couldn't|no such", re.IGNORECASE)
#: console lines xschem prints on every run (from the kit's xschemrc)
_CONSOLE_OK = (re.compile(r"^open_pdks installation: using "),
               re.compile(r"^SKYWATER_(MODELS|STDCELLS): "))


@dataclass
class XschemResult:
    sch: Path
    top: str
    lvs: bool
    run_dir: Path
    spice: Path | None = None
    ok: bool = False
    reasons: list[str] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)
    seconds: float = 0.0

    def summary(self) -> str:
        kind = "lvs" if self.lvs else "sim"
        if self.ok:
            return f"xschem {kind} netlist OK: {self.spice} (.subckt {self.top} {' '.join(self.ports)}; {self.seconds:.2f} s)"
        return f"xschem {kind} netlist FAILED: {'; '.join(self.reasons)} (run folder {self.run_dir})"


def fresh_run_dir(run_dir: Path) -> Path:
    """Empty run folder under build/ (a folder we did not make is never wiped)."""
    rd = Path(run_dir).resolve()
    b = BUILD.resolve()
    if rd == b or b not in rd.parents:
        raise ValueError(f"run folder {rd} must be inside {b}")
    if rd.exists():
        if any(rd.iterdir()) and not (rd / MARKER).is_file():
            raise ValueError(f"run folder {rd} holds files no pgflow run wrote; refusing to wipe it")
        shutil.rmtree(rd)
    rd.mkdir(parents=True)
    (rd / MARKER).write_text("owned by pgflow; wiped before each run\n")
    return rd


def netlist_sch(sch, lvs: bool = True, run_dir=None, top: str | None = None) -> XschemResult:
    """Netlist `sch`; the netlist is <run_dir>/<top>.spice (top = schematic stem).

    Default run folder: build/<top>/xschem_lvs or build/<top>/xschem_sim.
    """
    sch = Path(sch).resolve()
    top = top or sch.stem
    kind = "lvs" if lvs else "sim"
    rd = Path(run_dir) if run_dir else BUILD / top / f"xschem_{kind}"
    res = XschemResult(sch, top, lvs, rd)
    try:
        res.run_dir = rd = fresh_run_dir(rd)
    except ValueError as e:
        res.reasons.append(str(e))
        return res
    if not sch.is_file():
        res.reasons.append(f"schematic not found: {sch}")
        return res
    if not XSCHEMRC.is_file():
        res.reasons.append(f"nokit: xschemrc missing: {XSCHEMRC}")
        return res
    if shutil.which("xschem") is None:
        res.reasons.append("nokit: xschem not on PATH")
        return res
    if not _SAFE.match(top) or " " in str(sch) or " " in str(rd):
        res.reasons.append(f"refusing unsafe cell name or path: {top!r} {sch}")
        return res
    out = rd / f"{top}.spice"
    tcl = f"set top_is_subckt 1; set lvs_netlist {1 if lvs else 0}"
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", tcl,
           "-o", str(rd), "-N", out.name, str(sch)]
    (rd / "cmd.txt").write_text(" ".join(f"'{c}'" if " " in c else c for c in cmd) + "\n")
    env = dict(os.environ, HOME=str(rd))
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=rd, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    res.seconds = time.monotonic() - t0
    (rd / "xschem.out").write_text(p.stdout + ("\n--- stderr ---\n" + p.stderr if p.stderr else ""))
    if p.returncode != 0:
        res.reasons.append(f"xschem exit {p.returncode}")
    for ln in (p.stdout + "\n" + p.stderr).splitlines():
        s = ln.strip()
        if s and _CONSOLE_BAD.search(s) and not any(r.search(s) for r in _CONSOLE_OK):
            res.reasons.append(f"xschem printed: {s}")
    if not out.is_file():
        res.reasons.append(f"no netlist written ({out})")
        return res
    res.spice = out
    text = out.read_text(errors="replace")
    for ln in text.splitlines():
        if "IS MISSING" in ln:
            res.reasons.append(f"netlist says: {ln.strip()}")
    try:
        blocks = netlist.subckts(text)
    except ValueError as e:
        res.reasons.append(f"unparsable netlist: {e}")
        return res
    sub = netlist.find(blocks, top)
    if sub is None:
        res.reasons.append(f"no .subckt {top} in {out} (top_is_subckt not honoured?)")
        return res
    res.ports = sub.ports
    if not sub.ports:
        res.reasons.append(f".subckt {top} has no ports (no ipin/opin/iopin in the schematic?)")
    if len(set(p.lower() for p in sub.ports)) != len(sub.ports):
        res.reasons.append(f".subckt {top} repeats a port: {sub.ports}")
    if not sub.lines:
        res.reasons.append(f".subckt {top} holds no element")
    if lvs and re.search(r"\b(ad|as|pd|ps|nrd|nrs)=", text):
        res.reasons.append("LVS netlist carries simulation-only parameters (lvs_netlist not honoured?)")
    res.ok = not res.reasons
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pgflow.xschem", description=__doc__.splitlines()[0])
    ap.add_argument("sch", help="schematic file, or a cell name meaning xschem/CELL.sch")
    ap.add_argument("--sim", action="store_true", help="simulation variant (lvs_netlist 0)")
    ap.add_argument("--run-dir", help="run folder (default build/<cell>/xschem_lvs|xschem_sim)")
    a = ap.parse_args(argv)
    sch = a.sch if a.sch.endswith(".sch") else str(REPO / "xschem" / f"{a.sch}.sch")
    r = netlist_sch(sch, lvs=not a.sim, run_dir=a.run_dir)
    print(r.summary())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
