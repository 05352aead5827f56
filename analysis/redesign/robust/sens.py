"""Which device's Vth mismatch moves the port: a DC source in series with each gate (a gate offset
= a Vth shift of -offset for an nfet), core devices and the bias-emulation replicas, one at a time,
on the nominal models at the nominal code of a maps.json.  Prints per device dLeq, dRloss at f0
and the min Re Zin over 0.1-500 MHz (the 50-ohm margin figure) for +DELTA.

    PYTHONPATH=. .venv/bin/python -m analysis.redesign.robust.sens CAND [--delta 0.005] [--corner tt --supply 1.62]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from analysis.redesign.robust import run as R

import dut as D  # noqa: E402
from pgflow import ngspice  # noqa: E402

CORE = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M9", "MP2", "MPI", "MTN", "MTP"]


def main(argv=None):
    R.load_candidates()
    ap = argparse.ArgumentParser()
    ap.add_argument("cand")
    ap.add_argument("--delta", type=float, default=0.005)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--supply", default="1.62")
    ap.add_argument("--maps", default=None)
    ap.add_argument("--point", default=None, help="json {trim, band, c1, c2} instead of the maps' 60 nH point")
    a = ap.parse_args(argv)
    cand = R.CANDIDATES[a.cand]
    yp, npth = R.make(a.cand, cand)
    D.DESIGN_YAML = yp
    d = R.ROOT / a.cand / "sens"
    d.mkdir(parents=True, exist_ok=True)
    net = npth.read_text()
    shifts = []
    lines = []
    pend = None
    for ln in net.splitlines():
        tok = ln.split()
        if pend and not ln.startswith("+"):
            lines.append(pend)
            pend = None
        if tok and tok[0].upper() in {f"X{x}" for x in CORE}:
            dev = tok[0][1:].lower()
            g = tok[2]
            tok[2] = f"gsh_{dev}"
            lines.append(" ".join(tok))
            pend = f"VSH{dev} gsh_{dev} {g} 0"
            shifts.append(f"v.xdut.vsh{dev}")
        else:
            lines.append(ln)
    sn = d / "gyrator_core.sch.spice"
    sn.write_text("\n".join(lines) + "\n")
    h = D.header(a.corner, a.supply, netlist=sn)
    hl = []
    for ln in h.splitlines():
        tok = ln.split()
        if tok and re.fullmatch(r"XR\w+", tok[0]) and "fet" in ln:
            pin = tok[0][2:].lower()
            g = tok[2]
            tok[2] = f"gsh_r{pin}"
            hl.append(" ".join(tok))
            hl.append(f"VSHR{pin} gsh_r{pin} {g} 0")
            shifts.append(f"v.xbias.vshr{pin}")
        else:
            hl.append(ln)
    h = "\n".join(hl)
    if a.point:
        p = json.loads(a.point)
    else:
        mp = Path(a.maps) if a.maps else R.ROOT / a.cand / f"maps_{a.corner}_{a.supply.replace('.', 'p')}.json"
        m = json.loads(mp.read_text())
        q = m["conditions"][f"{a.corner} {a.supply} V"]["targets"]["60"]["point"]
        p = dict(trim=q["trim"], band=q["band"], c1=q["c1"], c2=q["c2_0"])
    code = D.code_lines(c1=p["c1"], c2=p["c2"], trim=p["trim"], band=p["band"], netlist=sn)
    meas = ["op", "ac lin 1 1e8 1e8", "let zr = real(v(in))", "let zi = imag(v(in))",
            'set szr = "$&zr"', 'set szi = "$&zi"', "destroy all",
            "ac dec 20 1e5 5e8", "let rr = real(v(in))", "let mr = minimum(rr)", 'set smr = "$&mr"', "destroy all"]
    ctl = code + meas + ["echo SENS none 0 $szr $szi $smr"]
    for s in shifts:
        for dv in (a.delta, -a.delta):
            ctl += [f"alter {s} dc = {dv}"] + meas + [f"echo SENS {s} {dv} $szr $szi $smr", f"alter {s} dc = 0"]
    deck = h + "\nIAC 0 in dc 0 ac 1\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    r = ngspice.run(deck, d / f"run_{a.corner}_{a.supply}", "sens", allow=(r"^Error: .*out of range", r"^Warning: Dynamic gmin stepping failed", r"^\s*in line", r"^Warning: singular"))
    import math
    w = 2 * math.pi * 1e8
    rows = [ln.split() for ln in r.stdout.splitlines() if ln.startswith("SENS ")]
    base = rows[0]
    L0, R0, M0 = float(base[4]) / w * 1e9, float(base[3]), float(base[5])
    print(f"point {p}; nominal Leq {L0:.2f} nH Rloss {R0:+.2f} ohm minReZ {M0:.1f} ohm")
    print(f"{'source':22s} {'dV mV':>6s} {'dLeq nH':>8s} {'dRloss':>8s} {'dminRe':>8s}")
    out = []
    for x in rows[1:]:
        L, Rr, Mm = float(x[4]) / w * 1e9, float(x[3]), float(x[5])
        print(f"{x[1]:22s} {float(x[2]) * 1e3:6.1f} {L - L0:8.2f} {Rr - R0:8.2f} {Mm - M0:8.1f}")
        out.append(dict(src=x[1], dv=float(x[2]), dleq=L - L0, drloss=Rr - R0, dminre=Mm - M0))
    (d / f"sens_{a.corner}_{a.supply}.json").write_text(json.dumps(dict(point=p, L0=L0, R0=R0, M0=M0, rows=out), indent=1))


if __name__ == "__main__":
    main()
