"""fc study: tables of the maps logs of the fc variant copies (build/study_d/<NAME>/repo/build/fc_<view>_<cond>.log).

    python analysis/redesign/f/fc_sum.py NAME [NAME ...]

Per variant and condition: Leq min / max, change %, floors 39.6 / 60 / 80.8 (Rloss at the smallest C2),
Rloss high, SRF, Idd, and per target band, trim, C1, stability R0 / R+R (fit open, fit 50, kick open, kick 50:
"." ok, "x" RHP / GROWS, "?" no verdict).
"""
import re
import sys
from pathlib import Path

PREFIX = globals().get("PREFIX", "fc")     # fe_sum.py runs this file with PREFIX "fe" (its logs fe_<view>_<cond>.log)

ROOT = Path(__file__).resolve().parents[3] / "build" / "study_d"
ORDER = [("sch", "tt_1p8"), ("sch", "ss_1p8"), ("sch", "ff_1p8"), ("sch", "tt_1p62"), ("sch", "ss_1p62"),
         ("sch", "ff_1p62"), ("par", "tt_1p8"), ("par", "tt_1p62"), ("par", "ss_1p8"), ("par", "ss_1p62"),
         ("par", "ff_1p8"), ("par", "ff_1p62")]
ROW = re.compile(r"^\| (\w\w \S+ V) \| ([\d.]+)( \(miss: nearest\))? \| (\d) \| (\S+) \| (\S+) \| ([^|]+)\| ([^|]+)\| (\S+) \| (\S+) \.\. (\S+) \| (\S+) \| ([^|]+)\| ([^|]+)\| ([^|]+)\|", re.M)
SUMM = re.compile(r"^\| \w\w \S+ V \| (\S+) \(\S+\) \| (\S+) \(\S+\) \| (\S+) \(\S+\) \| (\S+) \(\S+\) \| (\S+) \(\S+\) \| (\S+) \(\S+\) \| (\S+) \(\S+\) \| (\w+) \(fit (\w+), kick (\w+)\)", re.M)


def stab(s):
    return "".join("x" if ("GROWS" in p or "RHP" in p) else ("?" if "?" in p or p in ("none", "n/a") else ".")
                   for p in re.findall(r"(?:fit|kick) (\S+/\S+?),?(?: |$)", s.strip()) for p in p.split("/"))


def parse(f):
    t = f.read_text()
    fail = re.search(r"FAILED:? (.*)", t) or re.search(r"(\w*Error: .*)", t)
    s = SUMM.search(t)
    rows = sorted(set(ROW.findall(t)), key=lambda r: float(r[1]))
    return t, fail, s, rows


def main():
    for name in sys.argv[1:]:
        b = ROOT / name / "repo" / "build"
        print(f"\n#### {name}\n")
        print("| view cond | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |")
        print("|---|---|---|---|---|---|---|---|")
        pts = []
        for vw, c in ORDER:
            f = b / f"{PREFIX}_{vw}_{c}.log"
            if not f.exists():
                continue
            t, fail, s, rows = parse(f)
            lab = f"{'schematic' if vw == 'sch' else 'sch_par'} {c.replace('_', ' ').replace('p', '.')}"
            if not s:
                msg = fail.group(1)[:120] if fail else "(running / no summary)"
                print(f"| {lab} | {msg} | | | | | | |")
                continue
            lmin, lmax, rl, rh, ch, srf, idd, ps, pf, pk = s.groups()
            fl = {r[1]: ("(miss) " if r[2] else "") + r[9] for r in rows}
            print(f"| {lab} | {lmin} / {lmax} | {ch} | {' / '.join(fl.get(k, '-') for k in ('39.6', '60', '80.8'))} | "
                  f"{rh} | {srf} | {idd} | {ps} ({pf}, {pk}) |")
            for r in rows:
                pts.append(f"| {lab} | {r[1]}{' (miss)' if r[2] else ''} | {r[4]} | {r[5]} | {r[6].strip()} | {r[7].strip()} | {r[8]} | "
                           f"{r[9]} .. {r[10]} | {stab(r[12])} | {stab(r[13])} | {r[14].strip()} |")
        print("\n| view cond | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz R0 / R+R |")
        print("|---|---|---|---|---|---|---|---|---|---|---|")
        print("\n".join(pts))


if __name__ == "__main__":
    main()
