"""Operating point of a study-C design: node voltages, Idd, per condition (scratch/diagnostic)."""
import sys
from concurrent.futures import ThreadPoolExecutor
from analysis.redesign.c import variants
from analysis.redesign.c.sim_c import tag_of
from pgflow import ngspice

NODES = ("in", "v1", "v2", "v3", "v4", "e", "g9", "vb2", "vbp", "vbn1", "vbn6")


def op(d, corner, vdd, band=1, trim=0.0):
    lines = [d.header(corner, vdd, band), ".control"] + d.trim_lines(trim) + ["op"]
    for n in NODES:
        node = n if n in ("in", "vb2", "vbp", "vbn1", "vbn6") else f"xdut.{n}"
        lines.append(f"let q = v({node})")
        lines.append(f"echo NODE {n} $&q")
    lines += ["let idd = -i(vdd) - i(vddb)", "echo NODE idd_mA $&idd", ".endc", ".end"]
    r = ngspice.run("\n".join(lines) + "\n", d.out / f"op_{tag_of(corner, vdd)}_b{band}", "op")
    out = {}
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f[:1] == ["NODE"]:
            out[f[1]] = float(f[2]) * (1e3 if f[1] == "idd_mA" else 1)
    return out


if __name__ == "__main__":
    d = variants.get(sys.argv[1] if len(sys.argv) > 1 else "c")
    d.write_netlist()
    conds = [(c, v, b) for c in ("tt", "ss", "ff") for v in ("1.8", "1.62") for b in sorted(d.band_pins)]
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(lambda a: (a, op(d, *a)), conds))
    print("cond", *NODES, "idd_mA")
    for a, o in res:
        print(*a, *(f"{o[n]:.3f}" for n in NODES), f"{o['idd_mA']:.2f}")
