"""Study D exploration only (run inside a variant copy, never on the product): the C2 branch as a bank
whose units each carry their own series resistance with a constant time constant TAU (a switch sized
with its unit), i.e. C2 in series with TAU / C2.  Rewrites the copy's sch_par view (XC2 -> XC2 + RC2T)
and the copy's sim/gyrator_core/dut.py code_lines so that every C2 `alter` also sets RC2T = TAU / C2.

    python analysis/redesign/d/tau_patch.py VIEW TAU_S
"""
import re
import sys
from pathlib import Path

view, tau = Path(sys.argv[1]), float(sys.argv[2])
t = view.read_text()
if "RC2T " not in t:
    m = re.search(r"^XC2 (\S+) (\S+) (.*)$", t, re.M)
    a, b, rest = m.group(1), m.group(2), m.group(3)
    t = t.replace(m.group(0), f"XC2 {a} c2t {rest}\nRC2T c2t {b} {tau / 0.8e-12:.6g}\n* C2TAU {tau:g}")
    view.write_text(t)
dut = Path("sim/gyrator_core/dut.py")
s = dut.read_text()
if "C2TAU" not in s:
    s = s.replace('''            out.append(f"alter {dut.cap_paths[name]} = {val}")
            continue''', '''            out.append(f"alter {dut.cap_paths[name]} = {val}")
            _tau = _c2tau(dut)
            if name == "C2" and _tau:
                out += [f"let rc2tv = {_tau!r} / {val}", "alter r.xdut.rc2t = $&rc2tv"]
            continue''')
    s = s.replace('''        out.append(f"alter {dut.cap_paths[name]} = {fmt(val)}")''', '''        out.append(f"alter {dut.cap_paths[name]} = {fmt(val)}")
        _tau = _c2tau(dut)
        if name == "C2" and _tau:
            out.append(f"alter r.xdut.rc2t = {fmt(_tau / val)}")''')
    s = s.replace('''def code_lines(''', '''def _c2tau(dut):
    m = re.search(r"^\\* C2TAU (\\S+)$", Path(dut.path).read_text(), re.M)
    return float(m.group(1)) if m else None


def code_lines(''')
    dut.write_text(s)
print("tau patch:", view, tau)
