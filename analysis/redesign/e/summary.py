"""Study E: one table row per code point from fine.py's folders (ac_klu, ac_sparse, tran_klu).

    PYTHONPATH=<repo>:. .venv/bin/python analysis/redesign/e/summary.py ROOT [--tran]
"""
import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ana import load, poles_full, tran_one, S  # noqa: E402
from pgflow.ngspice import read_wrdata  # noqa: E402


def least(ps, fmin=3e-1):
    k = [p for p in ps if p["kept"] and p["f_MHz"] > fmin]
    return max(k, key=lambda p: p["zeta"]) if k else None


def osc(ps, fmin=1.0):
    """the least damped complex (oscillating) kept pole above fmin MHz"""
    k = [p for p in ps if p["kept"] and p["f_MHz"] > fmin and p["zeta"] > -0.99]
    return max(k, key=lambda p: p["zeta"]) if k else None


def row(d: Path, do_tran: bool):
    out = {}
    for solver in ("klu", "sparse"):
        dd = d / f"ac_{solver}"
        if not (dd / "zo.txt").exists():
            continue
        fo, zo, _ = load(dd, "zo.txt")
        fv, zv, _ = load(dd, "zv.txt")
        out[f"noise_{solver}"] = float(np.max(np.abs(zv / zo - 1)))
        for lab, F in (("vopen", zv), ("v50", 1 / (zv + 50)), ("copen", zo), ("c50", 1 / (zo + 50))):
            m, ps = poles_full(fo, F, S.AAA_TOL)
            rhp = [p for p in ps if p["kept"] and p["zeta"] > S.RHP_MARGIN]
            out[f"{solver}_{lab}"] = dict(support=m, rhp=[(round(p["f_MHz"], 2), round(p["zeta"], 3), p["rel_res"]) for p in rhp],
                                          osc=osc(ps))
        f5, z5, _ = load(dd, "z50.txt")
        m, ps = poles_full(f5, z5, S.AAA_TOL)
        out[f"{solver}_z50meas"] = dict(support=m, osc=osc(ps), rhp=[p for p in ps if p["kept"] and p["zeta"] > S.RHP_MARGIN])
    if do_tran and (d / "tran_klu" / "ko.txt").exists():
        for name, lab in (("ko.txt", "open"), ("kl.txt", "50")):
            tb = read_wrdata(d / "tran_klu" / name)
            import io, contextlib
            with contextlib.redirect_stdout(io.StringIO()):
                out[f"tran_{lab}"] = tran_one(np.real(tb.col("time")), np.real(tb.col("v(in)")), 10e-9, label=lab)
    return out


def fmtp(p):
    return "-" if p is None else f"{p['f_MHz']:.2f} / {p['zeta']:+.3f}"


def main():
    root = Path(sys.argv[1])
    do_tran = "--tran" in sys.argv
    rows = {}
    for d in sorted(root.iterdir()):
        if d.is_dir():
            rows[d.name] = row(d, do_tran)
    (root / "summary.json").write_text(json.dumps(rows, indent=1, default=str))
    print("| point | KLU: max abs(zv/zo-1) | Sparse: same | study-D-like twin (KLU zv, 1e-10) RHP open; 50 | Sparse Z fit: least damped oscillating pole open (MHz / Re p/abs p) | into 50 ohm: 1/(Z+50) | into 50 ohm: Z with 50 ohm in the bench |" + (" kick open: envelope /us, main mode | kick 50 ohm |" if do_tran else ""))
    print("|---|---|---|---|---|---|---|" + ("---|---|" if do_tran else ""))
    for k, r in rows.items():
        tw = "; ".join(", ".join(f"{a} MHz {b:+.3f}" for a, b, _ in r.get(f"klu_{x}", {}).get("rhp", [])) or "none" for x in ("vopen", "v50"))
        s = f"| {k} | {r.get('noise_klu', float('nan')):.1e} | {r.get('noise_sparse', float('nan')):.1e} | {tw} | " \
            f"{fmtp(r.get('sparse_copen', {}).get('osc'))} | {fmtp(r.get('sparse_c50', {}).get('osc'))} | {fmtp(r.get('sparse_z50meas', {}).get('osc'))} |"
        if do_tran:
            for lab in ("open", "50"):
                t = r.get(f"tran_{lab}")
                if t is None:
                    s += " - |"
                    continue
                m = [x for x in t["modes"] if x["f_MHz"] > 1][:1]
                s += f" {t['slope_per_us']:+.1f}; " + (f"{m[0]['f_MHz']:.2f} MHz {m[0]['zeta']:+.3f}" if m else "-") + " |"
        print(s)


if __name__ == "__main__":
    main()
