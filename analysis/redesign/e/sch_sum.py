"""SCHEMATIC.md: one line per maps log of the h8 copy (build/h8_<tag>_<cond>.log): Leq max, Leq change,
floors per target, the kick / fit verdicts per target (R0 and R+R, open / 50 ohm), SRF, Idd."""
import re, sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]   # the repository holding this script
RS = [REPO / "build/study_d/h8_z6d/repo/build", REPO / "build/study_d/h8_c16/repo/build"]
pats = sys.argv[1:] or ["h8_*.log"]
for pat in pats:
    for f in sorted(x for R in RS for x in R.glob(pat)):
        t = f.read_text()
        rows = sorted(set(re.findall(r"^\| (\w\w \S+ V) \| ([\d.]+)( \(miss: nearest\))? \| (\d) \| (\S+) \| (\S+) \| [^|]+\| ([^|]+)\| (\S+) \| (\S+) \.\. (\S+) \| \S+ \| ([^|]+)\| ([^|]+)\| ([^|]+)\|", t, re.M)))
        summ = re.search(r"^\| \w\w \S+ V \| ([\d.]+) \(\S+\) \| ([\d.]+) \(\S+\) \| (\S+) \(\S+\) \| (\S+) \(\S+\) \| (\S+) \(\S+\) \| (\S+) \(\S+\) \| (\S+) \(\S+\)", t, re.M)
        fail = re.search(r"FAILED: (.*)", t)
        name = f.stem
        if fail:
            print(f"{name:28s} FAILED {fail.group(1)[:110]}"); continue
        if not summ:
            print(f"{name:28s} (running / no summary)"); continue
        lmin, lmax, rl, rh, ch, srf, idd = summ.groups()
        pts = []
        for r in sorted(rows, key=lambda r: float(r[1])):
            v = lambda s: "".join("x" if "GROWS" in p or "RHP" in p else ("?" if "?" in p else ".") for p in re.findall(r"(?:fit|kick) (\S+/\S+?),?(?: |$)", s.strip()) for p in p.split("/"))
            pts.append(f"{r[1]}{'(miss)' if r[2] else ''}: b{r[3]} t{r[4]} C1 {r[5]} chg {r[7]} floor {r[8]} stab R0 {v(r[10])} R+ {v(r[11])}")
        print(f"{name:28s} Lmax {lmax} chg {ch} floor {rl} high {rh} SRF {srf} Idd {idd}")
        for p in pts:
            print(f"{'':30s}{p}")
