"""The `figures` step of gyrator_core: every bench x view x corner x supply -> figures.json.

    python sim/gyrator_core/run_benches.py                       (make figures)
    python sim/gyrator_core/run_benches.py --require-views schematic,pex_c,pex_rc --workers 2
    python sim/gyrator_core/run_benches.py --views schematic --corners tt --supplies 1.8 \\
        --figures build/x/figures.json                            (a partial run: own figures file)
    python sim/gyrator_core/run_benches.py --netlist schematic=build/.../other.spice --figures ...

Views (spec conditions.views binding + reported; benches.NETLISTS) and their netlists:
    schematic  build/gyrator_core/gyrator_core.sch.spice     (python xschem/gen_gyrator_core.py --netlist)
    pex_c      build/gyrator_core/gyrator_core.pex.spice     (make pex: Magic C-only extraction)
    pex_rc     build/gyrator_core/gyrator_core.pex_rc.spice  (make pex: Magic R+C extraction, the
               binding view)
A view whose netlist does not exist is skipped with a printed line (the spec checker then
lists its figures as missing); with --require-views a missing netlist of a listed view is an
error (exit 2).

Corners: conditions.corners binding + reported (the lib section from conditions.model_lib);
supplies: conditions.supplies; temperature: conditions.temperature_C.  Benches: tests/cases/
(zin_ac, zin_vdrive, zin_tran, idd_op; the bias pins driven by bias_emulation.spice; see
benches.py), one run folder each under build/gyrator_core/benches/<view>/<corner>/<supply>/<bench>,
run with pgflow.ngspice.run_many on at most min(CPUs in this process's affinity, 6) workers.

The printed table shows every figure beside its independent method (benches.CHECKS) and the
worst deviation per condition as a share of its limit; below it, the worst deviation of each
method over the conditions, every condition where a method disagrees and every check that could
not be made because a figure is missing (tests/test_flow_gyrator_core.py fails on both; this
step's exit status is 1 for a missing figure, not for a disagreement).

figures.json: {view: {corner: {supply: {figure: value}}}} as pgflow/spec.py reads it.  Only
this step's figure names (benches.MY_FIGURES) are touched: on a full run they are first removed
from every view / corner / supply (a skipped view or a failed bench leaves its figures MISSING,
never stale; a partial run clears only the conditions it runs), then written; every other key
(signoff, area_mm2, other steps' figures, other meta entries) is kept.  meta.benches records the netlists, settings and the wall time.
A partial run (--views/--corners/--supplies subsets or --netlist) must name its own
--figures file: the flow's figures.json only ever holds one complete, consistent run.

Exit: 0 every figure produced; 1 a run or an evaluation failed (its figures are missing,
the rest are written); 2 input error (spec/design, a required netlist missing, bad arguments).
"""
from __future__ import annotations

import argparse
import datetime as _dt
import json
import math
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import benches as B  # noqa: E402

from pgflow import ngspice  # noqa: E402
from pgflow import spec as pgspec  # noqa: E402

DEFAULT_FIGURES = B.BUILD / B.CELL / "figures.json"
DEFAULT_RUN_ROOT = B.BUILD / B.CELL / "benches"
MAX_WORKERS = 6
EXIT_OK, EXIT_FAIL, EXIT_INPUT = 0, 1, 2


def _csv(s: str | None) -> list[str] | None:
    return None if s is None else [x.strip() for x in s.split(",") if x.strip()]


def _round(v: float) -> float:
    return float(f"{v:.6g}")


def conditions(spec: dict) -> tuple[list[str], list[str], list[str]]:
    c = spec["conditions"]
    views = list(c["views"]["binding"]) + list(c["views"].get("reported") or [])
    corners = list(c["corners"]["binding"]) + list(c["corners"].get("reported") or [])
    supplies = [str(s) for s in c["supplies"]]
    return views, corners, supplies


def read_figures(path: Path) -> dict:
    """The existing figures file (or {}); a file that exists but does not parse is an error
    (it is never overwritten blindly)."""
    if not path.exists():
        return {}
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise B.BenchError(f"{path} exists but does not parse ({e}); not overwriting it") from e
    if not isinstance(data, dict):
        raise B.BenchError(f"{path}: top level is not an object; not overwriting it")
    return data


def merge(old: dict, new: dict[tuple[str, str, str], dict], clear_views: list[str], meta: dict,
          only: set[tuple[str, str, str]] | None = None) -> dict:
    """old + new: this step's figure names are removed from clear_views first (on a partial run
    only from the conditions it ran, `only`), then `new` is set; every other key is kept."""
    out = json.loads(json.dumps(old))   # deep copy
    for view in clear_views:
        for corner, by_s in list((out.get(view) or {}).items()):
            for supply, figs in list(by_s.items()):
                if only is not None and (view, corner, supply) not in only:
                    continue
                for k in B.MY_FIGURES:
                    figs.pop(k, None)
                if not figs:
                    del by_s[supply]
            if not by_s:
                del out[view][corner]
        if view in out and not out[view]:
            del out[view]
    for (view, corner, supply), figs in new.items():
        out.setdefault(view, {}).setdefault(corner, {}).setdefault(supply, {}).update(figs)
    m = out.setdefault("meta", {})
    if not isinstance(m, dict):
        raise B.BenchError("figures.json: meta is not an object")
    m["benches"] = meta
    return out


def write_figures(path: Path, data: dict) -> None:
    pgspec.validate_figures(data, str(path))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=False) + "\n")
    os.replace(tmp, path)


def _cell(v, fmt: str, planned: bool = True) -> str:
    """A figure, "n/r" for a bench not run at this condition (benches_for), FAILED when missing."""
    if v is None:
        return "FAILED" if planned else "n/r"
    return format(v, fmt)


def _worst(devs: dict[str, tuple[float, float]]) -> tuple[str, float, float]:
    """(check, deviation, limit) of the check closest to (or furthest past) its limit."""
    name = max(devs, key=lambda k: devs[k][0] / devs[k][1])
    return (name, *devs[name])


def _dev_text(name: str, dev: float, lim: float) -> str:
    rule = next(c.rule for c in B.CHECKS if c.name == name)
    if rule == "rloss":
        return f"{dev:.3g} ohm (limit {lim:.3g} ohm)"
    return f"{dev * 100:.3g} % (limit {lim * 100:.3g} %)"


def table(figs: dict[tuple[str, str, str], dict], conds: list[tuple[str, str, str]],
          failed: dict[tuple[str, str, str], list[str]]) -> str:
    hdr = (f"{'view':9s} {'corner':6s} {'VDD':4s} | {'Leq nH ac/vdrive/tran':>24s} | "
           f"{'Rloss ohm ac/vdrive/tran':>26s} | {'SRF GHz ac/vdrive':>17s} | "
           f"{'Idd mA op/tran (core)':>23s} | {'ReZ@SRF':>8s} | worst deviation, share of its limit")
    lines = [hdr, "-" * len(hdr)]
    for c in conds:
        f = figs.get(c, {})
        g = f.get
        try:
            name, d, lim = _worst(B.deviations(f, B.benches_for(*c)))
            dev = f"{100 * d / lim:.3g} % ({name})"
        except (KeyError, ZeroDivisionError):
            dev = "n/a"
        tran = "zin_tran" in B.benches_for(*c)
        note = "" if not failed.get(c) else "  FAILED: " + ", ".join(failed[c])
        rz = g("rez_srf_ohm")
        if rz is not None and rz < 0:
            note += "  (Re Z < 0 at the SRF: open port likely unstable)"
        lines.append(
            f"{c[0]:9s} {c[1]:6s} {c[2]:4s} | "
            f"{_cell(g('leq_100M_nH'), '7.3f')} {_cell(g('leq_100M_nH_vdrive'), '7.3f')} "
            f"{_cell(g('leq_100M_nH_tran'), '8.3f', tran)} | "
            f"{_cell(g('rloss_100M_ohm'), '8.2f')} {_cell(g('rloss_100M_ohm_vdrive'), '8.2f')} "
            f"{_cell(g('rloss_100M_ohm_tran'), '8.2f', tran)} | "
            f"{_cell(g('srf_GHz'), '8.4f')} {_cell(g('srf_GHz_vdrive'), '8.4f')} | "
            f"{_cell(g('idd_mA'), '7.4f')} {_cell(g('idd_mA_tran'), '7.4f', tran)} "
            f"({_cell(g('idd_core_mA'), '6.3f')}) | "
            f"{_cell(rz, '8.1f')} | {dev}{note}")
    return "\n".join(lines)


def crosscheck_summary(figs: dict[tuple[str, str, str], dict], conds: list[tuple[str, str, str]]) -> str:
    """The worst deviation of each method over every condition that has both of its figures,
    every cross-check failure, and the checks that could not be made (a figure missing)."""
    worst: dict[str, tuple[float, float, tuple]] = {}
    count = {ch.name: 0 for ch in B.CHECKS}
    fails, unchecked = [], []
    for c in conds:
        f = figs.get(c, {})
        for ch in B.checks_for(B.benches_for(*c)):
            if ch.main not in f or ch.method not in f:
                unchecked.append(f"{'/'.join(c)} {ch.name}")
                continue
            d, lim = B.deviation(ch, f)
            count[ch.name] += 1
            if ch.name not in worst or d / lim > worst[ch.name][0] / worst[ch.name][1]:
                worst[ch.name] = (d, lim, c)
            if not d <= lim:
                fails.append(f"{'/'.join(c)}: {ch.name}: {ch.method} = {f[ch.method]:.6g} vs {ch.main} = "
                             f"{f[ch.main]:.6g}: {_dev_text(ch.name, d, lim)}")
    lines = ["cross-check: worst deviation of each method over the conditions that have its figures "
             "(largest share of its limit)"]
    for ch in B.CHECKS:
        if ch.name in worst:
            d, lim, c = worst[ch.name]
            lines.append(f"  {ch.name:13s} {_dev_text(ch.name, d, lim):34s} {100 * d / lim:6.3g} % of the "
                         f"limit  at {'/'.join(c)}  ({count[ch.name]} conditions)")
    lines += [f"  CROSS-CHECK FAILED {x}" for x in fails]
    lines += [f"  NOT CHECKED (figure missing) {x}" for x in unchecked]
    if not fails and not unchecked:
        lines.append("  every method agrees within its limit at every condition")
    return "\n".join(lines)


def main(argv=None) -> int:
    t_wall = time.monotonic()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--require-views", help="comma list: a missing netlist of these views is an error")
    ap.add_argument("--views", help="comma list (default: the spec's views)")
    ap.add_argument("--corners", help="comma list (default: the spec's binding + reported corners)")
    ap.add_argument("--supplies", help="comma list (default: the spec's supplies)")
    ap.add_argument("--netlist", action="append", default=[], metavar="VIEW=PATH",
                    help="use PATH as the netlist of VIEW (needs --figures)")
    ap.add_argument("--figures", help=f"figures file (default {DEFAULT_FIGURES})")
    ap.add_argument("--run-root", help=f"parent of the run folders (default {DEFAULT_RUN_ROOT})")
    ap.add_argument("--workers", type=int, help=f"ngspice processes (at most min(CPUs in the affinity, {MAX_WORKERS}))")
    a = ap.parse_args(argv)

    try:
        spec, design = B.load_inputs()
        all_views, all_corners, all_supplies = conditions(spec)
    except (B.BenchError, KeyError, TypeError) as e:
        print(f"run_benches: input error: {e}", file=sys.stderr)
        return EXIT_INPUT
    views = _csv(a.views) or all_views
    corners = _csv(a.corners) or all_corners
    supplies = _csv(a.supplies) or all_supplies
    require = _csv(a.require_views) or []
    netlists = dict(B.NETLISTS)
    for item in a.netlist:
        if "=" not in item:
            print(f"run_benches: --netlist wants VIEW=PATH, got {item!r}", file=sys.stderr)
            return EXIT_INPUT
        v, p = item.split("=", 1)
        netlists[v] = Path(p).resolve()
    bad = ([v for v in views + require if v not in B.NETLISTS] + [c for c in corners if c not in all_corners]
           + [s for s in supplies if s not in all_supplies])
    if bad:
        print(f"run_benches: not in the spec's conditions: {bad}", file=sys.stderr)
        return EXIT_INPUT
    partial = (set(views) != set(all_views) or set(corners) != set(all_corners)
               or set(supplies) != set(all_supplies) or bool(a.netlist))
    figures_path = Path(a.figures).resolve() if a.figures else DEFAULT_FIGURES
    if partial and figures_path == DEFAULT_FIGURES.resolve():
        print(f"run_benches: a partial run (view/corner/supply subset or --netlist) needs its own "
              f"--figures file, not {DEFAULT_FIGURES}", file=sys.stderr)
        return EXIT_INPUT
    run_root = Path(a.run_root).resolve() if a.run_root else DEFAULT_RUN_ROOT
    cpu = len(os.sched_getaffinity(0))
    workers = min(cpu, MAX_WORKERS, a.workers or MAX_WORKERS)
    if workers < 1:
        print("run_benches: --workers must be >= 1", file=sys.stderr)
        return EXIT_INPUT

    # ---- which views can run
    run_views, skipped = [], []
    for v in views:
        nl = Path(netlists[v])
        if nl.is_file():
            run_views.append(v)
            continue
        if v in require:
            print(f"run_benches: ERROR view {v}: netlist {nl} does not exist (required by --require-views)",
                  file=sys.stderr)
            return EXIT_INPUT
        skipped.append(v)
        print(f"run_benches: skip view {v}: netlist {nl} does not exist yet "
              f"(the spec checker lists its figures as missing)")

    # ---- decks
    jobs, keys = [], []
    conds = [(v, c, s) for v in run_views for c in corners for s in supplies]
    try:
        for v, c, s in conds:
            for b in B.benches_for(v, c, s):
                deck = B.render_bench(b, spec=spec, design=design, corner=c, supply=s, netlist_path=netlists[v])
                jobs.append((deck, run_root / v / c / s / b, b, B.run_kwargs(b)))
                keys.append((v, c, s, b))
    except (B.BenchError, ngspice.NgspiceError, ValueError) as e:
        print(f"run_benches: cannot render the benches: {e}", file=sys.stderr)
        return EXIT_INPUT
    print(f"run_benches: {len(jobs)} ngspice runs ({len(run_views)} view(s) x {len(corners)} corner(s) x "
          f"{len(supplies)} supply(ies) x up to {len(B.BENCHES)} benches; zin_tran only at "
          f"{B.TRAN_ONLY_AT} in those views) on {workers} workers")

    # ---- run
    figs: dict[tuple[str, str, str], dict] = {c: {} for c in conds}
    failed: dict[tuple[str, str, str], list[str]] = {}
    errors: list[str] = []
    t_sim = time.monotonic()
    # keep_going: a failed run leaves only its own figures missing
    results = ngspice.run_many(jobs, workers=workers, keep_going=True) if jobs else []
    sim_s = time.monotonic() - t_sim
    # the longest ngspice run of each view and bench (s), for the record
    run_s: dict[str, dict[str, float]] = {}
    for (v, c, s, b), r in zip(keys, results):
        if isinstance(r, ngspice.Result):
            run_s.setdefault(v, {})[b] = round(max(run_s.get(v, {}).get(b, 0.0), r.elapsed_s), 1)
    for (v, c, s, b), r in zip(keys, results):
        try:
            if not isinstance(r, ngspice.Result):
                raise r
            vals = B.evaluate(b, r, spec)
            for k, x in vals.items():
                if not math.isfinite(x):
                    raise B.BenchError(f"{k} is not finite ({x})")
            figs[(v, c, s)].update({k: _round(x) for k, x in vals.items()})
        except (B.BenchError, ngspice.NgspiceError, KeyError) as e:
            failed.setdefault((v, c, s), []).append(b)
            where = f"run folder {r.run_dir}" if isinstance(r, ngspice.Result) else "ngspice"
            errors.append(f"{v}/{c}/{s}/{b} ({where}): {e}")

    # ---- figures.json
    wall = time.monotonic() - t_wall
    meta = {
        "netlists": {v: {"path": str(netlists[v]), "mtime": Path(netlists[v]).stat().st_mtime} for v in run_views},
        "skipped_views": skipped,
        "corners": corners, "supplies": supplies,
        "runs": len(jobs), "workers": workers,
        "failed": sorted(f"{v}/{c}/{s}/{b}" for (v, c, s), bs in failed.items() for b in bs),
        "settings": {"solver": B.SOLVER_OPTION, "ac": B.AC, "srf_refine": B.SRF_REFINE, "iac_A": B.IAC_A, "vac_V": B.VAC_V,
                     "rsrc_ohm": B.RSRC_OHM, "cblk_F": B.CBLK_F, "tran": B.TRAN, "f0_Hz": B.f0_hz(spec)},
        "sim_s": round(sim_s, 2),
        "longest_run_s": run_s,
        "wall_s": round(wall, 2),
        "finished": _dt.datetime.now().isoformat(timespec="seconds"),
    }
    try:
        old = read_figures(figures_path)
        new = merge(old, {c: f for c, f in figs.items() if f}, views, meta,
                    only=set(conds) if partial else None)
        write_figures(figures_path, new)
    except (B.BenchError, pgspec.FiguresError) as e:
        print(f"run_benches: {e}", file=sys.stderr)
        return EXIT_INPUT

    print()
    print(table(figs, conds, failed))
    print()
    print(crosscheck_summary(figs, conds))
    if skipped:
        print(f"skipped views (no netlist): {', '.join(skipped)}")
    for e in errors:
        print(f"ERROR {e}", file=sys.stderr)
    n_fig = sum(len(f) for f in figs.values())
    wall = time.monotonic() - t_wall
    print(f"\nfigures: {figures_path} ({n_fig} figures written, {len(meta['failed'])} bench(es) failed)")
    for v, by_b in run_s.items():
        print(f"longest run per bench, {v}: " + ", ".join(f"{b} {t:.0f} s" for b, t in by_b.items()))
    print(f"wall time: {wall:.1f} s for {len(jobs)} runs on {workers} workers (simulation {sim_s:.1f} s)")
    return EXIT_FAIL if errors else EXIT_OK


if __name__ == "__main__":
    sys.exit(main())
