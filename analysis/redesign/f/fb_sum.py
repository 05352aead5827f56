"""Study F (fb): condensed tables of fb_scan.py's json files.

    python analysis/redesign/f/fb_sum.py FILE.json [FILE.json ...]

Per trim: C1 at 60 nH, the Leq change (%) and the floor (lowest Rloss in the C2 range, ohm) at
39.6 / 60 / 80.8 nH, the verdicts (R0 then R+: fit open, fit 50, kick open, kick 50; "." stable,
"x" not, "?" none, "R" after a point whose open kick settled below half the seed's Idd), the 60 nH
R0 mode (least-damped pole 2..40 MHz: Re p / |p| open / into 50 ohm), and the first trims where
(a) the open fit, (b) both fits, (c) all four verdicts hold at R0 and R+ of every target.
"""
import json
import sys


def v1(x):
    return "?" if x is None else ("." if x else "x")


def verd(r, seed):
    out = []
    for w in ("0", "hi"):
        d = r.get(w) or {}
        s = "".join(v1(d.get(k)) for k in ("fit_open", "fit_50", "kick_open", "kick_50"))
        if d.get("idd_kick_mA") is not None and d["idd_kick_mA"] < 0.5 * seed:
            s += "R"
        out.append(s)
    return "/".join(out)


def ok(r, keys):
    return all((r.get(w) or {}).get(k) is True for w in ("0", "hi") for k in keys)


def main():
    for fn in sys.argv[1:]:
        log = json.load(open(fn))
        seed = log["seed_idd_mA"]
        by = {}
        for r in log["rows"]:
            by.setdefault(r["trim_uA"], {})[r["target_nH"]] = r
        tg = sorted(log["targets"])
        print(f"\n{log['cond']} ({fn}): seed Idd {seed:.3f} mA, allow_gmin {log.get('allow_gmin')}")
        print("| trim uA | C1 @60 pF | change % " + " / ".join(f"{t:g}" for t in tg) + " | floor ohm " +
              " / ".join(f"{t:g}" for t in tg) + " | verdicts R0/R+ " + " ; ".join(f"{t:g}" for t in tg) +
              " | 60 nH mode Re/abs(p) open / 50 (R0; R+) |")
        print("|---|---|---|---|---|---|")
        first = {"open fit": None, "both fits": None, "all four": None}
        for t in sorted(by):
            rs = by[t]
            cells = []
            for t_ in tg:
                r = rs.get(t_)
                cells.append(r)
            def f(r, k, nd):
                if r is None or "error" in r:
                    return "-"
                s = f"{r[k]:.{nd}f}"
                return s + ("*" if not r.get("reached", True) else "")
            r60 = rs.get(60.0) or rs.get(sorted(rs)[len(rs) // 2])
            def md(r, w):
                d = (r or {}).get(w) or {}
                a, b = d.get("mode_open"), d.get("mode_50")
                return f"{a[1]:+.2f}" if a else "-", f"{b[1]:+.2f}" if b else "-"
            m0, mh = md(r60, "0"), md(r60, "hi")
            print(f"| {t:+.0f} | {f(r60, 'c1_pF', 2)} | " + " / ".join(f(r, "change_pct", 1) for r in cells) + " | " +
                  " / ".join(f(r, "floor_ohm", 0) for r in cells) + " | " +
                  " ; ".join("-" if r is None or "error" in r else verd(r, seed) for r in cells) +
                  f" | {m0[0]} / {m0[1]} ; {mh[0]} / {mh[1]} |")
            good = [r for r in cells if r is not None and "error" not in r]
            for name, keys in (("open fit", ("fit_open",)), ("both fits", ("fit_open", "fit_50")),
                               ("all four", ("fit_open", "fit_50", "kick_open", "kick_50"))):
                if first[name] is None and len(good) == len(tg) and all(ok(r, keys) for r in good):
                    first[name] = t
        print("first trim (every target, R0 and R+): " + ", ".join(f"{k} {v if v is None else f'{v:+.0f} uA'}"
                                                                   for k, v in first.items()))
        print("(* = target Leq not reached: nearest line)")


if __name__ == "__main__":
    main()
