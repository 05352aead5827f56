"""The parasitics model (pgflow/parasitics.py): exact on the layout it was fitted on, its finger geometry
against Magic's, the device-local resistance on a hand-computed finger, the fit of the device-local
share on a synthetic net, the flow step's outputs, and fail-closed inputs.

The landed layout's extraction (build/gyrator_core_active: both netlists and layout.json) is the
flow's (the `flow` fixture: layout, pex); the flow step `parasitics` writes the model view sch_par and
parasitics.json / .md from it.
"""
from __future__ import annotations

import copy
import json
import math
import shutil
from collections import Counter
from pathlib import Path

import pytest

from pgflow import parasitics as M
from pgflow import postlayout as PL
from pgflow import schpar as S
from pgflow.design import Fet
from pgflow.paths import BUILD, cell_build

ACTIVE = cell_build(S.ACTIVE_CELL)
CORE = BUILD / PL.WRAPPER_CELL
LANDED_FILES = ("layout.json", f"{S.ACTIVE_CELL}.pex.spice", f"{S.ACTIVE_CELL}.pex_rc.spice")


def _ran(flow, *steps):
    for s in steps:
        p = flow.get(s)
        assert p is not None, f"flow step {s} did not run (an earlier step failed)"
        assert p.returncode == 0, f"flow step {s} failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}"


@pytest.fixture(scope="module")
def landed(flow):
    """(committed design's active cell, the landed extraction's parasitics) of the flow's layout."""
    _ran(flow, "layout", "pex")
    d = PL.core_design().active()
    return d, S.from_extraction(ACTIVE, design=d)


# ----------------------------------------------------------------- exact where it was fitted
def test_landed_style_landed_sizes_give_the_extraction_back(landed):
    """Style "landed" with the landed sizes: every net's effective resistances and branches are the
    extraction's (to rounding), the capacitances are the extraction's, and the wells' junctions are
    those of the extraction's view (pgflow/schpar.py junctions)."""
    d, par0 = landed
    lines, par, juncs = M.model(d, "landed", par0, d, ACTIVE / "layout.json")
    assert set(par.nets) == set(par0.nets)
    for net, nr in par.nets.items():
        nr0 = par0.nets[net]
        assert nr.groups == nr0.groups and nr.hub == nr0.hub, net
        assert set(nr.omega) == set(nr0.omega), net
        for k, v in nr0.omega.items():
            assert nr.omega[k] == pytest.approx(v, rel=1e-12), (net, k)
        assert set(nr.branches) == set(nr0.branches), net
        for k, v in nr0.branches.items():
            assert nr.branches[k] == pytest.approx(v, rel=1e-9), (net, k)
    assert par.caps == par0.caps
    want = S.junctions(par0, ACTIVE / "layout.json")
    assert len(juncs) == len(want)
    for a, b in zip(juncs, want):
        assert (a["model"], a["anode"], a["cathode"]) == (b["model"], b["anode"], b["cathode"])
        assert a["area_um2"] == pytest.approx(b["area_um2"], rel=1e-12)
        assert a["perim_um"] == pytest.approx(b["perim_um"], rel=1e-12)


def _geometry(lines, d) -> Counter:
    """{(device, model, ad, pd, as, ps, w, l): fingers} of the signal FETs (no MOS capacitors)."""
    out: Counter = Counter()
    for dl in lines:
        f = d.fets.get(dl.dev)
        if f is None or f.moscap:
            continue
        toks = dl.tail.split()
        kv = {k.lower(): S.PL_number(v) for k, v in (t.split("=", 1) for t in toks[1:])}
        out[(dl.dev, toks[0], *(round(kv[k], 6) for k in ("ad", "pd", "as", "ps", "w", "l")))] += dl.count
    return out


def test_finger_geometry_is_magics(landed):
    """Every finger of every signal FET: the model's ad / pd / as / ps / w / l (the primitive's
    diffusion columns, the generator's parts) are Magic's in the C-only extraction, finger by finger
    (as multisets per device)."""
    d, _ = landed
    ext = _geometry(S.extracted_lines(ACTIVE / f"{S.ACTIVE_CELL}.pex.spice", d), d)
    mod = _geometry(M.device_lines(d), d)
    assert {k[0] for k in ext} == {n for n, f in d.fets.items() if not f.moscap}
    diff = {k: (ext[k], mod[k]) for k in set(ext) | set(mod) if ext[k] != mod[k]}
    assert not diff, diff


# ----------------------------------------------------------------- the device-local resistance
def _fet(w=5.0, l=0.15, nf=1, model="nfet_01v8_lvt") -> Fet:
    return Fet("MX", model, "d", "g", "s", "b", w, l, nf)


def test_device_r_known_answer_one_finger():
    """One nfet finger, W 5 um, L 0.15 um, by hand from the primitive's rules (licon 0.17, licon space
    0.17, licon to gate 0.055, diff enclosure 0.06, mcon 0.17, mcon space 0.19, diff extension 0.25):
    shared column 2 x 0.055 + 0.17 = 0.28, end column max(0.25, 0.055 + 0.17 + 0.06) = 0.285;
    licons per column floor((5 - 0.12 - 0.17) / 0.34) + 1 = 14, mcons floor((5 - 0.17) / 0.36) + 1 = 14;
    length 2 x 0.285 + 0.15 = 0.72; one source and one drain column; 0.72 / 0.34 -> 2 poly contacts.
      column   185 / 14 + 9.3 / 14                 = 13.878571 ohm
      spread   120 x (0.055 + 0.085) / 5            =  3.36
      source, landed: met1 bar 0.125 x 0.72 / 0.29 / 3                        = 0.103448
      drain, landed:  one via 4.5 + met2 bar 0.125 x 0.72 / 0.26 / 3          = 4.615385
      S / D strapped: 4.5 / (2 vias x 1 column) + met2 0.125 x 0.72 / 1 / 12 = 2.2575
      gate:  48.2 x (5 / 0.15) / 3 (landed: one end) or / 12 (strapped: both) + 152 / 2 + 0.125 x 0.72 / 0.26 / 3"""
    f = _fet()
    col, spread = 185 / 14 + 9.3 / 14, 120 * 0.14 / 5
    assert M.device_r(f, "s", "landed") == pytest.approx(col + spread + 0.125 * 0.72 / 0.29 / 3, rel=1e-9)
    assert M.device_r(f, "d", "landed") == pytest.approx(col + spread + 4.5 + 0.125 * 0.72 / 0.26 / 3, rel=1e-9)
    for role in ("s", "d"):
        assert M.device_r(f, role, "strapped") == pytest.approx(col + spread + 4.5 / 2 + 0.125 * 0.72 / 12, rel=1e-9)
    bar = 0.125 * 0.72 / 0.26 / 3
    assert M.device_r(f, "g", "landed") == pytest.approx(48.2 * (5 / 0.15) / 3 + 152 / 2 + bar, rel=1e-9)
    assert M.device_r(f, "g", "strapped") == pytest.approx(48.2 * (5 / 0.15) / 12 + 152 / 2 + bar, rel=1e-9)
    assert M.device_r(f, "b", "landed") == 0.0


def test_device_r_pfet_contacts():
    """The same finger as a pfet: pdc 585 ohm per cut and pdiff 197 ohm / square in the column."""
    f = _fet(model="pfet_01v8_lvt")
    col, spread = 585 / 14 + 9.3 / 14, 197 * 0.14 / 5
    assert M.device_r(f, "s", "landed") == pytest.approx(col + spread + 0.125 * 0.72 / 0.29 / 3, rel=1e-9)


def test_device_r_split_device_is_its_parts_in_parallel():
    """A FET the generator draws in parts (more than MAX_NF fingers): its parts in parallel."""
    f = _fet(w=96 * 5.0, nf=96)
    ps = M.parts(f)
    assert len(ps) > 1 and sum(p.nf for p in ps) == 96 and all(p.w / p.nf == pytest.approx(5.0) for p in ps)
    for role in ("s", "d", "g"):
        want = 1 / sum(1 / M.device_r(p, role, "landed") for p in ps)
        assert M.device_r(f, role, "landed") == pytest.approx(want, rel=1e-12)


def test_strapped_below_landed_for_every_signal_fet():
    """The strapped style's device-local resistance is below the landed one for every signal FET of the
    committed design: drain and gate everywhere, the source wherever it is on a net that carries
    resistance (not a supply or bias line of the generator's RC_IGNORE: the model puts no resistance
    there).  (A landed source is a met1 bar with no via in its device-local part, a strapped one has a
    via per column: on a FET of few columns -- MRB and MSWB, one finger; M6, six 20 um fingers -- the
    strapped source reads a few per cent higher; all three sources sit on vdd / ibb / vss.)"""
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from layout.gyrator_core_active import RC_IGNORE
    d = PL.core_design().active()
    n_s = 0
    for n, f in d.fets.items():
        if f.moscap:
            continue
        roles = ["d", "g"] + (["s"] if f.s.lower() not in RC_IGNORE else [])
        n_s += "s" in roles
        for role in roles:
            a, b = M.device_r(f, role, "landed"), M.device_r(f, role, "strapped")
            assert 0 < b < a, (n, role, a, b)
    assert n_s >= 5          # M2, M5, M9, M4, M3 at least: the common-gate sources among them


def test_strapped_below_landed_one_finger_drain_and_gate():
    """The hand-computed finger: drain and gate lower strapped (two vias per column instead of one per
    drain column; the gate contacted at both ends)."""
    f = _fet()
    for role in ("d", "g"):
        assert M.device_r(f, role, "strapped") < M.device_r(f, role, "landed"), role


@pytest.mark.parametrize("role,style", [("x", "landed"), ("s", "wide")])
def test_device_r_unknown_role_or_style_fails(role, style):
    with pytest.raises(M.ModelError):
        M.device_r(_fet(), role, style)


# ----------------------------------------------------------------- the fit of the device-local share
def _star_net(r: dict) -> S.NetR:
    names = list(r)
    pair = {(a, b): r[a] + r[b] for i, a in enumerate(names) for b in names[i + 1:]}
    return S.net_network(names, pair, "syn")


def test_fit_alpha_keeps_all_when_it_stays_a_network():
    """A star 1 / 1 / 10 ohm whose device-local parts are 0.5 ohm each: all of it is device-local
    (alpha 1) and the core is the star less 0.5 per arm."""
    nr = _star_net({"A": 1.0, "B": 1.0, "C": 10.0})
    alpha, core = M.fit_alpha(nr, {"A": 0.5, "B": 0.5, "C": 0.5})
    assert alpha == 1.0
    assert core[("A", "B")] == pytest.approx(1.0) and core[("A", "C")] == pytest.approx(10.0)
    assert core[("B", "C")] == pytest.approx(10.0)


def test_fit_alpha_largest_step_that_is_a_network():
    """The same star, A's device-local part 2.1 ohm (more than its 1 ohm arm): taking alpha x 2.1 off
    leaves R_AB = 2 - 2.1 alpha, R_AC = 11 - 2.1 alpha, R_BC = 11, a network while R_AB + R_AC > R_BC,
    i.e. alpha < 1 / 2.1 = 0.476: the fit is the largest step below it, 0.45 (0.5 is none)."""
    nr = _star_net({"A": 1.0, "B": 1.0, "C": 10.0})
    loc = {"A": 2.1, "B": 0.0, "C": 0.0}
    alpha, core = M.fit_alpha(nr, loc)
    assert alpha == pytest.approx(0.45)
    assert core[("A", "B")] == pytest.approx(2 - 2.1 * 0.45)
    assert M._core(nr, loc, 0.5) is None and M._core(nr, loc, 0.45) is not None


# ----------------------------------------------------------------- fail closed
def test_a_device_not_in_the_landed_layout_fails(landed):
    """A design with a FET the landed layout does not have: no fit of its parasitics."""
    d, par0 = landed
    d2 = copy.deepcopy(d)
    d2.fets["MNEW"] = Fet("MNEW", "nfet_01v8_lvt", "v1", "g1", "vss", "vss", 10.0, 0.15, 2)
    with pytest.raises(M.ModelError, match="MNEW"):
        M.model(d2, "strapped", par0, d, ACTIVE / "layout.json")


def test_a_renamed_device_fails(landed):
    """A landed terminal (M2's source on v1) whose device the design no longer has."""
    d, par0 = landed
    d2 = copy.deepcopy(d)
    d2.fets["M2X"] = d2.fets.pop("M2")
    with pytest.raises(M.ModelError):
        M.model(d2, "strapped", par0, d, ACTIVE / "layout.json")


def test_a_terminal_moved_to_another_net_fails(landed):
    d, par0 = landed
    d2 = copy.deepcopy(d)
    d2.fets["M2"].s = "v3"
    with pytest.raises(M.ModelError, match="another net"):
        M.model(d2, "strapped", par0, d, ACTIVE / "layout.json")


def _copy_landed(tmp_path: Path) -> Path:
    dst = tmp_path / "landed"
    dst.mkdir()
    for f in LANDED_FILES:
        shutil.copy2(ACTIVE / f, dst / f)
    return dst


def _garble(path: Path, old: str, new: str) -> None:
    t = path.read_text()
    assert old in t, f"garble anchor {old!r} not in {path.name}"
    path.write_text(t.replace(old, new, 1))


def _first_resistor(text: str) -> str:
    sub = [ln for ln in text.splitlines() if ln[:1] in "Rr" and len(ln.split()) >= 4]
    assert sub, "no resistor line"
    return sub[0]


@pytest.mark.parametrize("how", ["no_layout_json", "layout_json_unparsable", "no_c_extraction",
                                 "no_rc_extraction", "rc_value_garbled", "c_value_garbled",
                                 "well_member_unknown", "no_wells"])
def test_main_fails_closed_on_a_garbled_or_missing_input(landed, tmp_path, how):
    """python -m pgflow.parasitics --landed <a copy>: each input removed or garbled exits 1 and writes
    nothing."""
    b = _copy_landed(tmp_path)
    lj, c, rc = (b / f for f in LANDED_FILES)
    if how == "no_layout_json":
        lj.unlink()
    elif how == "layout_json_unparsable":
        lj.write_text(lj.read_text()[:-40])
    elif how == "no_c_extraction":
        c.unlink()
    elif how == "no_rc_extraction":
        rc.unlink()
    elif how == "rc_value_garbled":
        ln = _first_resistor(rc.read_text())
        toks = ln.split()
        _garble(rc, ln, " ".join([*toks[:3], "x" + toks[3], *toks[4:]]))
    elif how == "c_value_garbled":
        ln = next(x for x in c.read_text().splitlines() if x[:1] in "Cc" and len(x.split()) >= 4)
        toks = ln.split()
        _garble(c, ln, " ".join([*toks[:3], "-" + toks[3], *toks[4:]]))
    elif how == "well_member_unknown":
        d = json.loads(lj.read_text())
        d["wells"][0]["member"] = "MNONE"
        lj.write_text(json.dumps(d))
    else:
        d = json.loads(lj.read_text())
        d["wells"] = []
        lj.write_text(json.dumps(d))
    outs = [tmp_path / "v.spice", tmp_path / "p.json", tmp_path / "p.md"]
    rc_ = M.main(["--landed", str(b), "--out", str(outs[0]), "--json", str(outs[1]), "--md", str(outs[2])])
    assert rc_ == 1
    assert not any(p.exists() for p in outs)


def test_main_on_an_intact_copy_writes_the_view(landed, tmp_path):
    """The same call on an intact copy exits 0 (the garbles above are what fails)."""
    b = _copy_landed(tmp_path)
    outs = [tmp_path / "v.spice", tmp_path / "p.json", tmp_path / "p.md"]
    assert M.main(["--landed", str(b), "--out", str(outs[0]), "--json", str(outs[1]), "--md", str(outs[2])]) == 0
    assert all(p.is_file() for p in outs)


# ----------------------------------------------------------------- the flow step's outputs
def test_flow_writes_the_model_view_and_its_report(flow):
    """`parasitics` (make schpar): the wrapped view sch_par (the active cell instanced as XACTIVE, its
    parasitics model in the target style), parasitics.json with the star resistance of every sensitive
    terminal landed against the style (the common-gate sources M2.s and M5.s, every gate on a resistive
    net, the coupling capacitors' plates, the port) and the capacitance per signal net, and the table."""
    _ran(flow, "parasitics")
    view = CORE / f"{PL.WRAPPER_CELL}.sch_par.spice"
    text = view.read_text().lower()
    assert "\nxactive " in text and f"style {M.TARGET_STYLE}" in text
    data = json.loads((CORE / "parasitics.json").read_text())
    assert data["style"] == M.TARGET_STYLE == "strapped"
    rows = {r["terminal"]: r for r in data["terminals"]}
    d = PL.core_design().active()
    want = {"M2.s", "M5.s", "pin in"} | {f"{n}.{r}" for n in d.caps for r in ("top", "bottom")}
    want |= {f"{n}.g" for n, f in d.fets.items() if not f.moscap and f.g.lower() in data["model"]["nets"]}
    assert want <= set(rows), want - set(rows)
    assert [r["what"] for r in data["terminals"][:2]] == ["common-gate source"] * 2
    for t in ("M2.s", "M5.s"):
        assert 0 < rows[t]["style_ohm"] < rows[t]["landed_ohm"], rows[t]
    for r in rows.values():
        assert math.isfinite(r["landed_ohm"]) and math.isfinite(r["style_ohm"]) and r["style_ohm"] > 0, r
    for net in ("v1", "v2", "v3", "g1", "g6", "in"):
        c = data["nets"][net]
        assert 0 < c["c_rails_F"] <= c["c_total_F"] < 2e-12, (net, c)
    md = (CORE / "parasitics.md").read_text()
    assert "| M2.s | v1 | common-gate source |" in md and "| pin in | in | port landing |" in md
