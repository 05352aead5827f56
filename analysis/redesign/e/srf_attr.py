"""Study E (SRF at 80.8 nH): attribution of the SRF on a variant's sch_par view at fixed codes.

    cd build/study_d/<variant>/repo && PYTHONPATH=. taskset -c 4,5 .venv/bin/python \
        analysis/redesign/e/srf_attr.py --cond tt/1.8 --code BAND,TRIM,C1,C2 [--code ...] \
        --mod base --mod nocap:in --mod noad:MPI --mod addc:in:vss:-20e-15 ... [--out FILE.json] [--tag T]

Run INSIDE a variant copy (build/study_d/<name>/repo; its dut.py may carry the tau patch): the view is
that copy's build/gyrator_core/gyrator_core.sch_par.spice.  Per modification a copy of the view is
written to build/attr/<tag>/<mod>.spice and the maps' wideband bench (maps.Condition.step_wide: Leq /
Rloss at 100 MHz, SRF refined on Im 1/Z, AAA fit) runs at every code given.  Modifications:
  base                   the view as it is
  nocap:NET[+NET..]      every parasitic C (CPn) touching NET removed, except the one between the
                         plates of NET's coupling MiM (in-g3, v2-g9, v1-g6, v3-g1: parallel to 5 pF)
  nowell:NET             the pw2dn junction of the isolated p-well at NET removed (XJUNC line)
  noad:DEV / noas:DEV    drain / source diffusion (ad, pd / as, ps) of DEV's instances set to 0
  addc:A:B:F             a capacitor A-B of F farad (negative: cancel a device's capacitance)
  cc:DEV:F               coupling MiM DEV (CC1/CC3/CC6/CC9) resized to F (w = l = sqrt(F/2fF) - 0.15)
  nores:NET              every RP resistor of NET set to 1 mohm
  ccs:DEV:K              coupling MiM scaled by K with its bottom-plate parasitic (57 fF / 5 pF)
  rins:INST:NODE:R       a resistor R in series with instance INST's terminal on NODE (a new element)
  tau:T                  the C2 branch's time constant (a tau-patched copy only)
  isrc:DEV:A:B:AMPS      DEV's instances removed, an ideal DC current AMPS from A to B in their place
Modifications combine with '&' (e.g. nocap:in&noad:MPI).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

REPO = Path.cwd()
sys.path.insert(0, str(REPO)); sys.path.insert(0, str(REPO / "sim" / "gyrator_core"))
import dut as D  # noqa: E402
import maps as MP  # noqa: E402

VIEW = REPO / "build" / "gyrator_core" / "gyrator_core.sch_par.spice"
PARTNER = {"in": "g3", "g3": "in", "v2": "g9", "g9": "v2", "v1": "g6", "g6": "v1", "v3": "g1", "g1": "v3"}


def net(tok: str) -> str:
    return tok.split("__")[0]


def apply(text: str, mod: str) -> str:
    lines = text.split("\n")
    for m in mod.split("&"):
        kind, _, arg = m.partition(":")
        if kind == "base":
            continue
        if kind == "nocap":
            nets = set(arg.split("+"))
            out = []
            for ln in lines:
                f = ln.split()
                if f and re.fullmatch(r"CP\d+", f[0]):
                    a, b = net(f[1]), net(f[2])
                    hit = (a in nets and PARTNER.get(a) != b) or (b in nets and PARTNER.get(b) != a)
                    if hit:
                        continue
                out.append(ln)
            lines = out
        elif kind == "nowell":
            vj = [ln.split()[0][1:] for ln in lines if ln.startswith("VJUNC") and net(ln.split()[1]) == arg]
            if not vj:
                raise SystemExit(f"no well at {arg}")
            lines = [ln for ln in lines if not any(ln.startswith(f"X{j} ") or ln.startswith(f"V{j} ") for j in vj)]
        elif kind in ("noad", "noas"):
            keys = ("ad", "pd") if kind == "noad" else ("as", "ps")
            n = 0
            for i, ln in enumerate(lines):
                if re.match(rf"X{arg}_\d+ ", ln):
                    for k in keys:
                        ln = re.sub(rf"\b{k}=\S+", f"{k}=0", ln)
                    lines[i] = ln
                    n += 1
            if not n:
                raise SystemExit(f"no device {arg}")
        elif kind == "addc":
            a, b, v = arg.split(":")
            k = lines.index(next(ln for ln in lines if ln.startswith("* junctions")))
            lines.insert(k, f"CADD{len(lines)} {a} {b} {v}")
        elif kind == "isrc":
            dev, na, nb, amps = arg.split(":")
            n0 = len(lines)
            lines = [ln for ln in lines if not re.match(rf"X{dev}_\d+ ", ln)]
            if len(lines) == n0:
                raise SystemExit(f"no device {dev}")
            k = lines.index(next(ln for ln in lines if ln.startswith("* junctions")))
            lines.insert(k, f"I{dev}IDEAL {na} {nb} dc {amps}")
        elif kind == "rins":
            # a resistor R in series with instance INST's terminal on NODE (exploration: a new element)
            inst, node, r = arg.split(":")
            for i, ln in enumerate(lines):
                f = ln.split()
                if f and f[0] == inst:
                    f = [x if (j == 0 or x != node) else f"{node}_rs" for j, x in enumerate(f)]
                    lines[i] = " ".join(f)
                    break
            else:
                raise SystemExit(f"no instance {inst}")
            k = lines.index(next(ln for ln in lines if ln.startswith("* junctions")))
            lines.insert(k, f"RINS_{inst} {node} {node}_rs {r}")
        elif kind == "tau":
            lines = [f"* C2TAU {float(arg):g}" if ln.startswith("* C2TAU ") else ln for ln in lines]
        elif kind == "ccs":
            # coupling MiM scaled by k WITH its bottom plate's substrate parasitic (the model keeps the
            # landed net-pair C): P(k) = 47 k + 10 sqrt(k) fF (57 fF per 5 pF unit, area + perimeter),
            # the plate-to-plate extraction term scaled by k
            dev, k = arg.split(":")
            k = float(k)
            bot = {"CC3": ("g3", "in"), "CC9": ("g9", "v2"), "CC1": ("v3", "g1"), "CC6": ("v1", "g6")}[dev]
            dp = (47 * (1 - k) + 10 * (1 - math.sqrt(k))) * 1e-15
            s_ = f"{math.sqrt(k * 5e-12 / 2e-15) - 0.15:.2f}"
            for i, ln in enumerate(lines):
                f = ln.split()
                if ln.startswith(f"X{dev}_1 "):
                    lines[i] = re.sub(r"l=\S+ w=\S+", f"l={s_} w={s_}", ln)
                elif f and re.fullmatch(r"CP\d+", f[0]):
                    a_, b_ = net(f[1]), net(f[2])
                    if {a_, b_} == {bot[0], "vss"}:
                        lines[i] = " ".join(f[:3] + [f"{float(f[3]) - dp:.6g}"])
                    elif {a_, b_} == set(bot):
                        lines[i] = " ".join(f[:3] + [f"{float(f[3]) * k:.6g}"])
        elif kind == "cc":
            dev, v = arg.split(":")
            s = f"{math.sqrt(float(v) / 2e-15) - 0.15:.2f}"
            for i, ln in enumerate(lines):
                if ln.startswith(f"X{dev}_1 "):
                    lines[i] = re.sub(r"l=\S+ w=\S+", f"l={s} w={s}", ln)
        elif kind == "nores":
            for i, ln in enumerate(lines):
                f = ln.split()
                if f and f[0].startswith(f"RP_{arg}_"):
                    lines[i] = " ".join(f[:3] + ["1e-3"])
        else:
            raise SystemExit(f"unknown modification {m}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cond", default="tt/1.8")
    ap.add_argument("--code", action="append", required=True, help="BAND,TRIM_A,C1_F,C2_F")
    ap.add_argument("--mod", action="append", default=["base"])
    ap.add_argument("--tag", default="attr")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    corner, _, supply = a.cond.partition("/")
    spec = D.load_spec()
    codes, _ = MP.codes_of(D.load(VIEW))
    base = VIEW.read_text()
    pts = []
    for c in a.code:
        b, t, c1, c2 = c.split(",")
        pts.append((80.8, str(len(pts)), int(b), float(t), float(c1), float(c2)))
    root = REPO / "build" / "attr" / a.tag / a.cond.replace("/", "_")
    root.mkdir(parents=True, exist_ok=True)
    res = {}
    seen = []
    for mod in a.mod:
        if mod in seen:
            continue
        seen.append(mod)
        safe = re.sub(r"[^A-Za-z0-9_.+-]", "_", mod)
        nl = root / f"{safe}.spice"
        nl.write_text(apply(base, mod))
        cond = MP.Condition(corner, supply, spec=spec, netlist=nl, codes=codes, root=root / safe)
        # a modified view's first Newton pass may report a singular port node before gmin stepping
        # converges; every point's Idd is still checked against the seed's (maps.check_state)
        cond.allow = tuple(cond.allow) + (r"^Warning: singular matrix:\s+check node \S+$",)
        try:
            w = cond.step_wide(pts)
        except Exception as e:  # noqa: BLE001
            print(f"{mod:40s} FAILED {str(e).splitlines()[0]}", flush=True)
            res[mod] = None
            continue
        rows = []
        for i, p in enumerate(pts):
            x = w[i]
            srf = x.get("srf_hz")
            l = x["leq_nH"] * 1e-9
            cp = 1 / (l * (2 * math.pi * srf) ** 2) * 1e15 if srf else None
            rows.append(dict(leq_nH=x["leq_nH"], rloss_ohm=x["rloss_ohm"], srf_GHz=srf / 1e9 if srf else None,
                             cp_fF=cp, idd_mA=x["idd_mA"], fit_open=x.get("fit_open"), fit_50=x.get("fit_50")))
        res[mod] = rows
        print(f"{mod:40s} " + " | ".join(
            f"L {r['leq_nH']:6.2f} R {r['rloss_ohm']:+6.1f} SRF {r['srf_GHz'] if r['srf_GHz'] else float('nan'):.3f} "
            f"Cp {r['cp_fF'] if r['cp_fF'] else float('nan'):5.0f} fF" for r in rows), flush=True)
    if a.out:
        Path(a.out).write_text(json.dumps(dict(cond=a.cond, codes=a.code, res=res), indent=1))


if __name__ == "__main__":
    main()
