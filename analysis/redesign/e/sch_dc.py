"""SCHEMATIC.md: z6d's DC operating points on the plain schematic against sch_par.

    python analysis/redesign/e/sch_dc.py --netlist NL --cond ss/1.62 --band 2 --trim 2.3e-6 \
        [--nodeset in=1.62 --nodeset g9=1.6 ...] [--tag T] [--root DIR] [--tran]

Deck: the maps' op deck (bias emulation of the copy's dut.py, taken from a maps run folder, with its
.include and .nodeset lines replaced), one op, every node printed and per main device (one finger on
sch_par) vgs, vds, vdsat, vth, id (BSIM4 `show`).  Trim > 0: drawn out of v3 (ivtn), < 0: fed (ivtp),
as dut.py code_lines.  --tran: also a 2 us transient from that op with a 1 uA 1 ns kick into the port and
the end state printed (which state the kick lands in).
"""
from __future__ import annotations

import argparse
import re
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]   # the repository holding this script

TEMPLATE = REPO / "build/study_d/z6d/repo/build/maps_sp/sch_ss_1p62/ss_1p62/op/op.sp"
DEVS = ["MP2", "M2", "M1", "M3", "M5", "M9", "M6", "M4", "M7", "MPI", "MPIB", "MRB", "MSWB", "MTN", "MTP"]
NETS = ["in", "v1", "v2", "v3", "v4", "e", "g1", "g3", "g6", "g9", "vbpb", "c2s"]


def dev_names(nl: Path) -> dict:
    """device -> (ngspice instance path of one finger, model, number of fingers lines)"""
    txt = nl.read_text()
    out = {}
    for d in DEVS:
        ms = re.findall(rf"^X({d}(?:_\d+)?) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+)", txt, re.M | re.I)
        if not ms:
            continue
        inst = ms[-1][0]
        model = ms[-1][5]
        pre = "xdut.xactive." if "gyrator_core_active" in txt else "xdut."
        out[d] = f"m.{pre}x{inst.lower()}.m{model.lower()}"
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cond", default="ss/1.62")
    ap.add_argument("--band", type=int, default=2)
    ap.add_argument("--trim", type=float, default=0.0)
    ap.add_argument("--nodeset", action="append", default=[])
    ap.add_argument("--tag", default="dc")
    ap.add_argument("--root", default=str(REPO / "build" / "study_e_h8" / "dc"))
    ap.add_argument("--tran", action="store_true")
    ap.add_argument("--c1", type=float, default=None)
    ap.add_argument("--c2", type=float, default=None)
    ap.add_argument("--tstop", type=float, default=2e-6)
    ap.add_argument("--extra", action="append", default=[], help="a netlist line added to the deck")
    a = ap.parse_args(argv)
    corner, _, vdd = a.cond.partition("/")
    nl = Path(a.netlist).resolve()
    t = TEMPLATE.read_text()
    t = re.sub(r"^\.lib (\S+) \w+$", rf".lib \1 {corner}", t, flags=re.M)
    t = re.sub(r"^\.include .*gyrator_core.*$", f".include {nl}", t, flags=re.M)
    t = "\n".join(ln for ln in t.split("\n") if not ln.startswith(".nodeset"))
    t = re.sub(r"^(VDDB? \S+ 0) [\d.]+$", rf"\1 {vdd}", t, flags=re.M)
    ns = []
    for s in a.nodeset:
        k, v = s.split("=")
        ns.append(f".nodeset v({'xdut.' + k if k != 'in' else 'in'})={v}")
    ns += a.extra
    t = t.replace("IAC 0 in dc 0 ac 1", "\n".join(ns) + "\nIAC 0 in dc 0 ac 1" + (
        "\nIKICK 0 in dc 0 pwl(0 0 1e-08 0 1.001e-08 1e-06 1.101e-08 1e-06 1.102e-08 0)" if a.tran else ""))
    ivtn = a.trim if a.trim > 0 else 0.0
    ivtp = -a.trim if a.trim < 0 else 0.0
    t = re.sub(r"alter i.xbias.ivtn dc = \S+", f"alter i.xbias.ivtn dc = {ivtn / 10:g}", t)
    t = re.sub(r"alter i.xbias.ivtp dc = \S+", f"alter i.xbias.ivtp dc = {ivtp / 10:g}", t)
    t = re.sub(r"alter e.xbias.eband gain = \S+", f"alter e.xbias.eband gain = {1 if a.band == 2 else 0}", t)
    if a.c1:
        t = t.replace("alter i.xbias.ivtn", f"alter c.xdut.xc1.c1 = {a.c1:g}\nalter i.xbias.ivtn", 1)
    if a.c2:
        t = t.replace("alter i.xbias.ivtn", f"alter c.xdut.xc2.c1 = {a.c2:g}\nalter r.xdut.rc2t = {1.2e-9 / a.c2:g}\nalter i.xbias.ivtn", 1)
    devs = dev_names(nl)
    show = "\n".join(f"show {p} : vgs vds vdsat vth id gm" for p in devs.values())
    tr = ""
    if a.tran:
        tr = (f"\ntran 1e-10 {a.tstop:g} 0 1e-10\nlet iddt = -i(vdd) - i(vddb)\n"
              "set wr_singlescale\nset wr_vecnames\nwrdata tr.txt v(in) iddt v(xdut.v2) v(xdut.v1)")
    t = t.replace("print all", "print all\n" + show + tr)
    root = Path(a.root) / a.tag
    root.mkdir(parents=True, exist_ok=True)
    (root / "dc.sp").write_text(t)
    r = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=root, capture_output=True, text=True, timeout=900)
    (root / "dc.out").write_text(r.stdout + r.stderr)
    o = r.stdout
    idd = re.search(r"IDD 0 (\S+)", o)
    v = {}
    for n in NETS:
        key = "in" if n == "in" else f"xdut.{n}"
        mm = re.search(rf"^{re.escape(key)} = (\S+)", o, re.M)
        if not mm:  # sch_par: the net's port name inside the wrapper
            mm = re.search(rf"^xdut\.(?:xactive\.)?{re.escape(n)}(?:__\S+)? = (\S+)", o, re.M)
        v[n] = float(mm.group(1)) if mm else float("nan")
    print(f"[{a.tag}] {a.cond} band {a.band} trim {a.trim * 1e6:+.2f} uA  Idd "
          f"{float(idd.group(1)) * 1e3 if idd else float('nan'):.3f} mA  " +
          " ".join(f"{n} {v[n]:.3f}" for n in NETS))
    blocks = re.findall(r"device (\S+)\s+model \S+\s+vgs\s+(\S+)\s+vds\s+(\S+)\s+vdsat\s+(\S+)\s+vth\s+(\S+)\s+id\s+(\S+)\s+gm\s+(\S+)", o)
    inv = {p[:20]: d for d, p in devs.items()}
    for b in blocks:
        d = next((dd for pp, dd in inv.items() if pp.startswith(b[0][:20]) or b[0].startswith(pp[:len(b[0])])), b[0])
        vgs, vds, vdsat, vth, idd_, gm = map(float, b[1:])
        marg = abs(vds) - abs(vdsat)
        print(f"   {d:5s} vgs {vgs:+.3f} vds {vds:+.3f} vdsat {vdsat:.3f} vth {vth:+.3f} id(finger) {idd_ * 1e6:9.2f} uA "
              f"gm {gm * 1e3:.3f} mS  |vds|-vdsat {marg:+.3f}{'  <-- triode' if marg < 0 else ''}")
    if a.tran:
        rows = [list(map(float, ln.split())) for ln in (root / "tr.txt").read_text().split("\n")[1:] if ln.strip()]
        tend = rows[-1][0]
        last = [r_ for r_ in rows if r_[0] > 0.8 * tend]
        col = lambda k: [r_[k] for r_ in last]  # noqa: E731
        print(f"   kick, last 20 % of {tend * 1e6:.1f} us: v(in) {min(col(1)):.3f}..{max(col(1)):.3f} V, Idd "
              f"{min(col(2)) * 1e3:.3f}..{max(col(2)) * 1e3:.3f} mA, v2 {min(col(3)):.3f}..{max(col(3)):.3f}, "
              f"v1 {min(col(4)):.3f}..{max(col(4)):.3f}")
        early = [r_[1] for r_ in rows if 0.1 * tend < r_[0] < 0.3 * tend]
        print(f"   kick v(in) peak-to-peak: {(max(early) - min(early)) * 1e6:.3g} uV at 10-30 % of the run, "
              f"{(max(col(1)) - min(col(1))) * 1e6:.3g} uV in the last 20 %")
    if "singular" in r.stdout + r.stderr or "gmin" in r.stderr:
        print("   notes: " + " / ".join(sorted(set(re.findall(r"(Warning: [^\n]+|Note: \w+ gmin stepping \w+)", r.stdout + r.stderr)))))


if __name__ == "__main__":
    main()
