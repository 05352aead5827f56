"""Rebuild Fig. 1 (not in the text) from eqs. 2-3: enumerate VCCS connections, test numerically.

Stage 1 (core, six FETs): stack A = ground-top-a-mid-b-bot-ground holds M1, M2, M3; stack B = the
same shape holds M5, M6, M9; every FET is n-type (drain up, as the paper's MESFETs).  M3's gate is
the port (Sec. IV: Cgs3 and Cgd3 load the input), M1's gate is one internal node (= v3).  Free
gates: ground (any AC ground), the port or an internal node.  gm1, gm6, gm9 are either free random
values (they must drop out) or tied to gm2, gm3, gm5 (a matched pair).  C1, C2 float between
internal nodes.  A candidate survives when two of its node voltages equal eqs. 2 and 3 at two
frequencies and one random parameter point.
Stage 2: M4 and M7 (matched, gm4) are placed on every survivor so that V1, V2 stay and
Zin = s Leq + Rloss of eqs. 4-5 (M8 is a pure cascode and drops out, so it is left out here).

Run: python analysis/topology_search.py [--workers N]  (about 8 minutes on 3 cores).
The survivors are written to build/analysis/topology_hits.txt; analysis/README.md picks one.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

OUT = Path(__file__).resolve().parent.parent / "build" / "analysis"
NAMES = ["G", "a", "b", "c", "d", "in"]
N = 4                                   # unknown nodes a, b, c, d
RNG = np.random.default_rng(7)
GM = dict(zip(["1", "2", "3", "5", "6", "9"], RNG.uniform(0.5, 2, 6)))
C1, C2 = RNG.uniform(0.5, 2, 2)
W = (0.37, 1.3)
PAIRS = [(a, b) for a in range(1, 5) for b in range(a + 1, 5)]


def paper_v(s, g2, g3, g5):
    """Eqs. 2 and 3 (V1, V2 per unit Vin)."""
    a = C1 * C2 * (g2 + g3 + 2 * g5)
    b = C2 * (g2**2 + g2 * g3) + C1 * (g5 * g3 - g5 * g2)
    d = a * s + b
    return g3 * (C1 * g5 - g2 * C2 + s * C1 * C2) / d, g3 * (C1 * g5 + g2 * C2 + s * C1 * C2) / d


def stamp(d, s, g):
    """Nodal stamp of a unit VCCS drain d, source s, controlled by v(g) - v(s); node 5 = port."""
    y = np.zeros((N, N))
    r = np.zeros(N)
    for node, sign in ((d, 1), (s, -1)):
        if node == 0:
            continue
        for cn, cs in ((g, 1), (s, -1)):
            if cn == 0:
                continue
            if cn == 5:
                r[node - 1] -= sign * cs
            else:
                y[node - 1, cn - 1] += sign * cs
    return y, r


def cstamp(p):
    y = np.zeros((N, N))
    a, b = p
    for x, z in ((a, b), (b, a)):
        if x == 0:
            continue
        y[x - 1, x - 1] += 1
        if z != 0:
            y[x - 1, z - 1] -= 1
    return y


def stage1(job):
    ord_a, ord_b, ties = job
    pos = {}
    for dev, ds in zip(ord_a, [(0, 1), (1, 2), (2, 0)]):
        pos[dev] = ds
    for dev, ds in zip(ord_b, [(0, 3), (3, 4), (4, 0)]):
        pos[dev] = ds
    g = dict(GM)
    for dev, t in zip(["1", "6", "9"], ties):
        if t:
            g[dev] = GM[t]
    gate_opts = {"1": [1, 2, 3, 4], "2": [0, 1, 2, 3, 4], "3": [5],
                 "5": [0, 1, 2, 3, 4, 5], "6": [0, 1, 2, 3, 4, 5], "9": [0, 1, 2, 3, 4, 5]}
    devs = ["1", "2", "3", "5", "6", "9"]
    st = {dv: [stamp(pos[dv][0], pos[dv][1], gg) for gg in gate_opts[dv]] for dv in devs}
    grids = np.meshgrid(*[np.arange(len(gate_opts[dv])) for dv in devs],
                        np.arange(len(PAIRS)), np.arange(len(PAIRS)), indexing="ij")
    idx = [x.ravel() for x in grids]
    yg = np.zeros((len(idx[0]), N, N))
    rg = np.zeros((len(idx[0]), N))
    for k, dv in enumerate(devs):
        sy = np.array([t[0] for t in st[dv]])
        sr = np.array([t[1] for t in st[dv]])
        yg += g[dv] * sy[idx[k]]
        rg += g[dv] * sr[idx[k]]
    cs = np.array([cstamp(p) for p in PAIRS])
    vs = []
    for w in W:
        y = yg + 1j * w * (C1 * cs[idx[6]] + C2 * cs[idx[7]])
        good = np.abs(np.linalg.det(y)) > 1e-9
        v = np.full((len(y), N), np.nan, complex)
        v[good] = np.linalg.solve(y[good], rg[good][..., None].astype(complex))[..., 0]
        vs.append(v)
    out = []
    for i1, i2 in itertools.permutations(range(N), 2):
        m = np.ones(len(yg), bool)
        for w, v in zip(W, vs):
            t1, t2 = paper_v(1j * w, GM["2"], GM["3"], GM["5"])
            m &= (np.abs(v[:, i1] - t1) < 1e-8) & (np.abs(v[:, i2] - t2) < 1e-8)
        for k in np.where(m)[0]:
            fets = {dv: (pos[dv][0], pos[dv][1], gate_opts[dv][idx[j][k]]) for j, dv in enumerate(devs)}
            out.append(dict(ties=ties, v1=i1 + 1, v2=i2 + 1, fets=fets,
                            c1=PAIRS[idx[6][k]], c2=PAIRS[idx[7][k]]))
    return out


def stage2(hit):
    """Place M4 and M7 (gm4 each) so that Zin = s Leq + Rloss of eqs. 4-5."""
    gm4 = 0.9
    g2, g3, g5 = GM["2"], GM["3"], GM["5"]
    fets = [(d, s, g) for d in range(6) for s in range(6) if d != s for g in range(6) if g != s]
    vals = {dv: (GM[dv] if dv in "235" else GM[hit["ties"][["1", "6", "9"].index(dv)]]
                 if hit["ties"][["1", "6", "9"].index(dv)] else GM[dv]) for dv in hit["fets"]}
    found = []
    for f4, f7 in itertools.product(fets, fets):
        ok = True
        for w in W:
            s = 1j * w
            y = np.zeros((N, N), complex)
            r = np.zeros(N, complex)
            iin = np.zeros(N, complex)
            iin0 = 0
            els = [(*hit["fets"][dv], vals[dv]) for dv in hit["fets"]] + [(*f4, gm4), (*f7, gm4)]
            for d, so, g, gm in els:
                for node, sign in ((d, 1), (so, -1)):
                    for cn, cs in ((g, 1), (so, -1)):
                        if cn == 0:
                            continue
                        if node == 5:
                            if cn == 5:
                                iin0 += sign * cs * gm
                            else:
                                iin[cn - 1] += sign * cs * gm
                            continue
                        if node == 0:
                            continue
                        if cn == 5:
                            r[node - 1] -= sign * cs * gm
                        else:
                            y[node - 1, cn - 1] += sign * cs * gm
            y += s * (C1 * cstamp(hit["c1"]) + C2 * cstamp(hit["c2"]))
            try:
                v = np.linalg.solve(y, r)
            except np.linalg.LinAlgError:
                ok = False
                break
            t1, t2 = paper_v(s, g2, g3, g5)
            z = s * C1 * (g2 + g3 + 2 * g5) / (2 * g2 * g3 * gm4) + (g2**2 + g2 * g3) / (2 * g2 * g3 * gm4) \
                + C1 / C2 * g5 * (g3 - g2) / (2 * g2 * g3 * gm4)
            i = iin0 + iin @ v
            if (abs(v[hit["v1"] - 1] - t1) > 1e-9 or abs(v[hit["v2"] - 1] - t2) > 1e-9
                    or abs(i) < 1e-12 or abs(1 / i - z) > 1e-9):
                ok = False
                break
        if ok:
            found.append((f4, f7))
    return found


def describe(hit, f47=None):
    n = NAMES
    s = f"ties(gm1,gm6,gm9)={hit['ties']} v1={n[hit['v1']]} v2={n[hit['v2']]} "
    s += " ".join(f"M{dv}(d={n[d]},s={n[so]},g={n[g]})" for dv, (d, so, g) in sorted(hit["fets"].items()))
    s += f" C1={n[hit['c1'][0]]}-{n[hit['c1'][1]]} C2={n[hit['c2'][0]]}-{n[hit['c2'][1]]}"
    if f47:
        (d4, s4, g4), (d7, s7, g7) = f47
        s += f" || M4(d={n[d4]},s={n[s4]},g={n[g4]}) M7(d={n[d7]},s={n[s7]},g={n[g7]})"
    return s


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=3)
    args = ap.parse_args(argv)
    jobs = [(a, b, t) for a in itertools.permutations("123") for b in itertools.permutations("569")
            for t in itertools.product([None, "2", "3", "5"], repeat=3)]
    hits = []
    with Pool(args.workers) as pool:
        for h in pool.imap_unordered(stage1, jobs, chunksize=4):
            hits += h
    lines = []
    for h in hits:
        for f47 in stage2(h):
            lines.append(describe(h, f47))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "topology_hits.txt").write_text("\n".join(sorted(lines)) + "\n")
    print(f"stage 1: {len(hits)} cores reproduce eqs. 2-3; stage 2: {len(lines)} with M4/M7 placed")
    return 0 if lines else 1


if __name__ == "__main__":
    sys.exit(main())
