"""Scratch: one ngspice run at one condition, trim x C2 at fixed C1(s), printing R/Leq (exploration)."""
import sys, collections
from analysis.redesign import core
from analysis.redesign.a import core_a
from pgflow import ngspice
from pgflow.paths import BUILD

def deck(corner, vdd, c1s, trims, c2s, bands=(0,)):
    sub = core.render_subckt(core_a.FETS, core_a.PASSIVES)
    L = [f"quick", ngspice.lib_line(corner), ".temp 27", sub, core.render_bias(core_a.FETS, core_a.BIAS),
         f"VDD vdd 0 {vdd}", f"VDDB vddb 0 {vdd}", "VBAND band 0 0", f"VBANDN bandn 0 {vdd}",
         "XDUT in vdd 0 vbn1 vbn6 vb2 vbp vg3 vtn vtp band bandn gyrator_core_study", "IAC 0 in dc 0 ac 1",
         ".control", "op", "let idd = -i(vdd) - i(vddb)", "echo IDD $&idd",
         "print v(in) v(xdut.v1) v(xdut.v2) v(xdut.v3) v(xdut.v4) v(xdut.e)"]
    for b in bands:
        L += [f"alter VBAND dc = {b*float(vdd)}", f"alter VBANDN dc = {float(vdd)*(1-b)}"]
        for t in trims:
            L += [f"alter ITN dc = {max(t,0)*1e-6:g}", f"alter ITP dc = {max(-t,0)*1e-6:g}"]
            for c1 in c1s:
                L.append(f"alter c.xdut.c1 = {c1}e-12")
                for c2 in c2s:
                    L += [f"alter c.xdut.c2 = {c2}e-15", "ac lin 1 100e6 100e6", "let zr = real(v(in))",
                          "let zl = imag(v(in))/6.2832e8*1e9", f"echo PT {b} {t} {c1} {c2} $&zr $&zl"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"

if __name__ == "__main__":
    corner, vdd = sys.argv[1], sys.argv[2]
    trims = [float(x) for x in sys.argv[3].split(",")]
    c1s = [float(x) for x in sys.argv[4].split(",")]
    c2s = [float(x) for x in sys.argv[5].split(",")]
    bands = [int(x) for x in sys.argv[6].split(",")] if len(sys.argv) > 6 else [0]
    r = ngspice.run(deck(corner, vdd, c1s, trims, c2s, bands), BUILD / "redesign_a" / "quick", "quick")
    d = collections.defaultdict(list)
    for l in r.stdout.splitlines():
        f = l.split()
        if f[:1] == ["IDD"] or l.strip().startswith(("v(", "0\t")) or "v(in)" in l:
            print(l)
        if f[:1] == ["PT"]:
            d[tuple(f[1:4])].append((float(f[4]), float(f[5]), float(f[6])))
    for k, v in d.items():
        print(k, " ".join(f"{c:.0f}:{r:.0f}/{l:.0f}" for c, r, l in v))
