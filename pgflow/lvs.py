"""LVS: Magic extraction of the GDS + Netgen against the xschem netlist.  Fails closed.

    python -m pgflow.lvs --gds G --top T --sch S.spice [--sch-top T2] [--run-dir DIR]
    python -m pgflow.lvs CELL        (= build/CELL/CELL.gds against xschem/CELL.sch, netlisted here)

exits 0 only when every check below passed; prints one line per reason otherwise.

Run folders (each wiped before its run): <run-dir>/extract (Magic), <run-dir>/netgen,
<run-dir>/xschem (CELL form only); default <run-dir> = build/<top>/lvs.

Magic (exits 0 whatever happens; on a missing GDS or top cell it creates an empty cell):
  the script stops with PG_NOCELL when the top cell is not in the GDS, prints a sentinel at
  its end; the run fails on a missing sentinel, "Cannot open", "couldn't be read",
  "Creating new cell", "nothing here to extract", and on any other line saying error or
  warning that is not in MAGIC_BENIGN.  The extracted netlist must hold `.subckt TOP` (ext2spice
  writes a top cell without ports as a bare list, so a top without pins fails here).

Netgen 1.5.321 wording parsed (measured; comparison log `out.txt` and the console):
  pass        "Final result: Circuits match uniquely."     (the ONLY accepted final result)
  fail        "Final result: Netlists do not match." / "Final result: Top level cell failed
              pin matching." / anything else or no final result at all
  properties  "Property errors were found." (printed AFTER "Circuits match uniquely.") and
              "Netlists match uniquely with property errors." + the delta lines
              " w circuit1: 4.005   circuit2: 4   (delta=0.125%, cutoff=0.0001%)"
  pins        the last "Subcircuit pins:" table must be followed by "Cell pin lists are
              equivalent." (on a mismatch: "Cell pin lists for A and B altered to match.",
              rows with "**Mismatch**" or "(no pin, node is X)")
  counts      last "Subcircuit summary:" table: "Number of devices: a | Number of devices: b"
              and "Number of nets: ..." must be equal; "**Mismatch**" anywhere fails.
Independently of Netgen, the extracted top's port names must equal the schematic's.

Property tolerance: the kit's sky130A_setup.tcl compares MOSFET and MiM W/L with a 1 %
relative tolerance, so a W off by one 5 nm drawing step (0.125 % of 4 um) passes there with
no property error at all.  The run writes a setup file that sources the kit's and then sets
the W/L tolerance of the MOSFET and MiM classes to TIGHT_TOL (relative, 1e-6).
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
from pgflow.magic import LOAD_CELL_TCL
from pgflow.paths import BUILD, MAGICRC, NETGEN_SETUP, REPO
from pgflow.xschem import fresh_run_dir, netlist_sch

SENTINEL = "PG_EXTRACT_END"
TIGHT_TOL = 1e-6
#: device classes whose W/L tolerance the project tightens (relative)
TIGHT_CLASSES = (
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2",
)
#: poly resistors: only L is a property (W is in the model name); tightened the same way
TIGHT_RES_CLASSES = tuple(f"sky130_fd_pr__res_{k}_po_{w}" for k in ("high", "xhigh")
                          for w in ("0p35", "0p69", "1p41", "2p85", "5p73"))

#: Magic console lines that mention warning/error but are expected on every run
MAGIC_BENIGN = (
    re.compile(r"^WARNING: RLIMIT_NOFILE is above"),
    re.compile(r"^Warning: Calma reading is not undoable"),
)
MAGIC_FATAL = ("Cannot open", "couldn't be read", "Creating new cell", "nothing here to extract")
_MAGIC_SUSPECT = re.compile(r"error|warning|fail|not found|unknown|can't|cannot", re.IGNORECASE)
_SAFE_NAME = re.compile(r"^[A-Za-z0-9_$]+$")

FINAL_PASS = "Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."
PINS_EQUIVALENT = "Cell pin lists are equivalent."

MAGIC_EXTRACT_TCL = LOAD_CELL_TCL + r"""extract all
ext2spice lvs
ext2spice -o {%(out)s}
puts "%(sentinel)s"
quit -noprompt
"""

NETGEN_SETUP_TCL = """# written by pgflow.lvs: the kit's setup, then tighter W/L tolerances (see pgflow/lvs.py)
source {%(kit)s}
foreach pg_dev {%(classes)s} {
    foreach pg_c {1 2} {
        if {[lsearch [cells list -all -circuit$pg_c] $pg_dev] >= 0} {
            property "-circuit$pg_c $pg_dev" tolerance {w %(tol)g} {l %(tol)g}
        }
    }
}
foreach pg_dev {%(res_classes)s} {
    foreach pg_c {1 2} {
        if {[lsearch [cells list -all -circuit$pg_c] $pg_dev] >= 0} {
            property "-circuit$pg_c $pg_dev" tolerance {l %(tol)g}
        }
    }
}
puts "PG_SETUP_TIGHTENED %(tol)g"
"""


@dataclass
class StepResult:
    ok: bool = False
    reasons: list[str] = field(default_factory=list)
    seconds: float = 0.0
    run_dir: Path | None = None


@dataclass
class ExtractResult(StepResult):
    spice: Path | None = None
    ports: list[str] = field(default_factory=list)


@dataclass
class LvsResult:
    gds: Path
    top: str
    sch: Path
    sch_top: str
    passed: bool = False
    reasons: list[str] = field(default_factory=list)
    final: str = ""                       # Netgen's final result text
    devices: tuple[int, int] | None = None  # (layout, schematic) after Netgen's merging
    nets: tuple[int, int] | None = None
    classes: dict = field(default_factory=dict)   # class -> (layout text, schematic text)
    raw_devices: dict = field(default_factory=dict)  # circuit 1/2 -> {class: count} before merging (console)
    pins: list[tuple[str, str]] = field(default_factory=list)
    property_errors: list[str] = field(default_factory=list)
    seconds: dict = field(default_factory=dict)   # step -> wall time (reported, never a limit)
    run_dir: Path | None = None
    layout_spice: Path | None = None
    report: Path | None = None

    def summary(self) -> str:
        t = ", ".join(f"{k} {v:.2f} s" for k, v in self.seconds.items())
        head = f"LVS {'PASS' if self.passed else 'FAIL'} {self.top}: final={self.final!r} devices={self.devices} nets={self.nets} ({t})"
        lines = [head] + [f"  reason: {r}" for r in self.reasons]
        lines += [f"  property: {p}" for p in self.property_errors]
        if self.report:
            lines.append(f"  netgen report: {self.report}")
        return "\n".join(lines)


# ----------------------------------------------------------------------------- Magic
def magic_problems(text: str) -> list[str]:
    """Console lines of a Magic run that make it a failure (fatal texts, unknown warnings/errors)."""
    bad = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s:
            continue
        if any(f in s for f in MAGIC_FATAL):
            bad.append(s)
        elif _MAGIC_SUSPECT.search(s) and not any(r.search(s) for r in MAGIC_BENIGN):
            bad.append(s)
    return bad


def run_magic(script_text: str, run_dir: Path, name: str) -> tuple[int, str, float]:
    """Run one Magic script (batch, no graphics) with cwd = HOME = run_dir; (rc, console, s)."""
    script = run_dir / f"{name}.tcl"
    script.write_text(script_text)
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    (run_dir / "cmd.txt").write_text(" ".join(cmd) + "\n")
    env = dict(os.environ, HOME=str(run_dir))
    t0 = time.monotonic()
    with open(run_dir / f"{name}.out", "w") as out:
        p = subprocess.run(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, env=env)
    dt = time.monotonic() - t0
    return p.returncode, (run_dir / f"{name}.out").read_text(errors="replace"), dt


def check_magic_console(rc: int, text: str, top: str, res: StepResult) -> None:
    lines = text.splitlines()
    if rc != 0:
        res.reasons.append(f"magic exit {rc}")
    if "PG_NOCELL" in lines:
        res.reasons.append(f"top cell {top} not in the GDS")
        return
    for s in magic_problems(text):
        res.reasons.append(f"magic printed: {s}")
    if SENTINEL not in lines:
        res.reasons.append("sentinel missing: the Magic script did not run to its end")
    box = [ln for ln in lines if ln.startswith("PG_BOX")]
    try:
        x0, y0, x1, y1 = (int(v) for v in box[0].split()[1:5])
        if x1 - x0 <= 1 or y1 - y0 <= 1:
            res.reasons.append(f"top cell {top} is empty")
    except (IndexError, ValueError):
        res.reasons.append("no bounding box printed for the top cell")


def _safe(top: str, *paths_) -> str | None:
    if not _SAFE_NAME.match(top):
        return f"refusing unsafe cell name for Tcl/Netgen: {top!r}"
    for p in paths_:
        if any(c in str(p) for c in " {}[]$\\\"'"):
            return f"refusing a path with blanks or Tcl characters: {p}"
    return None


def extract(gds, top: str, run_dir) -> ExtractResult:
    """Magic: gds read, load TOP, extract all, ext2spice lvs -> <run_dir>/<top>.spice."""
    gds = Path(gds).resolve()
    res = ExtractResult()
    try:
        res.run_dir = rd = fresh_run_dir(run_dir)
    except ValueError as e:
        res.reasons.append(str(e))
        return res
    if not gds.is_file():
        res.reasons.append(f"GDS not found: {gds}")
        return res
    if not MAGICRC.is_file():
        res.reasons.append(f"nokit: magicrc missing: {MAGICRC}")
        return res
    if shutil.which("magic") is None:
        res.reasons.append("nokit: magic not on PATH")
        return res
    bad = _safe(top, gds, rd)
    if bad:
        res.reasons.append(bad)
        return res
    out = rd / f"{top}.spice"
    rc, text, res.seconds = run_magic(
        MAGIC_EXTRACT_TCL % {"gds": gds, "top": top, "out": out, "sentinel": SENTINEL}, rd, "extract")
    check_magic_console(rc, text, top, res)
    if not out.is_file():
        res.reasons.append(f"no extracted netlist {out}")
        return res
    res.spice = out
    try:
        blocks = netlist.read_subckts(out)
    except ValueError as e:
        res.reasons.append(f"unparsable extracted netlist: {e}")
        return res
    if not blocks or blocks[-1].name.lower() != top.lower():
        res.reasons.append(f"the last .subckt of the extracted netlist is not {top} "
                           f"(a top cell without pins is not written as a .subckt)")
        return res
    res.ports = blocks[-1].ports
    res.ok = not res.reasons
    return res


# ----------------------------------------------------------------------------- Netgen
def write_setup(run_dir: Path, tol: float | None) -> Path:
    """The setup file Netgen reads: the kit's, plus tightened W/L tolerances unless tol is None."""
    if tol is None:
        return NETGEN_SETUP
    p = run_dir / "setup.tcl"
    p.write_text(NETGEN_SETUP_TCL % {"kit": NETGEN_SETUP, "classes": " ".join(TIGHT_CLASSES),
                                    "res_classes": " ".join(TIGHT_RES_CLASSES), "tol": tol})
    return p


_NUM_DEV = re.compile(r"^Number of devices:\s*(\d+)(?:\s*\*\*Mismatch\*\*)?\s*\|\s*Number of devices:\s*(\d+)")
_NUM_NET = re.compile(r"^Number of nets:\s*(\d+)(?:\s*\*\*Mismatch\*\*)?\s*\|\s*Number of nets:\s*(\d+)")
_PROP_DELTA = re.compile(r"^\s*\S+ circuit1: .* circuit2: ")
_CONTENTS = re.compile(r"^Contents of circuit (\d):\s*Circuit: '([^']*)'")
_CLASS_N = re.compile(r"^\s*Class: (\S+) instances:\s*(\d+)")


def _table(lines: list[str], start: int) -> tuple[list[tuple[str, str]], int, bool]:
    """Rows (left, right) of a two-column Netgen table whose title line is lines[start].

    Layout: title, 'Circuit 1: ... |Circuit 2: ...', '----|----', 'left | right' rows, and
    normally a closing dashed rule.  Netgen 1.5 can stop a pin table in the middle (after
    "Netlists do not match." it printed two rows and then "Cell pin lists are equivalent.").
    Returns (rows, index of the first line after the rows, closed by a dashed rule?)."""
    rows = []
    i = start + 1
    if i >= len(lines) or not lines[i].startswith("Circuit 1:"):
        raise ValueError(f"table at line {start + 1} has no 'Circuit 1:' header")
    i += 2
    while i < len(lines) and "|" in lines[i] and not re.match(r"^-{20,}$", lines[i].strip()):
        left, right = lines[i].split("|", 1)
        rows.append((left.strip(), right.strip()))
        i += 1
    closed = i < len(lines) and bool(re.match(r"^-{20,}$", lines[i].strip()))
    return rows, (i + 1 if closed else i), closed


def parse_netgen(report: str, console: str, res: LvsResult) -> None:
    """Fill res.final/devices/nets/pins/property_errors and append failure reasons (fail closed)."""
    lines = report.splitlines()
    # final result (report: one line; console: the text on the next line)
    finals = [ln.split("Final result:", 1)[1].strip() for ln in lines if ln.startswith("Final result:")]
    if not finals:
        res.reasons.append("Netgen report has no 'Final result:' line")
    else:
        res.final = finals[-1]
        if res.final != FINAL_PASS:
            res.reasons.append(f"Netgen final result: {res.final!r}")
    cl = console.splitlines()
    cfin = [cl[i + 1].strip() for i, ln in enumerate(cl[:-1]) if ln.strip() == "Final result:"]
    if not cfin:
        res.reasons.append("Netgen console has no final result")
    elif cfin[-1] != FINAL_PASS:
        res.reasons.append(f"Netgen console final result: {cfin[-1]!r}")
    if "LVS Done." not in console:
        res.reasons.append("Netgen console lacks 'LVS Done.'")
    # property errors
    both = report + "\n" + console
    if PROPERTY_ERRORS in both or "with property errors" in both:
        res.reasons.append(f"Netgen: {PROPERTY_ERRORS}")
        ctx = ""
        for ln in lines:
            if " vs. " in ln and ln.rstrip().endswith(":"):
                ctx = ln.strip()
            elif _PROP_DELTA.match(ln):
                res.property_errors.append(f"{ctx} {ln.strip()}".strip())
    if "Netlists do not match" in both:
        res.reasons.append("Netgen: Netlists do not match.")
    nmis = sum(ln.count("**Mismatch**") for ln in lines)
    if nmis:
        res.reasons.append(f"Netgen report holds {nmis} '**Mismatch**' mark(s)")
    # the compared top cells (console "Contents of circuit N: Circuit: 'X'")
    cur = None
    for ln in cl:
        m = _CONTENTS.match(ln)
        if m:   # first listing = before parallel/series merging; later ones are ignored
            cur = int(m.group(1))
            if cur in res.raw_devices:
                cur = None
            else:
                res.raw_devices[cur] = {}
            continue
        m = _CLASS_N.match(ln)
        if m and cur:
            res.raw_devices[cur][m.group(1)] = int(m.group(2))
    # last subcircuit summary = the top cell
    idx = [i for i, ln in enumerate(lines) if ln.startswith("Subcircuit summary:")]
    if not idx:
        res.reasons.append("Netgen report has no 'Subcircuit summary:' table")
    else:
        try:
            rows, _, closed = _table(lines, idx[-1])
            if not closed:
                res.reasons.append("the summary table is cut short")
        except ValueError as e:
            res.reasons.append(f"unparsable summary table: {e}")
            rows = []
        for left, right in rows:
            joined = f"{left}|{right}"
            m1, m2 = _NUM_DEV.match(joined), _NUM_NET.match(joined)
            if m1:
                res.devices = (int(m1.group(1)), int(m1.group(2)))
            elif m2:
                res.nets = (int(m2.group(1)), int(m2.group(2)))
            elif left or right:
                name = (left or right).split(" (")[0].split()[0] if (left or right).strip() else ""
                res.classes[name] = (left, right)
        if res.devices is None or res.nets is None:
            res.reasons.append("summary table lacks 'Number of devices' / 'Number of nets'")
        else:
            if res.devices[0] != res.devices[1]:
                res.reasons.append(f"device counts differ: layout {res.devices[0]}, schematic {res.devices[1]}")
            if res.nets[0] != res.nets[1]:
                res.reasons.append(f"net counts differ: layout {res.nets[0]}, schematic {res.nets[1]}")
            if res.devices[0] == 0:
                res.reasons.append("the compared top cells hold no device")
    # last pin table = the top cell; the line after its closing rule says whether pins matched
    pidx = [i for i, ln in enumerate(lines) if ln.startswith("Subcircuit pins:")]
    if not pidx:
        res.reasons.append("Netgen report has no 'Subcircuit pins:' table")
        return
    try:
        rows, end, closed = _table(lines, pidx[-1])
    except ValueError as e:
        res.reasons.append(f"unparsable pin table: {e}")
        return
    res.pins = rows
    if not closed:
        res.reasons.append("Netgen's top-level pin table is cut short (its verdict is not trusted)")
    if not rows:
        res.reasons.append("Netgen's top-level pin table is empty")
    verdict = next((ln.strip() for ln in lines[end:] if ln.strip()), "")
    if verdict != PINS_EQUIVALENT:
        res.reasons.append(f"Netgen pin verdict: {verdict!r}")
    for left, right in rows:
        if not left or not right or "(no " in left or "(no " in right or left.lower() != right.lower():
            res.reasons.append(f"pin row does not match: {left!r} | {right!r}")


def netgen_lvs(lay_spice, lay_top: str, sch_spice, sch_top: str, run_dir, res: LvsResult,
               tol: float | None = TIGHT_TOL) -> None:
    step = StepResult()
    try:
        rd = fresh_run_dir(run_dir)
    except ValueError as e:
        res.reasons.append(str(e))
        return
    lay_spice, sch_spice = Path(lay_spice).resolve(), Path(sch_spice).resolve()
    for p in (lay_spice, sch_spice):
        if not p.is_file():
            res.reasons.append(f"netlist not found: {p}")
            return
    if not NETGEN_SETUP.is_file():
        res.reasons.append(f"nokit: netgen setup missing: {NETGEN_SETUP}")
        return
    if shutil.which("netgen") is None:
        res.reasons.append("nokit: netgen not on PATH")
        return
    for t, p in ((lay_top, lay_spice), (sch_top, sch_spice)):
        bad = _safe(t, p, rd)
        if bad:
            res.reasons.append(bad)
            return
    setup = write_setup(rd, tol)
    report = rd / "out.txt"
    cmd = ["netgen", "-batch", "lvs", f"{lay_spice} {lay_top}", f"{sch_spice} {sch_top}",
           str(setup), str(report)]
    (rd / "cmd.txt").write_text(" ".join(f'"{c}"' if " " in c else c for c in cmd) + "\n")
    env = dict(os.environ, HOME=str(rd))
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=rd, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    step.seconds = time.monotonic() - t0
    res.seconds["netgen"] = step.seconds
    console = p.stdout + ("\n" + p.stderr if p.stderr else "")
    (rd / "netgen.out").write_text(console)
    if p.returncode != 0:
        res.reasons.append(f"netgen exit {p.returncode}")
    for ln in console.splitlines():
        s = ln.strip()
        if s.startswith(("Error", "Cannot find", "No file")) or "while executing" in s:
            res.reasons.append(f"netgen printed: {s}")
    if tol is not None and f"PG_SETUP_TIGHTENED {tol:g}" not in console:
        res.reasons.append("the project's Netgen setup did not run to its end")
    if not report.is_file():
        res.reasons.append(f"Netgen wrote no report {report}")
        return
    res.report = report
    parse_netgen(report.read_text(errors="replace"), console, res)


# ----------------------------------------------------------------------------- the whole LVS
def lvs(gds, top: str, sch_spice, sch_top: str | None = None, run_dir=None,
        tol: float | None = TIGHT_TOL) -> LvsResult:
    """Extract `top` from `gds` with Magic and compare with `sch_top` in `sch_spice` (Netgen).

    run_dir: parent of the run folders (default build/<top>/lvs).  tol=None uses the kit's
    setup unchanged (1 % W/L tolerance; for the comparison in the report only)."""
    sch_top = sch_top or top
    base = Path(run_dir) if run_dir else BUILD / top / "lvs"
    res = LvsResult(Path(gds).resolve(), top, Path(sch_spice).resolve(), sch_top, run_dir=base)
    ex = extract(gds, top, base / "extract")
    res.seconds["magic_extract"] = ex.seconds
    res.reasons += ex.reasons
    if ex.spice is None or not ex.ports:
        res.passed = False
        return res
    res.layout_spice = ex.spice
    # schematic side: its top subckt and ports
    try:
        sblocks = netlist.read_subckts(res.sch)
    except (OSError, ValueError) as e:
        res.reasons.append(f"schematic netlist unreadable: {e}")
        return res
    ssub = netlist.find(sblocks, sch_top)
    if ssub is None:
        res.reasons.append(f"no .subckt {sch_top} in {res.sch}")
        return res
    lay_p = sorted(p.lower() for p in ex.ports)
    sch_p = sorted(p.lower() for p in ssub.ports)
    if lay_p != sch_p:
        only_l = sorted(set(lay_p) - set(sch_p))
        only_s = sorted(set(sch_p) - set(lay_p))
        res.reasons.append(f"pin names differ: layout only {only_l}, schematic only {only_s}")
    netgen_lvs(ex.spice, top, res.sch, sch_top, base / "netgen", res, tol=tol)
    res.passed = not res.reasons
    return res


def lvs_cell(cell: str, gds=None, sch=None, run_dir=None, tol: float | None = TIGHT_TOL) -> LvsResult:
    """CELL form: netlist xschem/CELL.sch for LVS, then lvs() on build/CELL/CELL.gds."""
    base = Path(run_dir) if run_dir else BUILD / cell / "lvs"
    gds = Path(gds) if gds else BUILD / cell / f"{cell}.gds"
    sch = Path(sch) if sch else REPO / "xschem" / f"{cell}.sch"
    xs = netlist_sch(sch, lvs=True, run_dir=base / "xschem", top=cell)
    if not xs.ok:
        r = LvsResult(gds.resolve(), cell, sch, cell, run_dir=base)
        r.reasons += [f"xschem: {x}" for x in xs.reasons]
        r.seconds["xschem"] = xs.seconds
        return r
    r = lvs(gds, cell, xs.spice, cell, run_dir=base, tol=tol)
    r.seconds = {"xschem": xs.seconds, **r.seconds}
    return r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pgflow.lvs", description=__doc__.splitlines()[0])
    ap.add_argument("cell", nargs="?", help="cell name: build/CELL/CELL.gds vs xschem/CELL.sch")
    ap.add_argument("--gds")
    ap.add_argument("--top")
    ap.add_argument("--sch", help="schematic SPICE netlist (LVS variant), or an xschem .sch")
    ap.add_argument("--sch-top", help="top subckt in --sch (default: --top)")
    ap.add_argument("--run-dir", help="parent of the run folders (default build/<top>/lvs)")
    ap.add_argument("--kit-tolerance", action="store_true",
                    help="use the kit's 1 %% W/L tolerance (information only, never sign-off)")
    a = ap.parse_args(argv)
    tol = None if a.kit_tolerance else TIGHT_TOL
    if a.cell and not (a.gds or a.sch):
        r = lvs_cell(a.cell, run_dir=a.run_dir, tol=tol)
    elif a.gds and a.sch and (a.top or a.cell):
        top = a.top or a.cell
        if a.sch.endswith(".sch"):
            r = lvs_cell(top, gds=a.gds, sch=a.sch, run_dir=a.run_dir, tol=tol)
        else:
            r = lvs(a.gds, top, a.sch, a.sch_top, run_dir=a.run_dir, tol=tol)
    else:
        ap.error("give CELL, or --gds G --top T --sch S.spice")
        return 2
    print(r.summary())
    return 0 if r.passed else 1


if __name__ == "__main__":
    sys.exit(main())
