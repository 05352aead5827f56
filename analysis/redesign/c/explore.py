"""Scratch explorer: flat-trim line (Leq at Rloss 0 vs C1) of a variant at one condition/band.

    PYTHONPATH=. .venv/bin/python -m analysis.redesign.c.explore VARIANT tt/1.62 2 [trim_lo trim_hi step]
"""
import sys
import numpy as np
from analysis.redesign.c import variants, study_c, sim_c


def flat_line(d, corner, vdd, band, trims, c1s, c2s=None, tag="explore"):
    c2s = c2s or study_c.C2S_F
    pts = [(t, a, b) for t in trims for a in c1s for b in c2s]
    arr, idd = sim_c.run_points(d, corner, vdd, pts, f"{tag}{band}", band=band)
    study_c.TRIMS_A, study_c.C1S_F = tuple(trims), tuple(c1s)
    return study_c.solve_band(arr), idd


def main():
    name, cond, band = sys.argv[1], sys.argv[2], int(sys.argv[3])
    lo, hi, st = (float(x) for x in sys.argv[4:7]) if len(sys.argv) > 6 else (-80, 40, 10)
    trims = tuple(x * 1e-6 for x in np.arange(lo, hi + 1e-9, st))
    c1s = tuple(x * 1e-12 for x in (0.4, 0.6, 0.8, 1.0, 1.5, 2.0, 2.5, 4.0))
    c2s = tuple(x * 1e-12 for x in (0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4,
                                     0.5, 0.6, 0.8, 1.0, 1.3, 1.7, 2.2))
    d = variants.get(name)
    d.name = f"x_{name}"
    d.write_netlist()
    c, v = cond.split("/")
    per, idd = flat_line(d, c, v, band, trims, c1s, c2s)
    print(f"{name} {cond} band {band}: Idd {min(idd.values()):.2f}-{max(idd.values()):.2f} mA")
    for c1, q in sorted(per.items()):
        print(f"  C1 {c1*1e12:.2f} trim {q['trim']*1e6:+6.1f} L0 {q['l0']:6.1f} C2 lo/0/hi "
              f"{q['c2_lo']*1e15:4.0f}/{q['c2_0']*1e15:4.0f}/{q['c2_hi']*1e15:4.0f}")


if __name__ == "__main__" and sys.argv[1] != "srf":
    main()


def srf_at(d, corner, vdd, band, trim, c1, c2, tag="srf"):
    """SRF (highest downward zero of Im Z) and Leq at 100 MHz at one point."""
    from pgflow import ngspice
    lines = [d.header(corner, vdd, band), "IAC 0 in dc 0 ac 1", ".control", *d.trim_lines(trim),
             f"alter c.xdut.c1 = {c1:g}", f"alter c.xdut.c2 = {c2:g}", "ac dec 200 1e8 5e9",
             ngspice.wrdata_lines("z.txt", ["v(in)"]).strip(), ".endc", ".end"]
    run_dir = d.out / f"{corner}_{vdd}_{tag}{band}"
    ngspice.run("\n".join(lines) + "\n", run_dir, tag)
    tb = ngspice.read_wrdata(run_dir / "z.txt")
    f, z = tb.data[:, 0], tb.col("v(in)")
    im = z.imag
    dn = [j for j in range(len(im) - 1) if im[j] > 0 >= im[j + 1]]
    srf = None
    if dn:
        j = dn[-1]
        srf = f[j] + im[j] / (im[j] - im[j + 1]) * (f[j + 1] - f[j])
    return srf, z[0].imag / (2 * np.pi * f[0]) * 1e9, z[0].real


def main2():
    """explore + SRF at the line point nearest 80 nH (band 1) : VARIANT COND BAND lo hi step"""
    name, cond, band = sys.argv[2], sys.argv[3], int(sys.argv[4])
    lo, hi, st = (float(x) for x in sys.argv[5:8])
    trims = tuple(x * 1e-6 for x in np.arange(lo, hi + 1e-9, st))
    c1s = tuple(x * 1e-12 for x in (0.6, 0.8, 1.0, 1.5, 2.5, 3.5, 4.5))
    c2s = tuple(x * 1e-12 for x in (0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4,
                                     0.5, 0.6, 0.8, 1.0, 1.3, 1.7, 2.2))
    d = variants.get(name)
    d.name = f"x_{name}"
    d.write_netlist()
    c, v = cond.split("/")
    per, idd = flat_line(d, c, v, band, trims, c1s, c2s)
    print(f"{name} {cond} band {band}: Idd {min(idd.values()):.2f}-{max(idd.values()):.2f} mA")
    for c1, q in sorted(per.items()):
        print(f"  C1 {c1*1e12:.2f} trim {q['trim']*1e6:+6.1f} L0 {q['l0']:6.1f} C2 lo/0/hi "
              f"{q['c2_lo']*1e15:4.0f}/{q['c2_0']*1e15:4.0f}/{q['c2_hi']*1e15:4.0f}")
    if per:
        c1 = min(per, key=lambda k: abs(per[k]["l0"] - 80))
        q = per[c1]
        for lab, c2 in (("R0", q["c2_0"]), ("Rp10", q["c2_hi"])):
            s, l, r = srf_at(d, c, v, band, q["trim"], c1, c2, tag=f"srf{lab}")
            print(f"  SRF at C1 {c1*1e12:.2f} {lab}: {s and s/1e9:.3f} GHz (Leq {l:.1f} nH, R {r:.1f})")


if __name__ == "__main__" and len(sys.argv) > 1 and sys.argv[1] == "srf":
    main2()
