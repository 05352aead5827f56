"""Run ngspice decks in batch mode, one run folder per run, and fail closed.

ngspice often exits 0 after an error (a singular matrix, a failed measure, a
vector that does not exist), so a run is judged by what it printed:

* nonzero exit status                                  -> NgspiceError
* any output line matching ERROR_PATTERNS              -> NgspiceError
* an expected measure missing, "failed" or non-numeric -> NgspiceError

Every deck gets ``set num_threads=1`` as the first line of its control block
(a control block is added when the deck has none; ngspice in batch mode still
runs the deck's dot analyses and ``.meas`` lines then).  A deck that asks for
another thread count is refused.

Each run folder also gets a ``.spiceinit`` (ngspice reads the one in its
working directory instead of ``~/.spiceinit``, so runs do not depend on the
user's home).  By default it is the kit's own ``libs.tech/ngspice/spinit``
(``set ngbehavior=hsa``, ``set ng_nomodcheck``), the setting xschem and CACE
simulate sky130 with.  It changes results: measured with ngspice 45, the
model bin picked at a bin edge (e.g. W = 5 um) differs with and without it
(nfet W=5/L=0.15: identical at tt, ~1 % apart at ff), and nf=2 differs by ~4 %.

Numbers come from three places:

* ``name = value`` lines (``.meas``/``meas`` results and ``print`` of scalars)
  -> ``Result.measures`` (last value) and ``Result.series`` (every value, in
  order, for prints inside a control loop);
* ``print`` of vectors (the ``Index  scale  vec ...`` tables) -> ``Result.vectors``;
* ``wrdata`` files (preferred for sweeps) -> ``read_wrdata`` / ``Result.wrdata``.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np

from . import paths

NGSPICE = os.environ.get("NGSPICE", "ngspice")

#: Output lines that make a run fail (case-insensitive).
ERROR_PATTERNS: tuple[str, ...] = (
    r"error",
    r"singular",
    r"\bunknown\b",
    r"could not find",
    r"can't find",
    r"cannot find",
    r"no such",
    r"timestep too small",
    r"doanalyses",
    r"\bfailed\b",
    r"is not available",   # print/wrdata/let of a vector that does not exist
    r"not found",
    r"fatal",
    r"aborted",
)
_ERROR_RE = re.compile("|".join(f"(?:{p})" for p in ERROR_PATTERNS), re.IGNORECASE)

#: Lines never scanned for errors: the echoed deck title.
_NEVER_SCANNED = (re.compile(r"^\s*Circuit:\s"),)

CORNERS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh",
           "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm", "ll_mm", "hh_mm", "hl_mm", "lh_mm", "mc")

MARKER = ".pgflow_ngspice_run"       # marks a folder this module owns (and may wipe)
_NAME_RE = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.\-]*$")
_FLOAT_RE = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
_ASSIGN_RE = re.compile(r"^\s*(\S+?)\s*=\s*(\S+)")
_THREADS_RE = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)\s*$", re.IGNORECASE)
_CONTROL_RE = re.compile(r"^\s*\.control\b", re.IGNORECASE)
_ENDC_RE = re.compile(r"^\s*\.endc\b", re.IGNORECASE)
_END_RE = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


class NgspiceError(RuntimeError):
    """An ngspice run failed; the message names the run folder and the offending lines."""


def _kit_missing_message(what: str) -> str:
    return (f"nokit: {what} not found (PDK_ROOT={paths.PDK_ROOT}, PDK={paths.PDK}); "
            "the sky130A kit must be installed for this run")


# --------------------------------------------------------------------------- deck helpers

def lib_line(corner: str) -> str:
    """``.lib <SPICE_LIB> <corner>`` for the kit's combined model library."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    if not paths.SPICE_LIB.is_file():
        raise NgspiceError(_kit_missing_message(str(paths.SPICE_LIB)))
    return f".lib {paths.SPICE_LIB} {corner}"


def ensure_num_threads(deck: str) -> str:
    """Return the deck with ``set num_threads=1`` as the first line of its first control block.

    Adds a control block before ``.end`` (or at the end) when there is none.
    Raises ValueError if the deck sets another thread count.
    """
    lines = deck.splitlines()
    for ln in lines:
        m = _THREADS_RE.match(ln)
        if m and m.group(1) != "1":
            raise ValueError(f"deck sets num_threads={m.group(1)}; this project runs ngspice on one thread")
    ctrl = next((i for i, ln in enumerate(lines) if _CONTROL_RE.match(ln)), None)
    if ctrl is not None:
        endc = next((i for i in range(ctrl + 1, len(lines)) if _ENDC_RE.match(lines[i])), None)
        if endc is None:
            raise ValueError(".control without .endc")
        body = lines[ctrl + 1:endc]
        body = [ln for ln in body if not _THREADS_RE.match(ln)]
        lines[ctrl + 1:endc] = ["set num_threads=1"] + body
    else:
        block = [".control", "set num_threads=1", ".endc"]
        end = next((i for i in range(len(lines) - 1, -1, -1) if _END_RE.match(lines[i])), None)
        if end is None:
            lines += block + [".end"]
        else:
            lines[end:end] = block
    return "\n".join(lines) + "\n"


def wrdata_lines(filename: str, vectors: Sequence[str], numdgt: int = 7) -> str:
    """Control-block lines that write ``vectors`` to ``filename`` as one table with a header.

    ``wr_singlescale`` gives one scale column; ``wr_vecnames`` gives the header
    that ``read_wrdata`` uses for the column names.
    """
    if not vectors:
        raise ValueError("wrdata needs at least one vector")
    return ("set wr_singlescale\nset wr_vecnames\n"
            f"option numdgt={int(numdgt)}\n"
            f"wrdata {filename} {' '.join(vectors)}\n")


@dataclass
class Table:
    """A wrdata table: ``names`` (header order) and ``data`` (rows x columns).

    With complex vectors ngspice writes two columns (real, imaginary) under
    the same name; ``col(name)`` then returns the complex array.
    """
    names: list[str]
    data: np.ndarray

    def col(self, name: str) -> np.ndarray:
        idx = [i for i, n in enumerate(self.names) if n == name]
        if not idx:
            raise KeyError(f"no column {name!r} in wrdata table (columns: {self.names})")
        if len(idx) == 1:
            return self.data[:, idx[0]]
        if len(idx) == 2 and idx[1] == idx[0] + 1:
            return self.data[:, idx[0]] + 1j * self.data[:, idx[1]]
        raise KeyError(f"column {name!r} appears {len(idx)} times")

    def __getitem__(self, name: str) -> np.ndarray:
        return self.col(name)

    def __len__(self) -> int:
        return self.data.shape[0]


def read_wrdata(path: str | os.PathLike) -> Table:
    """Read an ngspice ``wrdata`` ASCII file into a Table; fails on a missing/empty/ragged file or NaN."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"wrdata file {path} was not written")
    text = path.read_text().splitlines()
    rows, names = [], None
    for ln in text:
        tok = ln.split()
        if not tok:
            continue
        if names is None and not rows and not _FLOAT_RE.match(tok[0]):
            names = tok
            continue
        try:
            rows.append([float(t) for t in tok])
        except ValueError:
            raise NgspiceError(f"{path}: non-numeric row {ln!r}") from None
    if not rows:
        raise NgspiceError(f"wrdata file {path} has no data rows")
    width = {len(r) for r in rows}
    if len(width) != 1:
        raise NgspiceError(f"{path}: ragged rows (widths {sorted(width)})")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise NgspiceError(f"{path}: NaN or inf in data")
    ncol = data.shape[1]
    if names is None:
        names = [f"col{i}" for i in range(ncol)]
    elif len(names) != ncol:
        raise NgspiceError(f"{path}: header has {len(names)} names but rows have {ncol} columns")
    return Table(names=names, data=data)


def write_wrdata(path: str | os.PathLike, columns: dict[str, Iterable[float]]) -> Path:
    """Write columns in the layout ``wrdata`` uses (header + right-aligned %.7e); for fixtures and round trips."""
    path = Path(path)
    names = list(columns)
    arr = np.column_stack([np.asarray(list(columns[n]), dtype=float) for n in names])
    with path.open("w") as f:
        f.write(" " + " ".join(f"{n:<14s}" for n in names) + "\n")
        for row in arr:
            f.write(" " + " ".join(f"{v: .7e}" for v in row) + " \n")
    return path


# --------------------------------------------------------------------------- output parsing

def _to_float(s: str) -> float | None:
    s = s.rstrip(",")
    if _FLOAT_RE.match(s):
        v = float(s)
        return v if math.isfinite(v) else None
    return None


def scan_errors(text: str, allow: Sequence[str] = (), title: str | None = None) -> list[str]:
    """Output lines that match ERROR_PATTERNS, minus the echoed deck title and lines matching ``allow``."""
    allow_re = [re.compile(a) for a in allow]
    title = title.strip() if title else None
    bad = []
    for ln in text.splitlines():
        if any(r.search(ln) for r in _NEVER_SCANNED) or (title and ln.strip() == title):
            continue
        if _ERROR_RE.search(ln) and not any(r.search(ln) for r in allow_re):
            bad.append(ln.rstrip())
    return bad


def parse_assignments(text: str) -> tuple[dict[str, float], dict[str, list[float]], list[str]]:
    """``name = value`` lines -> (last value per name, all values per name, names with a non-numeric value)."""
    last: dict[str, float] = {}
    series: dict[str, list[float]] = {}
    bad: list[str] = []
    for ln in text.splitlines():
        if ln.lstrip().startswith((".", "*")):
            continue
        m = _ASSIGN_RE.match(ln)
        if not m:
            continue
        name, raw = m.group(1), m.group(2)
        v = _to_float(raw)
        if v is None:
            bad.append(name)
            continue
        last[name] = v
        series.setdefault(name, []).append(v)
    return last, series, bad


def parse_print_tables(text: str) -> dict[str, np.ndarray]:
    """Vectors from ``print`` tables (``Index  scale  v1 ...`` + dashed lines); complex as complex."""
    out: dict[str, dict[int, complex | float]] = {}
    lines = text.splitlines()
    cols: list[str] | None = None
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok and tok[0] == "Index" and i + 1 < len(lines) and lines[i + 1].startswith("----"):
            cols = tok[1:]
            continue
        if not tok or ln.startswith("----"):
            continue
        if cols is None or not tok[0].isdigit():
            cols = None   # anything else ends a table; a repeated header starts it again
            continue
        idx = int(tok[0])
        vals: list[complex | float] = []
        j = 1
        ok = True
        while j < len(tok):
            if tok[j].endswith(",") and j + 1 < len(tok):
                re_, im_ = _to_float(tok[j]), _to_float(tok[j + 1])
                if re_ is None or im_ is None:
                    ok = False
                    break
                vals.append(complex(re_, im_))
                j += 2
            else:
                v = _to_float(tok[j])
                if v is None:
                    ok = False
                    break
                vals.append(v)
                j += 1
        if not ok or len(vals) != len(cols):
            raise NgspiceError(f"print table row does not parse against columns {cols}: {ln!r}")
        for c, v in zip(cols, vals):
            out.setdefault(c, {})[idx] = v
    return {c: np.array([d[k] for k in sorted(d)]) for c, d in out.items()}


# --------------------------------------------------------------------------- running

@dataclass
class Result:
    name: str
    run_dir: Path
    deck_path: Path
    returncode: int
    stdout: str
    stderr: str
    elapsed_s: float
    measures: dict[str, float] = field(default_factory=dict)
    series: dict[str, list[float]] = field(default_factory=dict)
    vectors: dict[str, np.ndarray] = field(default_factory=dict)

    def __getitem__(self, name: str) -> float:
        try:
            return self.measures[name] if name in self.measures else self.measures[name.lower()]
        except KeyError:
            raise KeyError(f"{self.name}: no measure {name!r} (have {sorted(self.measures)})") from None

    def wrdata(self, filename: str) -> Table:
        """Read a wrdata file this run wrote (path relative to the run folder)."""
        return read_wrdata(self.run_dir / filename)


def _check_inside_build(run_dir: Path) -> None:
    build = paths.BUILD.resolve()
    rd = run_dir.resolve()
    if rd == build or build not in rd.parents:
        raise ValueError(f"run folder {run_dir} must be a sub-folder of {build} (all run output under build/)")


def _prepare_run_dir(run_dir: Path) -> None:
    _check_inside_build(run_dir)
    if run_dir.exists():
        if any(run_dir.iterdir()):
            if not (run_dir / MARKER).is_file():
                raise NgspiceError(f"run folder {run_dir} holds files this runner did not write; "
                                   "give every run its own folder")
            shutil.rmtree(run_dir)   # a previous run of ours: never read its stale output
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / MARKER).write_text("owned by pgflow.ngspice; wiped before each run\n")


def _spiceinit_text(spiceinit: str | None) -> str:
    if spiceinit == "kit":
        kit = paths.KIT / "libs.tech" / "ngspice" / "spinit"
        if not kit.is_file():
            raise NgspiceError(_kit_missing_message(str(kit)))
        text = kit.read_text()
    else:
        text = spiceinit or ""
    return text.rstrip("\n") + "\nset num_threads=1\n"


def run(deck_text: str, run_dir: str | os.PathLike, name: str, *,
        expect: Sequence[str] = (), expect_files: Sequence[str] = (),
        allow: Sequence[str] = (), spiceinit: str | None = "kit",
        timeout_s: float = 1800.0) -> Result:
    """Run one deck with ``ngspice -b`` in ``run_dir`` (its own folder under build/).

    expect:       measure/print names that must come out numeric.
    expect_files: wrdata files (relative to run_dir) that must be written and parse.
    allow:        regexes of output lines the caller knows are harmless (use sparingly).
    spiceinit:    "kit" (the kit's spinit), None (empty) or the text of a .spiceinit.
    timeout_s:    a guard against a hung process only, not a pass criterion.
    Raises NgspiceError on any failure; the message names the run folder.
    """
    if not _NAME_RE.match(name):
        raise ValueError(f"bad run name {name!r}")
    if shutil.which(NGSPICE) is None:
        raise NgspiceError(f"ngspice executable {NGSPICE!r} not on PATH")
    run_dir = Path(run_dir)
    deck = ensure_num_threads(deck_text)
    _prepare_run_dir(run_dir)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    (run_dir / ".spiceinit").write_text(_spiceinit_text(spiceinit))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    try:
        proc = subprocess.run([NGSPICE, "-b", deck_path.name], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise NgspiceError(f"{name}: ngspice did not finish in {timeout_s} s (run folder {run_dir})") from e
    elapsed = time.monotonic() - t0
    (run_dir / f"{name}.stdout").write_text(proc.stdout)
    (run_dir / f"{name}.stderr").write_text(proc.stderr)

    res = Result(name=name, run_dir=run_dir, deck_path=deck_path, returncode=proc.returncode,
                 stdout=proc.stdout, stderr=proc.stderr, elapsed_s=elapsed)
    problems: list[str] = []
    if proc.returncode != 0:
        problems.append(f"exit status {proc.returncode}")
    both = proc.stdout + "\n" + proc.stderr
    title = deck.splitlines()[0] if deck.strip() else None
    bad_lines = scan_errors(both, allow, title)
    if bad_lines:
        problems.append("error lines:\n    " + "\n    ".join(bad_lines[:30]))
    res.measures, res.series, nonnum = parse_assignments(proc.stdout)
    res.vectors = parse_print_tables(proc.stdout)
    if nonnum:
        problems.append(f"non-numeric results: {sorted(set(nonnum))}")
    missing = [m for m in expect if m not in res.measures and m.lower() not in res.measures]
    if missing:
        problems.append(f"expected measures missing or not numeric: {missing}")
    for f in expect_files:
        try:
            read_wrdata(run_dir / f)
        except NgspiceError as e:
            problems.append(str(e))
    if problems:
        raise NgspiceError(f"ngspice run {name!r} failed (run folder {run_dir}):\n  " + "\n  ".join(problems))
    return res


def _run_job(job: tuple) -> Result:
    deck, run_dir, name, kwargs = job
    return run(deck, run_dir, name, **kwargs)


def run_many(jobs: Sequence[tuple], workers: int | None = None, *, keep_going: bool = False,
             **kwargs) -> list:
    """Run many decks in a process pool; ``jobs`` = [(deck, run_dir, name) or (deck, run_dir, name, kw)].

    Results come back in job order.  Every job needs its own run folder.  If
    any run fails, the others still finish and one NgspiceError lists all failures;
    with ``keep_going=True`` nothing is raised for a failed run: its place in the
    list holds the NgspiceError instead of a Result (the caller must check each one).
    ``kwargs`` are passed to every ``run`` (a job's own dict overrides them).
    Default workers: the CPUs this process may run on (its affinity), at most 4.
    """
    if workers is None:
        workers = min(len(os.sched_getaffinity(0)), 4)
    workers = max(1, int(workers))
    norm = []
    for j in jobs:
        if len(j) == 3:
            deck, rd, name = j
            kw = {}
        elif len(j) == 4:
            deck, rd, name, kw = j
        else:
            raise ValueError("a job is (deck, run_dir, name) or (deck, run_dir, name, kwargs)")
        norm.append((deck, Path(rd), name, {**kwargs, **kw}))
    dirs = [j[1].resolve() for j in norm]
    if len(set(dirs)) != len(dirs):
        raise ValueError("run_many: two jobs share a run folder; one folder per run")
    results: list[Result | NgspiceError | None] = [None] * len(norm)
    errors: list[str] = []
    if workers == 1 or len(norm) <= 1:
        for i, j in enumerate(norm):
            try:
                results[i] = _run_job(j)
            except Exception as e:  # collect, then fail closed below
                errors.append(f"[{j[2]}] {e}")
                results[i] = e if isinstance(e, NgspiceError) else NgspiceError(f"[{j[2]}] {e}")
    else:
        with ProcessPoolExecutor(max_workers=workers) as ex:
            futs = [ex.submit(_run_job, j) for j in norm]
            for i, (f, j) in enumerate(zip(futs, norm)):
                try:
                    results[i] = f.result()
                except Exception as e:
                    errors.append(f"[{j[2]}] {e}")
                    results[i] = e if isinstance(e, NgspiceError) else NgspiceError(f"[{j[2]}] {e}")
    if errors and not keep_going:
        raise NgspiceError(f"{len(errors)} of {len(norm)} ngspice runs failed:\n" + "\n".join(errors))
    return results  # type: ignore[return-value]
