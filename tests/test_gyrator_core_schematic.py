"""gyrator_core schematic (xschem/gen_gyrator_core.py -> xschem/gyrator_core.sch/.sym), the redesigned core
(study C, analysis/redesign/c/core_c.py: the final sizes, nets, pins and realisations).

* the committed .sch/.sym are byte-equal to a fresh generation from design/gyrator_core.yaml;
* the schematic holds kit devices, pins, wires and labels only (no ideal element); every signal net
  is drawn with wires and named once (labels only on supplies and bias/control pins); the drawing
  check refuses a planted open, short, wire through a device, overlapping devices, and a yaml device
  the placement does not place;
* the yaml schema: value-sized passives (MiM from F or a subckt parameter, xhigh_po from ohm, a
  res_high_po_<w> from ohm and its model: RS2), the old list forms of design/gyrator_core_v1.yaml
  still load; the sizing constants are the kit model's; the yaml is study C's core entry by entry;
* the xschem LVS netlist (lvs_netlist 1) and simulation netlist (lvs_netlist 0), finished by the
  generator, hold exactly the yaml devices with the yaml nets and values (expectations built here
  from the yaml, independently of the generator's own checker); the checker fails on each planted
  netlist fault and passes a rewrite inside its tolerance;
* the symbol's pin order is the yaml order and an instance carries c1 / c2;
* ngspice on the sim netlist: the C1 / C2 MiM element capacitance equals the subckt parameter within
  0.1 % at two values, `alter` of that element gives the same Zin as the parameter (1e-6), fixed MiMs
  within 0.1 %, each resistor (xhigh_po, and RS2 as res_high_po_2p85) within 1 % of its yaml value at
  tt 27 C, and the operating point's Idd in band 1 and band 2 within 5 % of study C's own netlist
  (analysis/redesign/c/core_c.spice) in study C's bench (its bias emulation, band-2 reference and
  .nodeset); each gate with a planted case just past its limit (fails) and one just inside (passes);
* `python xschem/gen_gyrator_core.py --netlist` (make netlist) writes both netlists and refuses a
  stale committed schematic.
Test inputs live in tests/cases/: core_passives.spice, core_op_vs_study_b.spice (now against study C: the
file name is historical), one file per planted
netlist fault (netlist_fault_*.py) or tolerated rewrite (netlist_ok_*.py), the drawing faults
(sch_route_open.py, sch_route_short.py, sch_route_through_device.py, sch_devices_overlap.py,
yaml_device_unplaced.py), the stale schematic
(sch_stale_c1_w.py) and the symbol bench (sym_bench.py).
No test skips: a missing kit or tool fails with "nokit".
"""
from __future__ import annotations

import importlib
import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from pgflow import design as pdesign  # noqa: E402
from pgflow import netlist, ngspice, paths  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402
from pgflow.xschem import fresh_run_dir, netlist_sch  # noqa: E402

sys.path.insert(0, str(REPO / "tests" / "cases"))
import sch_devices_overlap  # noqa: E402
import sch_route_open  # noqa: E402
import sch_route_short  # noqa: E402
import sch_route_through_device  # noqa: E402
import sch_stale_c1_w  # noqa: E402
import sym_bench  # noqa: E402
import yaml_device_unplaced  # noqa: E402
from _decks import render  # noqa: E402

CELL = "gyrator_core"
YAML = REPO / "design" / f"{CELL}.yaml"
YAML_V1 = REPO / "design" / f"{CELL}_v1.yaml"
SCH = REPO / "xschem" / f"{CELL}.sch"
SYM = REPO / "xschem" / f"{CELL}.sym"
GEN = REPO / "xschem" / f"gen_{CELL}.py"
TB = BUILD / CELL / "test_schematic"          # this module's run folders live under here

FET_SIM = {"ad": "'int((nf+1)/2) * W/nf * 0.29'", "pd": "'2*int((nf+1)/2) * (W/nf + 0.29)'",
           "as": "'int((nf+2)/2) * W/nf * 0.29'", "ps": "'2*int((nf+2)/2) * (W/nf + 0.29)'",
           "nrd": "'0.29 / W'", "nrs": "'0.29 / W'", "sa": "0", "sb": "0", "sd": "0"}
ALLOWED_SYMBOLS = {f"sky130_fd_pr/{m}.sym" for m in
                   ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "cap_mim_m3_1", "res_xhigh_po_0p35",
                    "res_high_po_2p85")}
ALLOWED_SYMBOLS |= {"devices/ipin.sym", "devices/iopin.sym", "devices/lab_pin.sym", "devices/lab_wire.sym"}
NAME_SYMBOLS = ("devices/ipin.sym", "devices/iopin.sym", "devices/lab_pin.sym", "devices/lab_wire.sym")

# ---- gates (limits never change; each has a planted case just past and just inside)
MIM_REL_TOL = 1e-3       # MiM element capacitance vs its value / parameter
RES_REL_TOL = 1e-2       # resistance (xhigh_po, high_po) vs its yaml ohm
ZIN_REL_TOL = 1e-6       # Zin with `alter` of the MiM elements vs Zin with the parameters
IDD_REL_TOL = 0.05       # operating-point Idd vs study C's in the same bench
PAST, INSIDE = 1.05, 0.95  # planted cases at 1.05x and 0.95x of a limit

#: the second parameter point (the first is the yaml default); benches loop C1 / C2 by alter
C1_B, C2_B = 1.3e-12, 0.45e-12
#: ngspice element paths of C1's and C2's capacitance under an instance XDUT (kit subckt element c1)
ALTER_C1, ALTER_C2 = "c.xdut.xc1.c1", "c.xdut.xc2.c1"


def within(measured: float, want: float, rel: float) -> bool:
    return abs(measured / want - 1.0) <= rel


def _gen_module():
    spec = importlib.util.spec_from_file_location("gen_gyrator_core", GEN)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod          # dataclasses resolve annotations through sys.modules
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def kit():
    missing = [str(p) for p in (paths.XSCHEMRC, paths.SPICE_LIB) if not p.is_file()]
    missing += [t for t in ("xschem", ngspice.NGSPICE) if shutil.which(t) is None]
    if missing:
        pytest.fail("nokit: missing " + ", ".join(missing), pytrace=False)
    return paths.KIT


@pytest.fixture(scope="module")
def ydesign():
    return yaml.safe_load(YAML.read_text())


@pytest.fixture(scope="module")
def gen():
    return _gen_module()


# ------------------------------------------------------------------ expectations from the yaml
def mim_side(c: float) -> float:
    """Square cap_mim_m3_1 side for C: C = 2 fF/um2 (W + 0.15)^2, on 0.01 um (independent arithmetic)."""
    return round(math.sqrt(c / 2e-15) - 0.15, 2)


def xhpo_l(ohm: float) -> float:
    """res_xhigh_po_0p35 length: R = 2 * 188.2 / (we + 1.41) + 2000 (L - 0.0592) / we, on 0.01 um."""
    we = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    return round((ohm - 2 * 188.2 / (we + 1.41)) * we / 2000 + 0.0592, 2)


def hpo_2p85_l(ohm: float) -> float:
    """res_high_po_2p85 length: R = 345.8312 / (we + 0.1558) + 325 (L + 0.247) / we x (1 + tc1 dT + tc2 dT^2),
    we = 2.85 - 0.001, tc1 0.514e-3, tc2 0.122e-5, dT = 27 - 30 C; on 0.01 um."""
    we = 2.849
    k = 1 + 0.514e-3 * -3 + 0.122e-5 * 9
    return round((ohm - 345.8312 / (we + 0.1558)) * we / (325 * k) - 0.247, 2)


RES_L = {"res_xhigh_po_0p35": xhpo_l, "res_high_po_2p85": hpo_2p85_l}


def res_model(r: dict) -> str:
    return r.get("model", "res_xhigh_po_0p35")


def expected(y, lvs: bool) -> dict[str, tuple[list[str], str, dict]]:
    """Instance name (upper) -> (nets, model, params) as the finished netlist must carry them."""
    out = {}
    for n, (model, d, g, s, b, w, l, nf) in y["devices"].items():
        p = {"l": l, "w": w, "nf": nf, "m": 1}
        if not lvs:
            p |= {"mult": 1, **FET_SIM}
        out["X" + n.upper()] = ([d, g, s, b], f"sky130_fd_pr__{model}", p)
    for n, c in y["capacitors"].items():
        v = c["value"]
        if isinstance(v, str) and not lvs:
            side = f"'sqrt({v}/2e-15)-0.15'"
            p = {"w": side, "l": side, "m": 1, "mf": 1}
        else:
            side = mim_side(y["parameters"][v] if isinstance(v, str) else v)
            p = {"w": side, "l": side, "m": 1} | ({} if lvs else {"mf": 1})
        out["X" + n.upper()] = ([c["top"], c["bottom"]], "sky130_fd_pr__cap_mim_m3_1", p)
    for n, r in y["resistors"].items():
        out["X" + n.upper()] = ([r["a"], r["b"], "vss"], f"sky130_fd_pr__{res_model(r)}",
                                {"l": RES_L[res_model(r)](r["ohm"]), "mult": 1, "m": 1})
    return out


def parse_line(line: str) -> tuple[str, list[str], str, dict[str, str]]:
    """'XM1 a b c d model k=v k='x y'' -> (name, nets, model, {k: v})."""
    toks = re.findall(r"\S+?='[^']*'|\S+", line)
    pos = [t for t in toks if "=" not in t]
    par = dict(t.split("=", 1) for t in toks if "=" in t)
    return pos[0], pos[1:-1], pos[-1], {k.lower(): v for k, v in par.items()}


def same_value(got: str, want) -> bool:
    if isinstance(want, str):
        return got == want
    try:
        return math.isclose(float(got), float(want), rel_tol=1e-12, abs_tol=0.0)
    except ValueError:
        return False


def assert_netlist_is_yaml(spice: Path, y, lvs: bool) -> netlist.Subckt:
    text = spice.read_text()
    assert "IS MISSING" not in text
    blocks = netlist.subckts(text)
    assert [b.name for b in blocks] == [CELL], [b.name for b in blocks]
    sub = blocks[0]
    assert sub.ports == y["pins"]
    pars = "" if lvs else "".join(f" {k}={float(v):g}" for k, v in y["parameters"].items())
    assert [ln for ln in text.splitlines() if ln.startswith(".subckt")] == \
        [f".subckt {CELL} {' '.join(y['pins'])}{pars}"]
    want = expected(y, lvs)
    got = {}
    for ln in sub.lines:
        name, nets, model, par = parse_line(ln)
        assert name[0].upper() == "X", f"element that is not a kit device instance: {ln}"
        assert name.upper() not in got, f"repeated: {ln}"
        got[name.upper()] = (nets, model, par)
    assert sorted(got) == sorted(want)
    for k, (nets, model, par) in want.items():
        gnets, gmodel, gpar = got[k]
        assert gnets == nets, f"{k}: {gnets} != {nets}"
        assert gmodel == model, f"{k}: {gmodel} != {model}"
        assert sorted(gpar) == sorted(par), f"{k}: {sorted(gpar)} != {sorted(par)}"
        for p, v in par.items():
            assert same_value(gpar[p], v), f"{k}: {p}={gpar[p]} != {v}"
    return sub


# ------------------------------------------------------------------ yaml schema and sizing
def test_v1_yaml_still_loads_in_the_old_schema():
    d = pdesign.load(YAML_V1)
    assert d.cell and d.fets and d.caps and d.res and not d.params
    c = next(iter(d.caps.values()))
    r = next(iter(d.res.values()))
    assert c.value is None and c.param is None and c.w > 0 and c.l > 0
    assert r.ohm is None and r.l > 0


def test_yaml_value_forms(ydesign):
    d = pdesign.load(YAML)
    assert d.params == {k: float(v) for k, v in ydesign["parameters"].items()}
    for n, c in ydesign["capacitors"].items():
        cap = d.caps[n]
        v = c["value"]
        if isinstance(v, str):
            assert cap.param == v and cap.value == float(ydesign["parameters"][v])
        else:
            assert cap.param is None and cap.value == float(v)
        assert cap.w == cap.l == mim_side(cap.value)
    for n, r in ydesign["resistors"].items():
        assert d.res[n].ohm == float(r["ohm"]) and d.res[n].model == res_model(r)
        assert d.res[n].l == RES_L[res_model(r)](float(r["ohm"]))
    assert d.res["RS2"].model == "res_high_po_2p85" and d.res["RS2"].l == 2.25
    mos = [f.name for f in d.fets.values() if f.moscap]
    assert sorted(mos) == ["MCB2", "MCBB", "MCBP"], mos


# the changes the layout (issue 7) made to study C's core, each with its reason:
#   MPIB W 114.29 -> 114.24: W / nf on the 5 nm grid (LVS compares W exactly), 16 x 7.14 = MRB's
#        finger, so the band-2 mirror is exactly 1:16;
#   CC1, CC6 plates swapped (bottom plate, which carries the ~57 fF substrate parasitic that the kit
#        model leaves out, on v3 / v1 instead of g1 / g6): 50 fF on g1 or g6 took the Leq change over
#        the C2 span from 3.5 to 10 % (analysis/attempts/leq_shift_c2_pct.md)
LAYOUT_CHANGES = {"MPIB": {"w": 114.24}, "CC1": {"plates_swapped": True}, "CC6": {"plates_swapped": True}}


def test_yaml_is_study_c():
    """design/gyrator_core.yaml is study C's final core (analysis/redesign/c/core_c.py) but for
    LAYOUT_CHANGES, entry by entry:
    pins, every FET (model, nets, W, L, nf), every coupling (top, bottom, value), every bias resistor
    (nets, ohm), C1 / C2 on v2-v1 / v2-c2s with RS2 = core_c.RS2_OHM from c2s to v3."""
    from analysis.redesign.c import core_c
    d = pdesign.load(YAML)
    assert tuple(d.pins) == core_c.PINS
    assert sorted(d.fets) == sorted(core_c.FETS)
    for n, (model, dn, g, s, b, w, l, nf) in core_c.FETS.items():
        w = LAYOUT_CHANGES.get(n, {}).get("w", w)
        f = d.fets[n]
        assert ("sky130_fd_pr__" + f.model, f.d, f.g, f.s, f.b, f.w, f.l, f.nf) == (model, dn, g, s, b, w, l, nf), n
    assert sorted([*d.caps, *d.res]) == sorted([*core_c.PASSIVES, "C1", "C2", "RS2"])
    for n, (a, b, v, kind) in core_c.PASSIVES.items():
        if kind == "mim":
            c = d.caps[n]
            if LAYOUT_CHANGES.get(n, {}).get("plates_swapped"):
                a, b = b, a
            assert (c.top, c.bottom, c.value, c.param) == (a, b, v, None), n
        else:
            r = d.res[n]
            assert (r.a, r.b, r.ohm, r.model) == (a, b, v, "res_xhigh_po_0p35"), n
    assert (d.caps["C1"].top, d.caps["C1"].bottom, d.caps["C1"].param) == ("v2", "v1", "c1")
    assert (d.caps["C2"].top, d.caps["C2"].bottom, d.caps["C2"].param) == ("v2", "c2s", "c2")
    r = d.res["RS2"]
    assert {r.a, r.b} == {"c2s", "v3"} and r.ohm == core_c.RS2_OHM


def test_resistor_model_forms():
    """The value-sized resistor with a model: a value the model cannot reach above its lmin (0.5 um),
    or an unknown model, raises; the default model stays res_xhigh_po_0p35."""
    d = fresh_run_dir(TB / "yaml_res")
    y = yaml.safe_load(YAML.read_text())
    assert pdesign.res_length("res_high_po_2p85", 400.0) == 2.25
    assert pdesign.res_length("res_xhigh_po_0p35", 200e3) == pdesign.xhpo_length(200e3)
    with pytest.raises(ValueError, match="lmin"):
        pdesign.res_length("res_xhigh_po_0p35", 400.0)
    y["resistors"]["RS2"] = {"a": "c2s", "b": "v3", "ohm": 150.0, "model": "res_high_po_2p85"}   # below the head + lmin
    y["resistors"]["RB1"] = {"a": "vbn1", "b": "g1", "ohm": 200e3, "model": "res_bogus_po"}
    p = d / "bad.yaml"
    p.write_text(yaml.safe_dump(y, sort_keys=False))
    with pytest.raises(ValueError) as e:
        pdesign.load(p)
    assert "RS2" in str(e.value) and "lmin" in str(e.value) and "RB1" in str(e.value) and "res_bogus_po" in str(e.value)


def test_yaml_bad_forms_raise(tmp_path_factory):
    d = fresh_run_dir(TB / "yaml_bad")
    y = yaml.safe_load(YAML.read_text())
    y["capacitors"]["C1"] = {"top": "v2", "bottom": "v1", "value": "c7"}      # no such parameter
    y["resistors"]["RB1"] = {"a": "vbn1", "b": "g1", "L": 27}                # wrong key
    p = d / "bad.yaml"
    p.write_text(yaml.safe_dump(y, sort_keys=False))
    with pytest.raises(ValueError) as e:
        pdesign.load(p)
    assert "C1" in str(e.value) and "RB1" in str(e.value)


def test_kit_constants_match_the_model_files(kit):
    """The sizing constants of pgflow/design.py are the kit model's (sky130A combined, nominal)."""
    cont = paths.KIT / "libs.tech" / "combined" / "continuous"
    cap_nom = (cont / "parameters_cap_nom.spice").read_text()
    caps = (cont / "models_capacitors.spice").read_text()
    res_nom = (cont / "parameters_res_nom.spice").read_text()
    res = (cont / "models_resistors.spice").read_text()
    ca = float(re.search(r"sw_cap_mim_ca = \{([-\d.e]+)\+corner_factor", cap_nom).group(1))
    dw = float(re.search(r"sw_cap_mim_dw = \{([-\d.e]+)\+corner_factor", cap_nom).group(1))
    assert (ca, dw * 1e6) == (pdesign.MIM_CA, pdesign.MIM_DW)
    block = caps[caps.index(".subckt  sky130_fd_pr__cap_mim_m3_1"):]
    block = block[:block.index(".ends")]
    assert "wc = {w+sw_cap_mim_dw*1e6}" in block and "lc = {l+sw_cap_mim_dw*1e6}" in block
    assert "carea = {sw_cap_mim_ca*wc*lc*" in block and "c1 c0  c1 c = {carea}" in block
    rs = float(re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{([-\d.e]+)\+corner_factor", res_nom).group(1))
    assert rs == pdesign.XHPO_RS
    rb = res[res.index(".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub"):]
    rb = rb[:rb.index(".ends")]
    for frag in ("leff = {l-0.0592}", "weff = {w-0.056+2*sw_polycd}",
                 "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
                 "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
                 "rend1 r0 t1 reshead r = {rhead}", "rend2 t2 r1 reshead r = {rhead}"):
        assert frag in rb, frag
    # res_high_po (RS2): one head and the body, R-model elements with the model's tcs
    rs = float(re.search(r"sw_sky130_fd_pr__res_high_po_rs = \{([-\d.e]+)\+corner_factor", res_nom).group(1))
    assert rs == pdesign.HPO_RS
    hb = res[res.index(".subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1"):]
    hb = hb[:hb.index(".ends")]
    for frag in (".param  rbody_dw = {-0.001+sw_polycd*2e6}", "rhead_ps = 345.8312",
                 "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}", "leff = {l+0.247}",
                 "rhead r0 rb rhead_model w = {weff+0.1558} l = 1", "rbody rb r1 rbody_model w = {weff} l = {leff}",
                 "rsh = {rhead_ps*sw_poly_head_res*", "rsh = {sw_sky130_fd_pr__res_high_po_rs*",
                 "tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30"):
        assert frag in hb, frag
    assert (pdesign.HPO_HEAD_PS, pdesign.HPO_HEAD_DW, pdesign.HPO_DL, pdesign.HPO_DW) == (345.8312, 0.1558, 0.247, -0.001)
    assert "tc1sky130_fd_pr__res_generic_pobody= 0.514e-3" in res and "tc2sky130_fd_pr__res_generic_pobody= 0.122e-5" in res
    assert (pdesign.HPO_TC1, pdesign.HPO_TC2, pdesign.HPO_TNOM) == (0.514e-3, 0.122e-5, 30.0)
    wrap = (paths.KIT / "libs.tech" / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text()
    assert "x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=2.85 mult=mult" in wrap
    assert pdesign.RES_MODELS["res_high_po_2p85"] == ("high_po", 2.85)
    assert pdesign.mim_cap(31.47, 31.47) == pytest.approx(2e-15 * 31.62 ** 2, rel=1e-12)


# ------------------------------------------------------------------ source and drawing
def test_committed_sources_are_up_to_date(gen):
    d = fresh_run_dir(TB / "gen")
    sch, sym = gen.write(d)
    assert sch.read_bytes() == SCH.read_bytes(), f"{SCH} is stale: run python {GEN.relative_to(REPO)}"
    assert sym.read_bytes() == SYM.read_bytes(), f"{SYM} is stale: run python {GEN.relative_to(REPO)}"


def _sch_instances(text: str) -> list[tuple[str, dict[str, str]]]:
    out = []
    for m in re.finditer(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*?)\}$", text, flags=re.M | re.S):
        attrs = dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", m.group(2)))
        out.append((m.group(1), attrs))
    return out


def test_schematic_holds_kit_devices_pins_wires_and_labels_only(ydesign):
    text = SCH.read_text()
    syms = re.findall(r"^C \{([^}]*)\}", text, flags=re.M)
    assert syms and set(syms) <= ALLOWED_SYMBOLS, set(syms) - ALLOWED_SYMBOLS
    inst = _sch_instances(text)
    assert len(inst) == len(syms)
    devs = sorted(a["name"] for s, a in inst if s.startswith("sky130_fd_pr/"))
    assert devs == sorted([*ydesign["devices"], *ydesign["capacitors"], *ydesign["resistors"]])
    pins = [a["lab"] for s, a in inst if s in ("devices/ipin.sym", "devices/iopin.sym")]
    assert pins == ydesign["pins"]
    assert re.search(r"^N ", text, flags=re.M)
    # nothing but the header, texts, wires and instances (with their attribute lines)
    heads = {ln[:2] for ln in text.splitlines() if ln[:2] in ("B ", "L ", "P ", "A ", "F ")}
    assert not heads, heads


def test_signal_nets_are_wired_and_named_once(ydesign):
    """Every net that is not a supply or a bias/control pin: wires, and ONE name symbol (so every
    connection is a wire, not a label of the same name); labels only on supply / bias nets."""
    text = SCH.read_text()
    inst = _sch_instances(text)
    label_nets = {p for p in ydesign["pins"] if p != "in"}
    nets = set()
    for v in ydesign["devices"].values():
        nets |= set(v[1:5])
    for c in ydesign["capacitors"].values():
        nets |= {c["top"], c["bottom"]}
    for r in ydesign["resistors"].values():
        nets |= {r["a"], r["b"]}
    signal = sorted(nets - label_nets)
    assert {"v1", "v2", "v3", "v4", "e", "in", "g1", "g3", "g6", "g9", "vbpb", "c2s"} <= set(signal)
    wires = re.findall(r"^N (\S+) (\S+) (\S+) (\S+) \{lab=(\S+)\}$", text, flags=re.M)
    for n in signal:
        names = [a for s, a in inst if s in NAME_SYMBOLS and a.get("lab") == n]
        assert len(names) == 1, f"{n}: {len(names)} name symbols"
        assert sum(1 for w in wires if w[4] == n) >= 2, f"{n}: not wired"
    lab_pin_nets = {a["lab"] for s, a in inst if s == "devices/lab_pin.sym"}
    assert lab_pin_nets <= label_nets, lab_pin_nets - label_nets


def test_drawing_check_passes_the_committed_drawing(gen):
    d = gen.load_design()
    assert gen.check_drawing(d, gen.layout(d)) == []


def test_drawing_refuses_an_open_route(gen):
    d = gen.load_design()
    with pytest.raises(ValueError, match=r"CC1\.c1 \(v3\)"):
        gen.layout(d, routes=sch_route_open.plant(gen.ROUTES))          # tests/cases/sch_route_open.py


def test_drawing_refuses_a_short(gen):
    d = gen.load_design()
    bad = gen.check_drawing(d, gen.layout(d, routes=sch_route_short.plant(gen.ROUTES)))
    assert any("v3" in b and "g1" in b for b in bad), bad                # tests/cases/sch_route_short.py


def test_drawing_refuses_a_wire_through_a_device(gen):
    d = gen.load_design()
    bad = gen.check_drawing(d, gen.layout(d, routes=sch_route_through_device.plant(gen.ROUTES)))
    assert any("runs through M1" in b for b in bad), bad              # tests/cases/sch_route_through_device.py


def test_drawing_refuses_overlapping_devices(gen):
    d = gen.load_design()
    bad = gen.check_drawing(d, gen.layout(d, place=sch_devices_overlap.plant(gen.PLACE)))
    assert any("MCB2 and MCBP overlap" in b for b in bad), bad         # tests/cases/sch_devices_overlap.py


def test_yaml_device_not_placed_is_refused(gen):
    d = fresh_run_dir(TB / "unplaced")
    y = yaml_device_unplaced.build(YAML, d)                              # tests/cases/yaml_device_unplaced.py
    with pytest.raises(ValueError, match="not placed.*MX"):
        gen.load_design(y)


def test_symbol_pins_in_yaml_order(ydesign):
    text = SYM.read_text()
    names = re.findall(r"^B 5 .*\{name=(\S+) ", text, flags=re.M)
    assert names == ydesign["pins"]
    assert 'format="@name @pinlist @symname c1=@c1 c2=@c2"' in text
    assert 'template="name=x1 c1=2e-12 c2=8e-13"' in text


def test_schematic_renders(kit, gen, ydesign):
    """xschem exports the committed schematic in batch (SVG, build/ only) with every device and
    signal-net name on it, and the PNG is written (the picture a designer reads)."""
    svg, png = gen.render(SCH, TB / "render")
    text = svg.read_text()
    shown = set(re.findall(r">([^<>]+)</text>", text))
    names = [*ydesign["devices"], *ydesign["capacitors"], *ydesign["resistors"]]
    assert not [n for n in names if n not in shown], [n for n in names if n not in shown]
    assert {"v1", "v2", "v3", "v4", "e", "in", "g1", "g3", "g6", "g9", "vbpb", "c2s"} <= shown
    assert png.stat().st_size > 10000


# ------------------------------------------------------------------ netlists
@pytest.fixture(scope="module")
def lvs_net(kit, gen):
    r = netlist_sch(SCH, lvs=True, run_dir=TB / "xschem_lvs")
    assert r.ok, r.summary()
    out = TB / f"{CELL}.lvs.spice"
    out.write_text(gen.finish_netlist(r.spice.read_text(), gen.load_design(), lvs=True))
    return out


@pytest.fixture(scope="module")
def sim_net(kit, gen):
    r = netlist_sch(SCH, lvs=False, run_dir=TB / "xschem_sim")
    assert r.ok, r.summary()
    raw = r.spice.read_text()
    assert f".subckt {CELL} {' '.join(gen.load_design().pins)}\n" in raw     # what xschem writes
    out = TB / f"{CELL}.sch.spice"
    out.write_text(gen.finish_netlist(raw, gen.load_design(), lvs=False))
    return out


def test_lvs_netlist_is_the_yaml(lvs_net, ydesign, gen):
    assert_netlist_is_yaml(lvs_net, ydesign, lvs=True)
    text = lvs_net.read_text()
    d = gen.load_design()
    f = d.fets["M2"]
    assert f"XM2 {f.d} {f.g} {f.s} {f.b} sky130_fd_pr__{f.model} L={gen.fmt(f.l)} W={gen.fmt(f.w)} nf={f.nf} m=1\n" in text
    c = d.caps["C1"]
    assert f"XC1 v2 v1 sky130_fd_pr__cap_mim_m3_1 W={gen.fmt(c.w)} L={gen.fmt(c.l)} m=1\n" in text
    assert gen.check_netlist(text, d, lvs=True) == []


def test_sim_netlist_is_the_yaml(sim_net, ydesign, gen):
    assert_netlist_is_yaml(sim_net, ydesign, lvs=False)
    text = sim_net.read_text()
    assert ".subckt gyrator_core in vdd vss vbn1 vbn6 vb2 vbp vg3 vtn vtp band ibb c1=2e-12 c2=8e-13\n" in text
    assert "XC1 v2 v1 sky130_fd_pr__cap_mim_m3_1 W='sqrt(c1/2e-15)-0.15' L='sqrt(c1/2e-15)-0.15' MF=1 m=1\n" in text
    assert "XC2 v2 c2s sky130_fd_pr__cap_mim_m3_1 W='sqrt(c2/2e-15)-0.15' L='sqrt(c2/2e-15)-0.15' MF=1 m=1\n" in text
    assert "XRS2 c2s v3 vss sky130_fd_pr__res_high_po_2p85 L=2.25 mult=1 m=1\n" in text
    assert gen.check_netlist(text, gen.load_design(), lvs=False) == []
    sub = netlist.find(netlist.subckts(text), CELL)
    assert {k: float(v) for k, v in sub.params.items()} == {k: float(v) for k, v in ydesign["parameters"].items()}


def test_finish_refuses_a_netlist_it_does_not_expect(lvs_net, gen):
    """Finishing an already finished (numeric) LVS netlist, or one without the bare .subckt line: refused."""
    d = gen.load_design()
    raw = lvs_net.read_text()
    with pytest.raises(ValueError, match="C1"):
        gen.finish_netlist(raw, d, lvs=True)
    with pytest.raises(ValueError, match="subckt"):
        gen.finish_netlist(raw.replace(".subckt gyrator_core in ", ".subckt gyrator_core inp "), d, lvs=False)


def _cases(prefix: str) -> list[str]:
    return sorted(p.stem.removeprefix(prefix) for p in (REPO / "tests" / "cases").glob(f"{prefix}*.py"))


NETLIST_FAULTS = ["c1_follows_c2", "c2_rs2_bypassed", "cap_swapped", "device_dropped", "ideal_added",
                  "lvs_mim_expr", "mim_w_changed", "missing_symbol", "param_default", "port_order", "res_body",
                  "res_l_changed", "rs2_model", "sim_param_in_lvs", "w_changed"]
NETLIST_OK = ["w_same_value"]


def test_every_netlist_case_is_run():
    assert _cases("netlist_fault_") == sorted(NETLIST_FAULTS)
    assert _cases("netlist_ok_") == sorted(NETLIST_OK)


@pytest.mark.parametrize("fault", NETLIST_FAULTS)
def test_netlist_checker_fails_closed(lvs_net, sim_net, gen, fault):
    mod = importlib.import_module(f"netlist_fault_{fault}")          # tests/cases/netlist_fault_<fault>.py
    lvs = getattr(mod, "VARIANT", "lvs") == "lvs"
    text = (lvs_net if lvs else sim_net).read_text()
    bad = mod.plant(text)
    assert bad != text, f"fault {fault} was not planted"
    assert gen.check_netlist(text, gen.load_design(), lvs=lvs) == []
    assert gen.check_netlist(bad, gen.load_design(), lvs=lvs), fault


@pytest.mark.parametrize("case", NETLIST_OK)
def test_netlist_checker_passes_inside_tolerance(lvs_net, gen, case):
    text = lvs_net.read_text()
    ok = importlib.import_module(f"netlist_ok_{case}").plant(text)   # tests/cases/netlist_ok_<case>.py
    assert ok != text
    assert gen.check_netlist(ok, gen.load_design(), lvs=True) == []


def test_symbol_instance_netlists_in_yaml_order(kit, ydesign):
    """A bench instancing xschem/gyrator_core.sym: the X line follows the .subckt port order and
    carries the parameters c1 / c2 (template defaults)."""
    d = fresh_run_dir(TB / "sym_bench")
    bench = sym_bench.build(SYM, d)                      # tests/cases/sym_bench.py
    r = netlist_sch(bench, lvs=True, run_dir=d / "xschem")
    assert r.ok, r.summary()
    blocks = netlist.subckts(r.spice.read_text())
    top = netlist.find(blocks, sym_bench.TOP)
    inst = [ln for ln in top.lines if ln.lower().startswith("x1 ")]
    assert len(inst) == 1, top.lines
    toks = [t for t in inst[0].split() if "=" not in t]
    assert toks[1:-1] == [f"t_{p}" for p in ydesign["pins"]] and toks[-1] == CELL, inst[0]
    assert inst[0].endswith(f"{CELL} c1=2e-12 c2=8e-13"), inst[0]


# ------------------------------------------------------------------ ngspice
def _bias(ydesign) -> str:
    """Study C's bench bias emulation (analysis/redesign/c/core_c.render_bias: ideal references into
    one-finger replicas, the band-2 reference mirror sinking pin ibb) for the yaml's sizes."""
    from analysis.redesign.c import core_c
    fets = {n: (f"sky130_fd_pr__{v[0]}", *v[1:]) for n, v in ydesign["devices"].items()}
    return core_c.render_bias(fets)


def _nodeset() -> str:
    """Study C's operating-point guess at tt 1.8 V (analysis/redesign/c/sim_c.py: the core has a second,
    dead DC state), with the core instanced as XDUT."""
    from analysis.redesign.c import sim_c
    ns = sim_c.Design().nodeset_for("tt", 1.8)
    return ".nodeset " + " ".join(f"v({k})={v:g}" for k, v in ns.items())


def _planted_res_l(model: str, ohm: float) -> float:
    """Unrounded L whose model R is `ohm` (for the planted resistors)."""
    r0, r1 = pdesign.res_ohm(model, 0.0), pdesign.res_ohm(model, 1.0)
    return (ohm - r0) / (r1 - r0)


#: the resistor of each model whose planted copies test the 1 % gate (the first xhigh_po, and RS2)
PLANTED_RES = ("RB1", "RS2")


@pytest.fixture(scope="module")
def passives(sim_net, ydesign):
    """Two runs of tests/cases/core_passives.spice: 'param' (c1, c2 = C1_B, C2_B as parameters) and
    'alter' (yaml defaults, then both MiM elements altered to C1_B, C2_B)."""
    text = sim_net.read_text()
    rlines = [ln for ln in netlist.find(netlist.subckts(text), CELL).lines if ln[:1].upper() == "X"]
    probes, prints = [], []
    for i, (n, r) in enumerate(ydesign["resistors"].items()):
        ln = next(x for x in rlines if x.split()[0].upper() == f"X{n.upper()}")
        toks = ln.split()
        model = [x for x in toks if "=" not in x][-1]          # the netlist line's own model and L
        assert model == f"sky130_fd_pr__{res_model(r)}", ln
        params = " ".join(x for x in toks if "=" in x)
        probes += [f"XT{n} rt{i} 0 0 {model} {params}", f"VT{n} rt{i} 0 0.1"]
        prints += [f"let r_{n.lower()} = 0.1/(-i(vt{n.lower()}))", f"print r_{n.lower()}"]
    c0 = 5e-12
    for tag, k in (("past", PAST), ("inside", INSIDE)):
        for n in PLANTED_RES:
            r = ydesign["resistors"][n]
            lr = _planted_res_l(res_model(r), float(r["ohm"]) * (1 + k * RES_REL_TOL))
            q = f"{n.lower()}_{tag}"
            probes += [f"XTRP_{q} rp_{q} 0 0 sky130_fd_pr__{res_model(r)} L={lr:.9f} mult=1 m=1",
                       f"VTRP_{q} rp_{q} 0 0.1"]
            prints += [f"let r_planted_{q} = 0.1/(-i(vtrp_{q}))", f"print r_planted_{q}"]
        side = math.sqrt(c0 * (1 + k * MIM_REL_TOL) / pdesign.MIM_CA) - pdesign.MIM_DW
        probes += [f"XTCP_{tag} cp_{tag} 0 sky130_fd_pr__cap_mim_m3_1 W={side:.9f} L={side:.9f} MF=1 m=1",
                   f"VTCP_{tag} cp_{tag} 0 0"]
        prints += [f"let c_planted_{tag} = @c.xtcp_{tag}.c1[capacitance]", f"print c_planted_{tag}"]
    for n in ydesign["capacitors"]:
        prints += [f"let c_{n.lower()} = @c.xdut.x{n.lower()}.c1[capacitance]", f"print c_{n.lower()}"]
    alter = [f"alter {ALTER_C1} = {C1_B:g}", f"alter {ALTER_C2} = {C2_B:g}",
             f"let ca_c1 = @{ALTER_C1}[capacitance]", f"let ca_c2 = @{ALTER_C2}[capacitance]", "print ca_c1 ca_c2",
             "ac lin 1 100e6 100e6", "let za_r = real(v(in))", "let za_i = imag(v(in))", "print za_r za_i"]
    out = {}
    for run, (c1, c2, alt) in {"param": (C1_B, C2_B, []), "alter": (*[float(v) for v in ydesign["parameters"].values()], alter)}.items():
        deck = render("core_passives", LIB=ngspice.lib_line("tt"), NETLIST=sim_net, BIAS=_bias(ydesign),
                      NODESET=_nodeset(), CELL=CELL, C1=f"{c1:g}", C2=f"{c2:g}", PROBES="\n".join(probes),
                      PRINTS="\n".join(prints), ALTER="\n".join(alt))
        expect = ["zr", "zi", "c_c1", "c_c2"] + (["za_r", "za_i", "ca_c1", "ca_c2"] if alt else [])
        out[run] = (c1, c2, ngspice.run(deck, TB / f"ngspice_passives_{run}", run, expect=expect))
    return out


def test_mim_capacitance_equals_the_parameter(passives, ydesign):
    """At two parameter points the C1 / C2 element capacitance inside the kit MiM subckt is c1 / c2
    within 0.1 %; the fixed MiMs their yaml value; the gate fails a MiM sized 0.105 % over and
    passes one 0.095 % over."""
    for run, (c1, c2, r) in passives.items():
        assert within(r["c_c1"], c1, MIM_REL_TOL), (run, r["c_c1"], c1)
        assert within(r["c_c2"], c2, MIM_REL_TOL), (run, r["c_c2"], c2)
        for n, c in ydesign["capacitors"].items():
            if not isinstance(c["value"], str):
                assert within(r[f"c_{n.lower()}"], float(c["value"]), MIM_REL_TOL), (run, n)
    r = passives["param"][2]
    assert not within(r["c_planted_past"], 5e-12, MIM_REL_TOL)
    assert within(r["c_planted_inside"], 5e-12, MIM_REL_TOL)


def test_alter_of_the_mim_elements_gives_the_parameters_zin(passives):
    """`alter c.xdut.xc1.c1` / `alter c.xdut.xc2.c1` (the benches' loop) = the subckt parameters:
    the altered capacitance is the value and Zin at 100 MHz equals the parameter run's within 1e-6;
    the alter really changed Zin; the gate fails Zin 1.05e-6 off and passes 0.95e-6 off."""
    _, _, rp = passives["param"]
    _, _, ra = passives["alter"]
    assert ra["ca_c1"] == pytest.approx(C1_B, rel=1e-12) and ra["ca_c2"] == pytest.approx(C2_B, rel=1e-12)
    zp = complex(rp["zr"], rp["zi"])
    za = complex(ra["za_r"], ra["za_i"])
    z0 = complex(ra["zr"], ra["zi"])

    def same(z):
        return abs(z - zp) <= ZIN_REL_TOL * abs(zp)
    assert same(za), (za, zp)
    assert not same(z0), "alter did not change Zin"
    assert not same(za * (1 + PAST * ZIN_REL_TOL)) and same(za * (1 + INSIDE * ZIN_REL_TOL))


def test_resistance_within_1pct(passives, ydesign):
    """Each resistor line of the netlist (the xhigh_po bias resistors and RS2 as res_high_po_2p85),
    alone in ngspice at tt 27 C (0.1 V, body 0), is its yaml ohm within 1 %; per model, a resistor
    sized 1.05 % over fails the gate, 0.95 % over passes."""
    r = passives["param"][2]
    for n, v in ydesign["resistors"].items():
        print(f"{n} ({res_model(v)}): {r[f'r_{n.lower()}']:.2f} ohm, yaml {float(v['ohm']):g}")
        assert within(r[f"r_{n.lower()}"], float(v["ohm"]), RES_REL_TOL), (n, r[f"r_{n.lower()}"], v["ohm"])
    for n in PLANTED_RES:
        ohm0 = float(ydesign["resistors"][n]["ohm"])
        assert not within(r[f"r_planted_{n.lower()}_past"], ohm0, RES_REL_TOL), n
        assert within(r[f"r_planted_{n.lower()}_inside"], ohm0, RES_REL_TOL), n


STUDY_C_NETLIST = REPO / "analysis" / "redesign" / "c" / "core_c.spice"


@pytest.fixture(scope="module")
def idd_runs(sim_net, ydesign):
    """tests/cases/core_op_vs_study_b.spice (now against study C) with study C's own netlist
    (analysis/redesign/c/core_c.spice, ideal C1 / C2 with RS1 / RS2) and with the schematic netlist,
    band 1 and band 2; the second also plants an extra supply current (band 1) putting Idd at
    (1 + 1.05 x 5 %) and (1 + 0.95 x 5 %) of study C's."""
    from analysis.redesign.c import core_c
    ref_text = STUDY_C_NETLIST.read_text()
    assert ref_text.split("\n", 1)[1] == core_c.render_subckt(), f"{STUDY_C_NETLIST} is not core_c.py's"
    bias = _bias(ydesign)
    assert bias == core_c.render_bias(), "the yaml's bias replicas are not study C's sizes"
    common = dict(LIB=ngspice.lib_line("tt"), BIAS=bias, NODESET=_nodeset())
    deck = render("core_op_vs_study_b", NETLIST=STUDY_C_NETLIST, CELL="gyrator_core_c",
                  XPARAMS=f"rs1={max(core_c.RS1_OHM, 1e-3):g} rs2={core_c.RS2_OHM:g}", PLANT="", **common)
    ref = ngspice.run(deck, TB / "ngspice_idd_study_c", "idd_c", expect=["idd", "vin", "idd2", "vin2"])
    plant, runs = [], []
    for i, (tag, k) in enumerate((("past_hi", 1 + PAST * IDD_REL_TOL), ("inside_hi", 1 + INSIDE * IDD_REL_TOL))):
        # vectors live in their plot: carry each planted current to the next `op` in a shell variable
        plant += [f"let ip{i} = {k!r} * {ref['idd']!r} - idd", f'set ipv{i} = "$&ip{i}"']
        runs += [f"alter iplant dc = $ipv{i}", "op", f"let idd_{tag} = -i(vdd) - i(vddb)", f"print idd_{tag}"]
    plant += runs
    deck = render("core_op_vs_study_b", NETLIST=sim_net, CELL=CELL, XPARAMS="", PLANT="\n".join(plant), **common)
    dut = ngspice.run(deck, TB / "ngspice_idd_schematic", "idd_sch",
                      expect=["idd", "vin", "idd2", "vin2", "idd_past_hi", "idd_inside_hi"])
    return ref, dut


def test_op_idd_matches_study_c(idd_runs):
    """Same bench (study C's bias emulation, band-2 reference, .nodeset), same sizes: the schematic's
    Idd within 5 % of study C's own netlist in band 1 and in band 2 (it is the same circuit; at DC the
    MiMs are open like the study's ideal C1 / C2); both in the live DC state and band 2 really adds
    MPIB's current; the gate fails a planted Idd 5.25 % over and passes 4.75 % over."""
    ref, dut = idd_runs
    for k, band in (("idd", 1), ("idd2", 2)):
        v = "vin" if band == 1 else "vin2"
        print(f"band {band}: Idd study C {ref[k] * 1e3:.4f} mA, schematic {dut[k] * 1e3:.4f} mA "
              f"({(dut[k] / ref[k] - 1) * 100:+.4f} %); V(in) {ref[v]:.4f} / {dut[v]:.4f} V")
        assert 2.0e-3 < ref[k] < 4.0e-3, (band, ref[k])     # live state (the dead one draws ~0.5 mA)
        assert within(dut[k], ref[k], IDD_REL_TOL), (band, dut[k], ref[k])
    assert ref["idd2"] - ref["idd"] > 0.5e-3 and dut["idd2"] - dut["idd"] > 0.5e-3
    assert not within(dut["idd_past_hi"], ref["idd"], IDD_REL_TOL)
    assert within(dut["idd_inside_hi"], ref["idd"], IDD_REL_TOL)


# ------------------------------------------------------------------ make netlist
def test_make_netlist_cli(kit, ydesign):
    """The `make netlist` command: both netlists written, finished and equal to the yaml."""
    out = BUILD / CELL
    p = subprocess.run([sys.executable, str(GEN), "--netlist"], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert_netlist_is_yaml(out / f"{CELL}.lvs.spice", ydesign, lvs=True)
    assert_netlist_is_yaml(out / f"{CELL}.sch.spice", ydesign, lvs=False)


def test_make_netlist_refuses_stale_schematic(kit, gen):
    d = fresh_run_dir(TB / "stale")
    shutil.copy(SYM, d / SYM.name)
    (d / SCH.name).write_text(sch_stale_c1_w.plant(SCH.read_text()))   # tests/cases/sch_stale_c1_w.py
    out = TB / "stale_out"
    rc = gen.make_netlists(sch_dir=d, out_dir=out)
    assert rc != 0
    assert not (out / f"{CELL}.lvs.spice").exists() and not (out / f"{CELL}.sch.spice").exists()
