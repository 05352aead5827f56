"""DRC runners: the kit's KLayout deck and Magic drc(full).  Both fail closed.

    python -m pgflow.drc GDS TOP [--deck klayout|magic|both] [--run-dir DIR]
    python -m pgflow.drc CELL              (= build/CELL/CELL.gds, top cell CELL)

exits 0 only when every deck asked for ran, its output parsed, and it found no violation.

Why the gates look the way they do (see shared notes sky130-flow-facts.md):
  * the KLayout deck runs no rule group unless told (-rd feol=1 -rd beol=1 ...), and a run
    with one group left out still looks clean: the report's rule categories must be exactly
    the committed full set (pgflow/klayout_drc_categories.json, feol/beol/offgrid/floating_met
    all on); a missing category fails the run, naming the group it belongs to;
  * a relative `report=` path is resolved against the INPUT layout's folder, not the cwd:
    every path handed to KLayout here is absolute;
  * Magic exits 0 whatever happens; on a missing GDS or top cell it silently creates an empty
    cell and reports "No errors found." -> the script checks the cell exists, prints the
    DRC style actually in force and a sentinel; anything missing -> failure;
  * Magic's `drc listall count` repeats child errors in the parent, so the count comes from
    the boxes of `drc listall why` (which, on a hierarchical layout, may list one box twice:
    `unique` gives the de-duplicated count for information).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import json
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from pgflow.magic import LOAD_CELL_TCL
from pgflow.paths import BUILD, KLAYOUT_DRC, MAGICRC

SENTINEL = "PG_DRC_END"
# every rule category sky130A_mr.drc defines with all groups on, listed per group (measured)
CATEGORIES_FILE = Path(__file__).resolve().parent / "klayout_drc_categories.json"


@dataclass
class DrcResult:
    tool: str
    gds: Path
    top: str
    run_dir: Path
    ran: bool = False             # the tool ran and its output parsed (rule set really ran)
    counts: dict = field(default_factory=dict)   # rule -> violation count
    unique: int = 0               # Magic: distinct boxes (information only)
    categories: int = 0           # KLayout: rule categories in the report
    seconds: float = 0.0          # wall time (reported, never used as a limit)
    reason: str = ""              # why the run failed, when it did

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def ok(self) -> bool:
        return self.ran and self.total == 0

    def summary(self) -> str:
        if not self.ran:
            return f"{self.tool}: RUN FAILED: {self.reason} (see {self.run_dir})"
        rules = ", ".join(f"{k}={v}" for k, v in sorted(self.counts.items()))
        extra = f", {self.categories} categories" if self.tool == "klayout" else f", {self.unique} unique boxes"
        state = "clean" if self.ok else f"{self.total} violations: {rules}"
        return f"{self.tool}: {state} ({self.seconds:.1f} s{extra}; {self.run_dir})"


def _fresh(run_dir: Path, names: list[str]) -> Path:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for n in names:
        p = run_dir / n
        if p.is_dir():
            shutil.rmtree(p)
        elif p.exists():
            p.unlink()
    return run_dir


def _check_inputs(res: DrcResult) -> bool:
    if not res.gds.is_file():
        res.reason = f"GDS not found: {res.gds}"
        return False
    return True


# ----------------------------------------------------------------------------- KLayout
def parse_lyrdb(path: Path) -> tuple[set, dict, str]:
    """({category names}, {category: item count}, top cell) of a KLayout report database."""
    root = ET.parse(path).getroot()
    if root.tag != "report-database":
        raise ValueError(f"not a report database: {root.tag}")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise ValueError("report has no <categories> or <items>")
    names = set()
    for c in cats_el.iter("category"):
        n = c.findtext("name")
        if n:
            names.add(n.strip())
    counts: dict[str, int] = {}
    for it in items_el.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'\"")
        if not cat:
            raise ValueError("item without category")
        counts[cat] = counts.get(cat, 0) + 1
    return names, counts, (root.findtext("top-cell") or "").strip()


GROUPS = ("feol", "beol", "offgrid", "floating_met")


def full_rule_set(path: Path = CATEGORIES_FILE) -> dict[str, list[str]]:
    """{group: [category, ...]} of a full run (the committed list; every group of GROUPS)."""
    groups = json.loads(Path(path).read_text())["groups"]
    if set(groups) != set(GROUPS):
        raise ValueError(f"{path}: groups {sorted(groups)} are not {sorted(GROUPS)}")
    return groups


def rule_set_gap(names: set, full: dict[str, list[str]] | None = None) -> str:
    """'' when the report's category names are exactly the full rule set; else why not, naming
    the group of every missing category (and any category the list does not know)."""
    full = full if full is not None else full_rule_set()
    known = {c for cats in full.values() for c in cats}
    parts = []
    for g, cats in full.items():
        gone = [c for c in cats if c not in names]
        if gone:
            shown = ", ".join(gone[:8]) + (", ..." if len(gone) > 8 else "")
            parts.append(f"group {g}: {len(gone)} of {len(cats)} categories missing ({shown})")
    if parts:
        return ("rule set incomplete, " + "; ".join(parts) +
                f" -- the report holds {len(names & known)} of the {len(known)} categories of a full run")
    extra = sorted(names - known)
    if extra:
        return (f"report holds {len(extra)} categories the full-run list ({CATEGORIES_FILE.name}) does not "
                f"know: {', '.join(extra[:8])} -- not the deck the list was measured on")
    return ""


def klayout_drc(gds, top: str, run_dir=None, groups=GROUPS) -> DrcResult:
    """Run the kit's sky130A_mr.drc with every group on; count <item>s per <category>.

    `groups` exists so a test can show the gate fails closed when the deck runs fewer rule
    groups (any one dropped, or none); sign-off always uses the default.
    """
    gds = Path(gds).resolve()
    run_dir = _fresh(Path(run_dir) if run_dir else BUILD / top / "drc_klayout",
                     ["report.lyrdb", "klayout.out", "cmd.txt"])
    res = DrcResult("klayout", gds, top, run_dir)
    if not _check_inputs(res):
        return res
    if not KLAYOUT_DRC.is_file():
        res.reason = f"nokit: KLayout deck missing: {KLAYOUT_DRC}"
        return res
    report = run_dir / "report.lyrdb"
    cmd = ["klayout", "-b", "-r", str(KLAYOUT_DRC), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}"]
    for g in groups:
        cmd += ["-rd", f"{g}=1"]
    cmd += ["-rd", "thr=1"]
    (run_dir / "cmd.txt").write_text(" ".join(cmd) + "\n")
    t0 = time.monotonic()
    with open(run_dir / "klayout.out", "w") as out:
        p = subprocess.run(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    res.seconds = time.monotonic() - t0
    text = (run_dir / "klayout.out").read_text(errors="replace")
    errs = [ln for ln in text.splitlines() if ln.startswith("ERROR")]
    if p.returncode != 0 or errs:
        res.reason = f"klayout exit {p.returncode}: " + (errs[0] if errs else "no ERROR line")
        return res
    if not report.is_file():
        res.reason = "no report written"
        return res
    try:
        names, counts, rtop = parse_lyrdb(report)
    except (ET.ParseError, ValueError) as e:
        res.reason = f"unparsable report: {e}"
        return res
    res.categories = len(names)
    try:
        gap = rule_set_gap(names)
    except (OSError, ValueError, KeyError) as e:
        gap = f"cannot read the full-run category list: {e}"
    if gap:
        res.reason = gap
        return res
    if rtop != top:
        res.reason = f"report is for top cell {rtop!r}, not {top!r}"
        return res
    res.counts = counts
    res.ran = True
    return res


# ----------------------------------------------------------------------------- Magic
MAGIC_TCL = LOAD_CELL_TCL + r"""drc style drc(full)
puts "PG_STYLE [drc list style]"
drc check
drc catchup
set pg_why [drc listall why]
puts "PG_NWHY [expr {[llength $pg_why] / 2}]"
set pg_all {}
foreach {pg_rule pg_boxes} $pg_why {
    puts "PG_RULE [llength $pg_boxes]\t$pg_rule"
    foreach b $pg_boxes { lappend pg_all $b }
}
puts "PG_UNIQUE [llength [lsort -unique $pg_all]]"
puts "%(sentinel)s"
quit -noprompt
"""

_RULE_ID = re.compile(r"\(([A-Za-z0-9_.\- +*]+)\)\s*$")


def magic_rule_id(why: str) -> str:
    """'Diffusion contact to gate < 0.055um (licon.11)' -> 'licon.11' (else the text)."""
    m = _RULE_ID.search(why)
    return m.group(1).strip() if m else why.strip()


def magic_drc(gds, top: str, run_dir=None) -> DrcResult:
    """Magic drc(full) on the top cell; violations = boxes of `drc listall why`, per rule."""
    gds = Path(gds).resolve()
    run_dir = _fresh(Path(run_dir) if run_dir else BUILD / top / "drc_magic",
                     ["drc.tcl", "magic.out"])
    res = DrcResult("magic", gds, top, run_dir)
    if not _check_inputs(res):
        return res
    if not MAGICRC.is_file():
        res.reason = f"nokit: magicrc missing: {MAGICRC}"
        return res
    if not re.fullmatch(r"[A-Za-z0-9_$]+", top) or any(c in str(gds) for c in "{}[]$\\\""):
        res.reason = f"refusing unsafe cell name or path for Tcl: {top!r} {gds}"
        return res
    script = run_dir / "drc.tcl"
    script.write_text(MAGIC_TCL % {"gds": gds, "top": top, "sentinel": SENTINEL})
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    env = dict(os.environ, HOME=str(run_dir))
    t0 = time.monotonic()
    with open(run_dir / "magic.out", "w") as out:
        p = subprocess.run(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, env=env)
    res.seconds = time.monotonic() - t0
    lines = (run_dir / "magic.out").read_text(errors="replace").splitlines()
    text = "\n".join(lines)
    if p.returncode != 0:
        res.reason = f"magic exit {p.returncode}"
        return res
    if "PG_NOCELL" in lines:
        res.reason = f"top cell {top} not in {gds}"
        return res
    for bad in ("Cannot open", "couldn't be read", "Creating new cell"):
        if bad in text:
            res.reason = f"magic printed {bad!r}"
            return res
    if SENTINEL not in lines:
        res.reason = "sentinel missing: the script did not run to its end"
        return res
    style = [ln.split(None, 1)[1] if len(ln.split()) > 1 else "" for ln in lines if ln.startswith("PG_STYLE")]
    if style != ["drc(full)"]:
        res.reason = f"DRC style was {style!r}, not drc(full)"
        return res
    box = [ln for ln in lines if ln.startswith("PG_BOX")]
    try:
        x0, y0, x1, y1 = (int(v) for v in box[0].split()[1:5])
    except (IndexError, ValueError):
        res.reason = f"no bounding box printed: {box!r}"
        return res
    if x1 - x0 <= 1 or y1 - y0 <= 1:
        res.reason = f"top cell is empty (box {x0} {y0} {x1} {y1})"
        return res
    nwhy = [ln for ln in lines if ln.startswith("PG_NWHY ")]
    rules = [ln for ln in lines if ln.startswith("PG_RULE ")]
    uniq = [ln for ln in lines if ln.startswith("PG_UNIQUE ")]
    try:
        n_expected = int(nwhy[0].split()[1])
        counts: dict[str, int] = {}
        for ln in rules:
            head, why = ln.split("\t", 1)
            rid = magic_rule_id(why)
            counts[rid] = counts.get(rid, 0) + int(head.split()[1])
        res.unique = int(uniq[0].split()[1])
    except (IndexError, ValueError) as e:
        res.reason = f"unparsable listall why output: {e}"
        return res
    if len(rules) != n_expected:
        res.reason = f"printed {len(rules)} rules of {n_expected}"
        return res
    res.counts = counts
    res.ran = True
    return res


# ----------------------------------------------------------------------------- CLI
def run_both(gds, top: str, base: Path | None = None) -> list[DrcResult]:
    base = Path(base) if base else BUILD / top
    return [klayout_drc(gds, top, base / "drc_klayout"), magic_drc(gds, top, base / "drc_magic")]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pgflow.drc", description=__doc__.splitlines()[0])
    ap.add_argument("gds", help="GDS file, or a cell name meaning build/CELL/CELL.gds")
    ap.add_argument("top", nargs="?", help="top cell (default: the cell name / GDS stem)")
    ap.add_argument("--deck", choices=["klayout", "magic", "both"], default="both")
    ap.add_argument("--run-dir", help="parent of the run folders (default build/<top>/)")
    a = ap.parse_args(argv)
    if a.top is None:
        if a.gds.lower().endswith((".gds", ".gds2", ".gdsii")):
            a.top = Path(a.gds).stem
        else:
            a.top, a.gds = a.gds, str(BUILD / a.gds / f"{a.gds}.gds")
    base = Path(a.run_dir) if a.run_dir else BUILD / a.top
    results = []
    if a.deck in ("klayout", "both"):
        results.append(klayout_drc(a.gds, a.top, base / "drc_klayout"))
    if a.deck in ("magic", "both"):
        results.append(magic_drc(a.gds, a.top, base / "drc_magic"))
    for r in results:
        print(r.summary())
    bad = [r for r in results if not r.ok]
    print("DRC " + ("PASS" if not bad else "FAIL"))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
