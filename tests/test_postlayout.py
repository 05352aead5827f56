"""The post-layout wrapper of gyrator_core (pgflow/postlayout.py), tested WITHOUT a layout.

The stand-in for the extracted gyrator_core_active is its schematic-level sim netlist
(xschem/gen_gyrator_core.py, netlisted and finished here) dressed as Magic writes an extraction,
ports in another order and partly upper case (tests/cases/postlayout_standin.py).

* the kit: the junction subckts the wrapper accepts are read from the combined library the benches
  load (diode_pw2dn, diode_ps2dn: pins a c, parameters area perim; no diode_ps2nw there); area in um^2
  and perim in um, measured: pw2dn area 15.44 perim 15.76 gives 11.80 fF at 0 V, tt (5.90 + 5.90),
  9.60 fF at 0.6 V reverse (tests/cases/junction_cap.spice), each against the kit model's cj / cjsw;
  a junction directly on a divider node moves it by > 1 mV (rounding across the model's tiny series
  resistance), written as the wrapper writes it (behind a 0 V source) it does not (< 1 uV);
* the wrapper's text: `.subckt gyrator_core <the yaml's 12 pins> c1= c2=`, the active cell's ports
  connected BY NAME in the extracted .subckt's own order, XC1 / XC2 the very lines of the schematic's
  sim netlist, junctions inside the active cell's .subckt (an internal net, M4's p-well e, included);
* fail closed (nothing written): an expected pin missing, an unknown port, a junction on a net that
  is not in the extracted cell, a junction model the combined library does not have, bad keys/values;
* ngspice, the benches' header (sim/gyrator_core/dut.py), the op seeded (tests/cases/postlayout_zin.spice):
  Zin at 100 MHz of the wrapped stand-in = the schematic's within 1e-6 at c1 = 2 pF, c2 = 0.8 pF, tt,
  1.8 V, and again at C1 = 3 pF set by alter (the benches' paths c.xdut.xc1.c1 work); a pw2dn junction
  (area 100, perim 40) on v1 -> vdd changes Zin, and by what an ideal capacitor of the junction's
  capacitance at its bias does (the bench puts it on xdut.v1), that capacitance being the kit model's
  C(V) at the junction's reverse voltage;
* the benches take a wrapped netlist: dut.load / header / code_lines (maps.py and mc.py --netlist), the
  maps' operating-point seed (mc.op_seed -> maps.Condition.prepare) through the extra hierarchy level,
  with a junction on the internal net e; maps.ALLOW's gate-node line one level down.
Run folders: build/postlayout/test_postlayout/.  No test skips: a missing kit or tool fails with "nokit".
"""
from __future__ import annotations

import cmath
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
for _p in (REPO, REPO / "tests" / "cases", REPO / "sim" / "gyrator_core"):
    if str(_p) not in sys.path:
        sys.path.insert(0, str(_p))

import dut as D  # noqa: E402
import maps as MP  # noqa: E402
import mc  # noqa: E402
import postlayout_fault_pin_missing  # noqa: E402
import postlayout_fault_port_extra  # noqa: E402
import postlayout_standin  # noqa: E402
from _decks import render  # noqa: E402
from pgflow import netlist, ngspice, paths, postlayout  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402
from pgflow.xschem import netlist_sch  # noqa: E402

TB = BUILD / "postlayout" / "test_postlayout"
ACTIVE = "gyrator_core_active"
PINS = ["in", "vdd", "vss", "vbn1", "vbn6", "vb2", "vbp", "vg3", "vtn", "vtp", "band", "ibb"]
BANK_NETS = ["v2", "v1", "c2s"]
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"
ZIN_REL_TOL = 1e-6
C1A, C2A, C1B = 2e-12, 0.8e-12, 3e-12           # the code point (tt, 1.8 V), and a second C1 by alter
J_V1 = dict(model=PW2DN, anode="v1", cathode="vdd", area_um2=100.0, perim_um=40.0)
#: M4's isolated p-well: its body is net e, an INTERNAL net of the active cell (not a pin)
J_E = dict(model=PW2DN, anode="e", cathode="vdd", area_um2=60.0, perim_um=32.0)


def _gen():
    return postlayout.generator()


@pytest.fixture(scope="module")
def nets(spice_kit):
    """Finished sim netlists of the committed gyrator_core and gyrator_core_active schematics, and
    the stand-in extraction (and its two planted faults)."""
    if shutil.which("xschem") is None or not paths.XSCHEMRC.is_file():
        pytest.fail(f"nokit: xschem or {paths.XSCHEMRC} missing", pytrace=False)
    gen = _gen()
    TB.mkdir(parents=True, exist_ok=True)
    out = {}
    for cell, d in ((postlayout.WRAPPER_CELL, gen.load_design()), (ACTIVE, gen.load_active_design())):
        r = netlist_sch(REPO / "xschem" / f"{cell}.sch", lvs=False, run_dir=TB / f"xschem_{cell}")
        assert r.ok, r.summary()
        out[cell] = TB / f"{cell}.sch.spice"
        out[cell].write_text(gen.finish_netlist(r.spice.read_text(), d, lvs=False))
        assert gen.check_netlist(out[cell].read_text(), d, lvs=False) == []
    act = out[ACTIVE].read_text()
    for tag, text in (("standin", postlayout_standin.build(act)),
                      ("pin_missing", postlayout_fault_pin_missing.plant(act)),
                      ("port_extra", postlayout_fault_port_extra.plant(act))):
        out[tag] = TB / f"{tag}.spice"
        out[tag].write_text(text)
    return out


def _wrap(nets, name: str, junctions=(), src: str = "standin") -> Path:
    return postlayout.wrap(nets[src], ACTIVE, TB / f"{name}.spice", list(junctions), C1A, C2A)


@pytest.fixture(scope="module")
def wrapped(nets):
    return _wrap(nets, "wrapped")


@pytest.fixture(scope="module")
def wrapped_v1(nets):
    return _wrap(nets, "wrapped_j_v1", [J_V1])


@pytest.fixture(scope="module")
def wrapped_ve(nets):
    return _wrap(nets, "wrapped_j_v1_e", [J_V1, J_E])


# ------------------------------------------------------------------ the kit's junctions
def _kit_diode_text() -> str:
    return (paths.SPICE_LIB.parent / "continuous" / "models_diodes.spice").read_text()


def _model_block(name: str) -> str:
    """The .subckt of `name` in the kit's models_diodes.spice, continuations joined."""
    text = _kit_diode_text()
    i = text.index(f".subckt  {name} ")
    return text[i:text.index(f".ends {name}", i)].replace("\n+", " ")


def _model_param(block: str, key: str) -> str:
    m = re.search(rf"\s{key}\s*=\s*(\{{[^}}]*\}}|\S+)", block)
    assert m, key
    return m.group(1)


def test_kit_junction_subckts(spice_kit):
    """The junction subckts of the combined library (the one the benches load, with its includes):
    pw2dn and ps2dn with pins (a, c) and parameters area, perim; no diode_ps2nw in it (the legacy
    libs.tech/ngspice tree has it as a .model only); the wrapper accepts exactly what the kit has."""
    kj = postlayout.kit_junctions()
    for m in (PW2DN, PS2DN):
        assert m in kj, sorted(kj)
        pins, pars = kj[m]
        assert pins == ("a", "c") and {"area", "perim"} <= set(pars), (m, pins, pars)
        assert postlayout.junction_model(m.upper()) == m
    assert not [k for k in kj if "ps2nw" in k]
    with pytest.raises(postlayout.WrapError, match="ps2nw"):
        postlayout.junction_model("sky130_fd_pr__model__parasitic__diode_ps2nw")
    text = _kit_diode_text()
    assert f".subckt  {PW2DN} a c mult=1\n+ area=1 perim=1\n" in text
    assert f"D{PW2DN} a c diodeint area = {{area}} pj = {{perim}}" in text


def _cj_per_um(block: str, tt_cj: float) -> tuple[float, float]:
    """(area F/um^2, sidewall F/um) of the kit model at tt: cj = {sw_pw_dnw_cj*1e-12} and
    cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}, sw_func = sw_pw_dnw_cj / 3.824e-4 (models_global)."""
    cj = _model_param(block, "cj")
    cjsw = _model_param(block, "cjsw")
    assert cj == "{sw_pw_dnw_cj*1e-12}" and cjsw == "{3.743e-010*1e-6*sw_func_pw_dnw_cj}", (cj, cjsw)
    # the numbers act per um^2 and per um: the instance's area is in um^2, its perim (pj) in um
    return tt_cj * 1e-12, 3.743e-10 * 1e-6 * (tt_cj / 3.824e-4)


def _tt_pw_dnw_cj() -> float:
    text = (paths.SPICE_LIB.parent / "continuous" / "parameters_fet_tt.spice").read_text()
    m = re.search(r"\.param sw_pw_dnw_cj = \{([\d.eE+-]+)\+corner_factor\*0\.0\}", text)
    assert m
    return float(m.group(1))


@pytest.fixture(scope="module")
def junction_cap(spice_kit):
    TB.mkdir(parents=True, exist_ok=True)
    deck = render("junction_cap", LIB=ngspice.lib_line("tt"), MODEL=PW2DN,
                  WRAPPED="\n".join(postlayout.junction_lines(1, PW2DN, "nw", "vd", 100.0, 40.0)))
    return ngspice.run(deck, TB / "ngspice_junction_cap", "junction_cap",
                       expect=["c_whole", "c_area", "c_perim", "c_rev06", "v(nd)", "v(nw)", "v(nr)"])


def test_junction_capacitance_and_units(junction_cap):
    """tests/cases/junction_cap.spice: pw2dn with area 15.44, perim 15.76 at 0 V, tt = 11.8 fF
    (../shared/notes/sky130-dnw-facts.md section 4: 5.90 area + 5.90 sidewall; 9.60 fF at 0.6 V reverse);
    the area part is area x cj and the sidewall part perim x cjsw of the kit model with area in um^2 and
    perim in um (1 %)."""
    r = junction_cap
    ca_um2, csw_um = _cj_per_um(_model_block(PW2DN), _tt_pw_dnw_cj())
    print(f"pw2dn 15.44 um^2 / 15.76 um, tt: {r['c_whole'] * 1e15:.3f} fF at 0 V (area {r['c_area'] * 1e15:.3f}, "
          f"sidewall {r['c_perim'] * 1e15:.3f}), {r['c_rev06'] * 1e15:.3f} fF at 0.6 V reverse; model "
          f"{ca_um2 * 1e15:.4f} fF/um^2, {csw_um * 1e15:.4f} fF/um")
    assert r["c_whole"] == pytest.approx(11.80e-15, rel=0.01)
    assert r["c_rev06"] == pytest.approx(9.60e-15, rel=0.01)
    assert r["c_area"] == pytest.approx(15.44 * ca_um2, rel=0.01)
    assert r["c_perim"] == pytest.approx(15.76 * csw_um, rel=0.01)
    assert r["c_whole"] == pytest.approx(r["c_area"] + r["c_perim"], rel=1e-3)


def test_junction_as_the_wrapper_writes_it_keeps_the_node_exact(junction_cap):
    """Why the wrapper puts each junction behind a 0 V source (pgflow/postlayout.py): a reverse-biased
    pw2dn (100 um^2, 40 um; its own current ~1 pA) DIRECTLY on the middle of a 1k / 1k divider of 1.8 V
    moves the node by more than 1 mV (rounding across the model's tiny series resistance); written as
    junction_lines writes it, the node is the plain divider's within 1 uV."""
    r = junction_cap
    print(f"divider: plain {r['v(nr)']:.10f} V, junction direct {r['v(nd)']:.10f} V, as wrapped {r['v(nw)']:.10f} V")
    assert r["v(nr)"] == pytest.approx(0.9, abs=1e-9)
    assert abs(r["v(nw)"] - r["v(nr)"]) < 1e-6
    assert abs(r["v(nd)"] - r["v(nr)"]) > 1e-3


# ------------------------------------------------------------------ the wrapper's text
def _x_lines(path: Path, cell: str) -> list[str]:
    return netlist.find(netlist.read_subckts(path), cell).lines


def test_wrapper_maps_ports_by_name(nets, wrapped):
    """`.subckt gyrator_core <the yaml's pins> c1=2e-12 c2=8e-13`; XACTIVE lists, in the stand-in's own
    (shuffled, partly upper-case) port order, the wrapper net of the same name; XC1 / XC2 are the
    schematic sim netlist's lines character for character; the stand-in's .subckt is there unchanged."""
    text = wrapped.read_text()
    assert [ln for ln in text.splitlines() if ln.startswith(".subckt gyrator_core ")] == \
        [f".subckt gyrator_core {' '.join(PINS)} c1=2e-12 c2=8e-13"]
    w = _x_lines(wrapped, "gyrator_core")
    core = _x_lines(nets["gyrator_core"], "gyrator_core")
    assert len(w) == 3, w
    toks = w[0].split()
    assert toks[0] == "XACTIVE" and toks[-1] == ACTIVE
    assert toks[1:-1] == [p.lower() for p in postlayout_standin.ORDER]
    assert sorted(toks[1:-1]) == sorted(PINS + BANK_NETS)
    for n in ("XC1", "XC2"):
        line = [ln for ln in core if ln.startswith(n + " ")]
        assert len(line) == 1 and line[0] in w, (n, line, w)
    assert w[1] == "XC1 v2 v1 sky130_fd_pr__cap_mim_m3_1 W='sqrt(c1/2e-15)-0.15' L='sqrt(c1/2e-15)-0.15' MF=1 m=1"
    assert w[2] == "XC2 v2 c2s sky130_fd_pr__cap_mim_m3_1 W='sqrt(c2/2e-15)-0.15' L='sqrt(c2/2e-15)-0.15' MF=1 m=1"
    assert _x_lines(wrapped, ACTIVE) == _x_lines(nets["standin"], ACTIVE)
    assert postlayout_standin.subckt_line(text) == postlayout_standin.subckt_line(nets["standin"].read_text())
    assert not re.search(r"^\.end\s*$", text, flags=re.M | re.I)


def test_element_nets_of_extracted_lines():
    """The nets a junction may name: every node of the extracted cell's element lines, Magic's forms
    included (X devices with parameters, C / R parasitics with a `$` comment, M, D)."""
    en = postlayout.element_nets
    assert en("X0 a_12_n40# v2 e e sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15") == \
        ["a_12_n40#", "v2", "e", "e"]
    assert en("C12 w_n218_n228# VDD 2.89f $ **FLOATING") == ["w_n218_n228#", "VDD"]
    assert en("R3 v1.n0 v1.n1 12.3") == ["v1.n0", "v1.n1"]
    assert en("M1 d g s b nch w=1u l=1u") == ["d", "g", "s", "b"]
    assert en("D1 a c dmod area=1") == ["a", "c"]
    assert en("XC1 v2 v1 sky130_fd_pr__cap_mim_m3_1 W='sqrt(c1/2e-15)-0.15' L='sqrt(c1/2e-15)-0.15' MF=1 m=1") == \
        ["v2", "v1"]


def test_junctions_go_inside_the_active_cell(wrapped_ve, nets):
    """Both junctions (v1 -> vdd, a pin; e -> vdd, M4's isolated p-well, an internal net) are
    instances of the kit subckt inside the active cell's .subckt, after its own elements, each net
    spelled as the extraction spells it, each behind a 0 V source on its anode; e is not a port anywhere."""
    act = _x_lines(wrapped_ve, ACTIVE)
    src = _x_lines(nets["standin"], ACTIVE)
    assert act[:len(src)] == src
    # nets as the extraction spells them (the stand-in's port VDD); each behind a 0 V source on its anode
    assert act[len(src):] == ["VJUNC1 v1 junc1_a 0", f"XJUNC1 junc1_a VDD {PW2DN} area=100 perim=40",
                              "VJUNC2 e junc2_a 0", f"XJUNC2 junc2_a VDD {PW2DN} area=60 perim=32"]
    blocks = netlist.read_subckts(wrapped_ve)
    assert all("e" not in [p.lower() for p in b.ports] for b in blocks)
    assert postlayout.node_path("e") == "xdut.xactive.e" and postlayout.node_path("v1") == "xdut.v1"


def test_wrapper_fails_closed(nets):
    """Nothing is written when: an expected pin is not a port of the extracted cell
    (postlayout_fault_pin_missing.py), the cell has a port the wrapper does not know
    (postlayout_fault_port_extra.py), a junction names a net that is not in the extracted cell (a
    Magic auto well name; a typo), a junction model the combined library lacks (ps2nw), a junction with
    a missing key or a bad area, the active cell is not in the file, or a default is not a capacitance."""
    out = TB / "refused.spice"
    cases = [
        (dict(src="pin_missing"), r"expected port\(s\) \['c2s'\] missing"),
        (dict(src="port_extra"), r"\['VSUBS'\] are not pins"),
        (dict(junctions=[dict(J_V1, anode="w_n218_n228#")]), r"\['w_n218_n228#'\] do not occur"),
        (dict(junctions=[J_V1, dict(J_E, anode="ee")]), r"junction 2 .*\['ee'\] do not occur"),
        (dict(junctions=[dict(J_V1, model="sky130_fd_pr__model__parasitic__diode_ps2nw")]), "ps2nw"),
        (dict(junctions=[{k: v for k, v in J_V1.items() if k != "perim_um"}]), "expected keys"),
        (dict(junctions=[dict(J_V1, area_um2=-1.0)]), "area_um2 must be"),
        (dict(junctions=[dict(J_V1, cathode="v1")]), "anode and cathode"),
        (dict(cell="gyrator_core_act"), r"expected one \.subckt gyrator_core_act"),
        (dict(c1=0.0), "c1_default"),
    ]
    for kw, msg in cases:
        out.unlink(missing_ok=True)
        with pytest.raises(postlayout.WrapError, match=msg):
            postlayout.wrap(nets[kw.get("src", "standin")], kw.get("cell", ACTIVE), out, kw.get("junctions", []),
                            kw.get("c1", C1A), C2A)
        assert not out.exists(), kw


# ------------------------------------------------------------------ ngspice: Zin
def _nodeset(wrapped: bool) -> str:
    """Study C's operating-point guess at tt 1.8 V (the schematic tests' seed) on the DUT's node paths:
    in a wrapped netlist the core's inner nets are one level down (postlayout.node_path)."""
    from analysis.redesign.c import sim_c
    ns = sim_c.Design().nodeset_for("tt", 1.8)
    out = []
    for k, v in ns.items():
        if wrapped and k.startswith("xdut."):
            k = postlayout.node_path(k.split(".", 1)[1])
        out.append(f"v({k})={v:g}")
    return ".nodeset " + " ".join(out)


def _zin_run(netlist_path: Path, tag: str, *, wrapped: bool, probes: str = "", oplines: str = "",
             extra: str = "", expect=()) -> ngspice.Result:
    header = D.header("tt", "1.8", netlist=netlist_path)
    code = D.code_lines(c1=C1A, c2=C2A, trim=0.0, band=1, netlist=netlist_path)
    deck = render("postlayout_zin", HEADER=header.rstrip("\n"), NODESET=_nodeset(wrapped), PROBES=probes,
                  CODE="\n".join(code), IDD="\n".join(D.idd_lines()), OPLINES=oplines,
                  CODE_B="\n".join(D.code_lines(c1=C1B, netlist=netlist_path)), EXTRA=extra)
    return ngspice.run(deck, TB / f"ngspice_{tag}", tag,
                       expect=["idd_a", "zr", "zi", "zr_b", "zi_b", *expect])


CD_J1 = f"@d.xdut.xactive.xjunc1.d{PW2DN}[cd]"


@pytest.fixture(scope="module")
def zin(nets, wrapped, wrapped_v1):
    """Three runs: the schematic; the wrapped stand-in with the v1 -> vdd junction (its capacitance
    and reverse voltage at the op); the wrapped stand-in with a bench capacitor on xdut.v1 -> vdd, 0 F
    until after the two code points, then the junction's capacitance."""
    sch = _zin_run(nets["gyrator_core"], "schematic", wrapped=False)
    jun = _zin_run(wrapped_v1, "wrapped_junction", wrapped=True,
                   oplines=f"let cj = {CD_J1}\nlet vr = v(vdd) - v(xdut.v1)\nprint cj vr", expect=["cj", "vr"])
    extra = "\n".join([*D.code_lines(c1=C1A, netlist=wrapped), f"alter cjeq = {jun['cj']!r}",
                       "ac lin 1 100e6 100e6", "let zr_c = real(v(in))", "let zi_c = imag(v(in))", "print zr_c zi_c"])
    plain = _zin_run(wrapped, "wrapped", wrapped=True, probes="CJEQ xdut.v1 vdd 0", extra=extra,
                     expect=["zr_c", "zi_c"])
    return sch, jun, plain


def _z(r, s=""):
    return complex(r[f"zr{s}"], r[f"zi{s}"])


def _leq_rloss(z: complex, f: float = 100e6) -> tuple[float, float]:
    return z.imag / (2 * math.pi * f) * 1e9, z.real


def test_wrapped_zin_equals_the_schematic(zin):
    """The wrapped stand-in is the schematic: Zin at 100 MHz within 1e-6 (relative) at c1 = 2 pF,
    c2 = 0.8 pF (tt, 1.8 V, band 1, trim 0) and at C1 = 3 pF set by `alter c.xdut.xc1.c1`; the same
    supply current, in the live DC state; the alter changed Zin."""
    sch, _, plain = zin
    for s in ("", "_b"):
        zs, zw = _z(sch, s), _z(plain, s)
        leq, rl = _leq_rloss(zs)
        print(f"code{s or '_a'}: Zin schematic {zs:.6f}, wrapped {zw:.6f} ohm (Leq {leq:.3f} nH, Rloss {rl:+.3f} ohm), "
              f"|dZ|/|Z| = {abs(zw - zs) / abs(zs):.2e}")
        assert abs(zw - zs) <= ZIN_REL_TOL * abs(zs), (s, zw, zs)
    assert abs(_z(sch, "_b") - _z(sch)) > 1e-3 * abs(_z(sch)), "alter of C1 did not change Zin"
    assert 2.0e-3 < sch["idd_a"] < 4.5e-3, sch["idd_a"]           # live state (the dead one ~0.5 mA)
    assert plain["idd_a"] == pytest.approx(sch["idd_a"], rel=1e-6)


def test_junction_changes_zin_by_its_capacitance(zin):
    """A pw2dn junction (area 100 um^2, perim 40 um) from v1 to vdd: its capacitance at the op is the
    kit model's C(V) at its reverse voltage (1 %); Zin moves (by more than 1e-4 of |Zin|), and by what
    an ideal capacitor of that capacitance from xdut.v1 to vdd gives (within 1 % of the change); the
    supply current does not move (a reverse-biased junction)."""
    _, jun, plain = zin
    blk = _model_block(PW2DN)
    ca_um2, csw_um = _cj_per_um(blk, _tt_pw_dnw_cj())
    mj, pb = float(_model_param(blk, "mj")), float(_model_param(blk, "pb"))
    mjsw, php = float(_model_param(blk, "mjsw")), float(_model_param(blk, "php"))
    vr = jun["vr"]
    want = (J_V1["area_um2"] * ca_um2 / (1 + vr / pb) ** mj + J_V1["perim_um"] * csw_um / (1 + vr / php) ** mjsw)
    z0, zj, zc = _z(plain), _z(jun), _z(plain, "_c")
    l0, r0 = _leq_rloss(z0)
    lj, rj = _leq_rloss(zj)
    print(f"junction v1 -> vdd at {vr:.3f} V reverse: {jun['cj'] * 1e15:.3f} fF (model C(V) {want * 1e15:.3f} fF); "
          f"Zin {z0:.4f} -> {zj:.4f} ohm (Leq {l0:.3f} -> {lj:.3f} nH, Rloss {r0:+.3f} -> {rj:+.3f} ohm), "
          f"ideal {jun['cj'] * 1e15:.3f} fF: {zc:.4f} ohm")
    assert 0.5 < vr < 1.8
    assert jun["cj"] == pytest.approx(want, rel=0.01)
    assert abs(zj - z0) > 1e-4 * abs(z0)
    assert abs(zj - zc) <= 0.01 * abs(zj - z0), (zj, zc, z0)
    assert jun["idd_a"] == pytest.approx(plain["idd_a"], rel=1e-6)


# ------------------------------------------------------------------ the benches take a wrapped netlist
def test_dut_reads_a_wrapped_netlist(wrapped_ve):
    """sim/gyrator_core/dut.py (what maps.py and mc.py --netlist load): the wrapped file is a DUT
    with the yaml's pins, C1 / C2 at c.xdut.xc1.c1 / c.xdut.xc2.c1, the yaml's code ranges; its
    header instances XDUT by pin name and the mismatch header renders too."""
    dut = D.load(wrapped_ve)
    assert dut.subckt == "gyrator_core" and list(dut.ports) == PINS and not dut.study
    assert dut.cap_paths == {"C1": "c.xdut.xc1.c1", "C2": "c.xdut.xc2.c1"}
    assert D.code_lines(c1=C1B, c2=C2A, netlist=wrapped_ve)[:2] == \
        [f"alter c.xdut.xc1.c1 = {C1B:g}", f"alter c.xdut.xc2.c1 = {D.fmt(C2A)}"]
    h = D.header("tt", "1.8", netlist=wrapped_ve)
    assert f".include {wrapped_ve.resolve()}" in h and "XDUT in vdd 0 vbn1 vbn6 vb2 vbp vg3 vtn vtp band ibb gyrator_core" in h
    assert "tt_mm" in mc.header("tt", "1.62", mismatch=True, netlist=wrapped_ve)
    codes, src = MP.codes_of(dut)
    assert src.startswith("design/gyrator_core.yaml") and codes["c1_max"] == 5e-12


def test_maps_allow_the_gate_lines_one_level_down():
    """maps.ALLOW (mc.py uses the same object): the singular-matrix line at the AC-coupled gates is
    tolerated on the schematic's node and on the same node inside the wrapped active cell, nowhere else."""
    def allowed(line):
        return not ngspice.scan_errors(line, MP.ALLOW)
    assert allowed("Warning: singular matrix:  check node xdut.g9")
    assert allowed("Warning: singular matrix:  check node xdut.xactive.g9")
    assert not allowed("Warning: singular matrix:  check node xdut.xactive.v1")
    assert not allowed("Warning: singular matrix:  check node xdut.xother.g9")


def test_maps_operating_point_seed_through_the_wrapper(wrapped_ve):
    """mc.op_seed (maps.Condition.prepare, map_op.spice: the seed every maps / Monte Carlo deck gets)
    on the wrapped stand-in with both junctions (v1, and the internal well net e): the live DC state,
    and `.nodeset` lines for the wrapper's nets and the active cell's inner nets alike."""
    op = mc.op_seed("tt", "1.8", {"band": 1, "trim": 0.0}, netlist=wrapped_ve, root=TB / "op_seed")
    print(f"op seed: {len(op['nodes'])} nodes, Idd {op['idd_mA']:.4f} mA")
    assert 2.0 < op["idd_mA"] < 4.5
    for n in ("xdut.v1", "xdut.v2", "xdut.c2s", "xdut.xactive.e", "xdut.xactive.g9", "xdut.xactive.v3"):
        assert f".nodeset v({n})=" in op["nodeset"], n
    assert 0.1 < op["nodes"]["xdut.xactive.e"] < 0.6 and 0.1 < op["nodes"]["xdut.v1"] < 0.7


def test_floating_conductors_get_a_bleeder_and_nothing_else():
    """A node only capacitors touch (a dummy poly stripe) gets one 1 Tohm bleeder to vss; a node a
    resistor or a device also touches, and a port, get none; a cell without a vss port fails closed."""
    sub = netlist.subckts(""".subckt act in vss x
C1 dummy in 1f
C2 dummy vss 2f
C3 wired vss 1f
R1 wired x 10
X1 in g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C4 g in 1f
.ends
""")[0]
    assert postlayout.floating_nodes(sub) == ["dummy"]
    assert postlayout.bleeder_lines(sub) == [f"RBLEED1 dummy vss {postlayout.BLEED_OHM:g}"]
    no_vss = netlist.subckts(".subckt act in gnd\nC1 dummy in 1f\n.ends\n")[0]
    with pytest.raises(postlayout.WrapError):
        postlayout.bleeder_lines(no_vss)
