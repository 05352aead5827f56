"""Design variants tried in study C (each a sim_c.Design); `get(name)`."""
from __future__ import annotations

import copy

from analysis.redesign.b import core_b
from analysis.redesign.c import core_c
from analysis.redesign.c.sim_c import Design


def v_b() -> Design:
    """Study B exactly (ideal couplings/resistors, 20 pF bypass at the bench)."""
    return Design(name="b", fets=copy.deepcopy(core_b.FETS), rs1=1e-3, rs2=1e-3,
                  passives={k: (*v, "ideal") for k, v in core_b.PASSIVES.items()},
                  bias=copy.deepcopy(core_b.BIAS), pins=core_b.PINS, bench_bypass=True,
                  band_pins={1: {"bandn": "vdd"}, 2: {"bandn": 0}})


# the first study-C realisation (study B's sizes, bypass inside the core as MOS caps, MiM couplings,
# xhigh_po resistors, study B's pfet band switch): frozen here, the exploration variants build on it
BASE_FETS = {**copy.deepcopy(core_b.FETS),
             "MCB2": (core_c.NFET, "vss", "vb2", "vss", "vss", 700.0, 4.0, 70),
             "MCBP": (core_c.PFET_L, "vdd", "vbp", "vdd", "vdd", 1000.0, 4.0, 100)}
BASE_PASSIVES = {k: (*v, "mim" if k.startswith("CC") else "xhpo") for k, v in core_b.PASSIVES.items()}
BASE_PASSIVES = {k: (v[0], v[1], 5e-12, v[3]) if k.startswith("CC") else v for k, v in BASE_PASSIVES.items()}


def v_c() -> Design:
    return Design(name="c", fets=copy.deepcopy(BASE_FETS), passives=copy.deepcopy(BASE_PASSIVES), rs1=1e-3, rs2=1e-3,
                  bias=copy.deepcopy(core_b.BIAS), pins=core_b.PINS, extra_bias=[],
                  band_pins={1: {"bandn": "vdd"}, 2: {"bandn": 0}})


REGISTRY = {"b": v_b, "c": v_c, "final": lambda: Design(name="final")}


def get(name: str) -> Design:
    d = REGISTRY[name]()
    d.name = name
    return d


# ---------------------------------------------------------------- band 2 by an nfet switch
NREF_BENCH = "sky130_fd_pr__nfet_01v8"


def nswitch_band(d: Design, i_ref: float = 40e-6, w_sw: float = 2.0, cbyp_w: float = 500.0) -> Design:
    """Band 2 = MPIB (gate on its own line vbpb) fed from an in-core diode MRB (one finger of MPIB)
    whose reference current runs through the nfet switch MSWB (gate = pin band) to the pin ibb,
    where the bench's bias emulation sinks i_ref (an ideal current into a one-finger nfet mirror).
    Band 1: MSWB off, MRB carries no current, vbpb rises to vdd, MPIB is off."""
    f = d.fets
    f.pop("MPSW", None)
    m = f["MPIB"]
    f["MPIB"] = (m[0], "in", "vbpb", "vdd", "vdd", *m[5:])
    wf = m[5] / m[7]
    f["MRB"] = (m[0], "vbpb", "vbpb", "vdd", "vdd", wf, m[6], 1)
    f["MSWB"] = (core_c.NFET, "vbpb", "band", "ibb", "vss", w_sw, 0.15, 1)
    f["MCBB"] = (core_c.PFET_L, "vdd", "vbpb", "vdd", "vdd", cbyp_w, 4.0, int(cbyp_w / 10))
    d.pins = tuple(p for p in d.pins if p != "bandn") + ("band", "ibb")
    d.band_pins = {1: {"band": 0}, 2: {"band": "vdd"}}
    d.extra_bias = d.extra_bias + [
        "* band-2 reference: ideal current into a one-finger nfet mirror whose output sinks pin ibb",
        f"IREFB vddb nrefb {i_ref:g}", f"XRNB nrefb nrefb 0 0 {NREF_BENCH} L=0.5 W=4 nf=1",
        f"XMNB ibb nrefb 0 0 {NREF_BENCH} L=0.5 W=4 nf=1"]
    return d


def v_c2() -> Design:
    d = v_c()
    d.name = "c2"
    return nswitch_band(d)


REGISTRY["c2"] = v_c2


# ---------------------------------------------------------------- exploration helpers
def setw(d: Design, name: str, w=None, l=None, nf=None, scale_w_with_l=False):
    m = list(d.fets[name])
    if l is not None:
        if scale_w_with_l and w is None:
            m[5] = round(m[5] * l / m[6], 2)
        m[6] = l
    if w is not None:
        m[5] = w
    if nf is not None:
        m[7] = nf
    d.fets[name] = tuple(m)
    return d


def set_alpha(d: Design, alpha: float, total: float = 500e3):
    """Port divider: g9 = alpha V(in) + (1 - alpha) VDD."""
    a, b, _, k = d.passives["RT9"]
    d.passives["RT9"] = (a, b, total * (1 - alpha), k)
    a, b, _, k = d.passives["RU9"]
    d.passives["RU9"] = (a, b, total * alpha, k)
    return d


def v_x1():   # port divider alpha 0.5 (port DC lower: more VSD for MPI at 1.62 V)
    return set_alpha(v_c2(), 0.5)


def v_x2():   # pfet mirror L 0.5 (W scaled): port current less VSD-dependent
    d = v_c2()
    for n in ("MP2", "MPI", "MPIB", "MRB"):
        setw(d, n, l=0.5, scale_w_with_l=True)
    return d


def v_x3():
    d = set_alpha(v_c2(), 0.5)
    for n in ("MP2", "MPI", "MPIB", "MRB"):
        setw(d, n, l=0.5, scale_w_with_l=True)
    return d


REGISTRY.update(x1=v_x1, x2=v_x2, x3=v_x3)


def _x(base, *mods):
    def f():
        d = base()
        for m in mods:
            m(d)
        return d
    return f


def _ibb(i):
    def m(d):
        d.extra_bias = [f"IREFB vddb nrefb {i:g}" if ln.startswith("IREFB ") else ln for ln in d.extra_bias]
    return m


REGISTRY.update(
    y_ib55=_x(v_x2, _ibb(55e-6)),
    y_m5w20=_x(v_x2, lambda d: setw(d, "M5", w=20.0, nf=5)),
    y_m69w80=_x(v_x2, lambda d: setw(d, "M6", w=80.0, nf=16), lambda d: setw(d, "M9", w=80.0, nf=16)),
    y_m3w180=_x(v_x2, lambda d: setw(d, "M3", w=180.0, nf=36)),
    y_m4w32=_x(v_x2, lambda d: setw(d, "M4", w=32.0, nf=8)),
    y_mp2w70=_x(v_x2, lambda d: setw(d, "MP2", w=100.0, nf=14)),
)
REGISTRY.update(
    z1=_x(v_x2, lambda d: setw(d, "M3", w=240.0, nf=48)),
    z2=_x(v_x2, lambda d: setw(d, "M4", w=96.0, nf=24)),
    z3=_x(v_x2, lambda d: setw(d, "M7", w=480.0, nf=96)),
    z4=_x(v_x2, lambda d: setw(d, "M2", l=0.15)),
    z5=_x(v_x2, lambda d: setw(d, "M2", w=180.0, nf=36)),
    z6=_x(v_x2, lambda d: setw(d, "M3", w=240.0, nf=48), lambda d: setw(d, "M4", w=96.0, nf=24)),
)


def _bias(**kw):
    def m(d):
        d.bias.update(kw)
    return m


_w1 = [lambda d: setw(d, "M3", w=240.0, nf=48), lambda d: setw(d, "M7", w=480.0, nf=96),
       lambda d: setw(d, "M4", w=96.0, nf=24)]
REGISTRY.update(
    w1=_x(v_x2, *_w1),
    w2=_x(v_x2, *_w1, _ibb(55e-6)),
    w3=_x(v_x2, *_w1, _bias(I6=500e-6)),
    w4=_x(v_x2, *_w1, _bias(IMP2=900e-6)),
)


def _mp2(nf):
    def m(d):
        f = d.fets["MP2"]
        wf = f[5] / f[7]
        setw(d, "MP2", w=round(wf * nf, 2), nf=nf)
        d.bias["IMP2"] = 40e-6 * nf
    return m


REGISTRY.update(
    w5=_x(v_x2, *_w1, _bias(I6=500e-6), _mp2(23)),
    w6=_x(v_x2, *_w1, _bias(I6=400e-6), _mp2(26)),
    w7=_x(v_x2, *_w1, _bias(I6=500e-6)),
)


def split_port(nf_port: int, nf_e: int):
    """Most of M7's DC current enters at e (M4's source) from MPE: the port keeps a small MPI
    (less port capacitance, and MPE has ~1.3 V of VSD: its current no longer follows VDD);
    band 2's MPIB feeds e as well."""
    def m(d):
        f = d.fets["MPI"]
        wf = f[5] / f[7]
        d.fets["MPI"] = (f[0], "in", f[2], f[3], f[4], round(wf * nf_port, 2), f[6], nf_port)
        d.fets["MPE"] = (f[0], "e", f[2], f[3], f[4], round(wf * nf_e, 2), f[6], nf_e)
        b = d.fets["MPIB"]
        d.fets["MPIB"] = (b[0], "e", *b[2:])
    return m


_w3 = [*_w1, _bias(I6=500e-6)]
REGISTRY.update(
    e1=_x(v_x2, *_w3, split_port(12, 26)),
    e2=_x(v_x2, *_w3, split_port(12, 26), lambda d: setw(d, "M4", w=32.0, nf=8)),
    e3=_x(v_x2, *_w3, split_port(8, 30), lambda d: setw(d, "M4", w=32.0, nf=8)),
)


def _band_to_e(d):
    b = d.fets["MPIB"]
    d.fets["MPIB"] = (b[0], "e", *b[2:])


REGISTRY.update(
    f1=_x(v_c2, _band_to_e),
    f2=_x(v_c2, _band_to_e, lambda d: setw(d, "M3", w=180.0, nf=36)),
    f3=_x(v_c2, _band_to_e, lambda d: setw(d, "M7", w=480.0, nf=96)),
    f4=_x(v_c2, _band_to_e, lambda d: setw(d, "M3", w=180.0, nf=36), lambda d: setw(d, "M7", w=480.0, nf=96)),
)
_f3 = [_band_to_e, lambda d: setw(d, "M7", w=480.0, nf=96)]
REGISTRY.update(
    g4=_x(v_c2, *_f3, _ibb(30e-6)),
    g1=_x(v_c2, *_f3, _ibb(30e-6), lambda d: setw(d, "M7", w=640.0, nf=128)),
    g2=_x(v_c2, *_f3, _ibb(30e-6), lambda d: setw(d, "M7", w=800.0, nf=160)),
    g3=_x(v_c2, *_f3, _ibb(30e-6), _bias(I1=700e-6)),
)


def _l05(*names):
    def m(d):
        for n in names:
            setw(d, n, l=0.5, scale_w_with_l=True)
    return m


_h = [*_f3, _ibb(30e-6), _l05("MP2", "MPIB", "MRB")]
REGISTRY.update(
    h1=_x(v_c2, *_h, _bias(V1_LEVEL=0.45)),
    h2=_x(v_c2, *_h),
    h3=_x(v_c2, *_h, _bias(V1_LEVEL=0.45), lambda d: setw(d, "M7", w=640.0, nf=128)),
    h4=_x(v_c2, *_h, _bias(V1_LEVEL=0.45), _ibb(36e-6)),
)
REGISTRY.update(
    d1=_x(v_c2, *_f3, _ibb(30e-6), _l05("MPIB", "MRB")),
    d2=_x(v_c2, *_f3, _ibb(25e-6), _l05("MPIB", "MRB")),
)


def _split(nf_port, nf_e):
    def m(d):
        f = d.fets["MPI"]
        wf = f[5] / f[7]
        d.fets["MPI"] = (f[0], "in", f[2], f[3], f[4], round(wf * nf_port, 2), f[6], nf_port)
        d.fets["MPE"] = (f[0], "e", f[2], f[3], f[4], round(wf * nf_e, 2), f[6], nf_e)
    return m


REGISTRY.update(
    k1=_x(v_c2, *_f3, _ibb(30e-6), _l05("MPIB", "MRB"), _split(8, 20)),
    k2=_x(v_c2, *_f3, _ibb(30e-6), _l05("MPIB", "MRB"), _split(14, 16)),
)
REGISTRY.update(
    d3=_x(v_c2, *_f3, _ibb(25e-6), _l05("MPIB", "MRB"), _bias(I6=550e-6)),
)


def _tau2(t):
    def m(d):
        d.tau2 = t
    return m


_d3 = [*_f3, _ibb(25e-6), _l05("MPIB", "MRB"), _bias(I6=550e-6)]
REGISTRY.update(
    d4=_x(v_c2, *_d3, _tau2(100e-12)),
    d5=_x(v_c2, *_d3, _tau2(100e-12), _ibb(32e-6), lambda d: setw(d, "MPI", w=160.0, nf=32)),
)
REGISTRY.update(
    d6=_x(v_c2, *_d3, _tau2(100e-12), _ibb(36e-6), lambda d: setw(d, "MPI", w=160.0, nf=32)),
)


def _rs2(r):
    def m(d):
        d.rs2 = r
        d.tau2 = 0.0
    return m


REGISTRY.update(
    d7=_x(v_c2, *_d3, _rs2(400.0), _ibb(46e-6), lambda d: setw(d, "MPI", w=130.0, nf=26)),
)
_d7 = [*_d3, _rs2(400.0), _ibb(46e-6), lambda d: setw(d, "MPI", w=130.0, nf=26)]
REGISTRY.update(
    d8=_x(v_c2, *_d7, _rs2(700.0)),
    d9=_x(v_c2, *_d7, _ibb(50e-6)),
)
REGISTRY.update(
    d10=_x(v_c2, *_d7, _rs2(550.0)),
)
REGISTRY.update(
    d11=_x(v_c2, *_d7, _ibb(50e-6), _bias(I6=520e-6)),
)


def _d12():
    d = Design(name="d12")
    d.rs2 = 470.0
    return d


REGISTRY["d12"] = _d12
