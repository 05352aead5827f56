"""SCHEMATIC.md: designed elements added to z6d's plain schematic netlist (or any flat subckt netlist).

    python analysis/redesign/e/sch_add.py IN OUT MOD[&MOD..]
  rs:INST:K[+K..]:OHM   the instance's node(s) at position(s) K (1 = first node after the name) moved to
                        a new node <inst>_n<K>, a resistor OHM from it to the old node (e.g. M5's source
                        and body: rs:XM5:3+4:7)
  c:A:B:F               a capacitor F between subckt nodes A and B (inserted before .ends of gyrator_core)
  r:A:B:OHM             a resistor between A and B
"""
import sys
from pathlib import Path


def apply(text, mods):
    lines = text.split("\n")
    end = max(i for i, ln in enumerate(lines) if ln.startswith(".ends"))
    add = []
    for m in mods.split("&"):
        kind, *arg = m.split(":")
        if kind == "rs":
            inst, ks, ohm = arg
            ks = [int(k) for k in ks.split("+")]
            for i, ln in enumerate(lines):
                f = ln.split()
                if f and f[0] == inst:
                    olds = {f[k] for k in ks}
                    assert len(olds) == 1, f"{inst}: positions {ks} on different nodes {olds}"
                    old = olds.pop()
                    new = f"{inst.lower()}_n{ks[0]}"
                    for k in ks:
                        f[k] = new
                    lines[i] = " ".join(f)
                    add.append(f"RADD_{inst}_{ks[0]} {new} {old} {ohm}")
                    break
            else:
                raise SystemExit(f"no instance {inst}")
        elif kind == "c":
            a, b, v = arg
            add.append(f"CADD_{a}_{b}_{len(add)} {a} {b} {v}")
        elif kind == "r":
            a, b, v = arg
            add.append(f"RADDX_{a}_{b}_{len(add)} {a} {b} {v}")
        elif kind == "base":
            pass
        else:
            raise SystemExit(f"unknown {m}")
    end = max(i for i, ln in enumerate(lines) if ln.startswith(".ends"))
    lines[end:end] = ["* SCHEMATIC.md designed elements: " + mods] + add
    return "\n".join(lines)


if __name__ == "__main__":
    src, out, mods = sys.argv[1:4]
    Path(out).write_text(apply(Path(src).read_text(), mods))
    print(out)
