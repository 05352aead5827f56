"""gyrator_core_active: the cell the layout draws, generated beside gyrator_core by
xschem/gen_gyrator_core.py from design/gyrator_core.yaml (`bank_caps: [C1, C2]`).

* the yaml: bank_caps names the tuning banks C1, C2; pgflow.design.Design.active() is every other
  device, unchanged, with pins = gyrator_core's 12 pins in order followed by v2 v1 c2s and no subckt
  parameters; a bank_caps entry that is no capacitor, or repeated, is refused; without bank_caps there
  is no active cell; the drawing must leave out exactly the yaml's bank caps;
* the committed xschem/gyrator_core_active.sch/.sym are byte-equal to a fresh generation; the
  schematic holds kit devices, pins, wires and labels only, every yaml device but C1 / C2, every signal
  net wired and named once (v2, v1, c2s by their pin symbols); the drawing check passes it and refuses
  the planted drawing faults of gyrator_core's tests (open, short, wire through a device, overlap)
  drawn on the active cell's tables;
* the symbol: pins in the .subckt order, no parameters; an instance netlists in that order;
* its finished LVS and sim netlists hold exactly the yaml devices but C1 / C2 (expectations built
  here from the raw yaml, as tests/test_gyrator_core_schematic.py builds them); the generator's checker
  passes them;
* gyrator_core == gyrator_core_active + C1 + C2, element by element with the same values (checked
  here independently, and by the generator's check_composition, which `make netlist` runs); the
  planted faults tests/cases/active_fault_c1_inside.py (C1 left inside the active cell) and
  active_fault_m7_w.py (M7 5 nm wider in the active cell only) fail both checks, in both variants;
* make_netlists writes all four netlists, and none when the committed active schematic is stale
  (tests/cases/sch_stale_active_m7_w.py).
Run folders: build/postlayout/test_active/.  No test skips: a missing kit or tool fails with "nokit".
"""
from __future__ import annotations

import importlib
import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parent.parent
for _p in (REPO, REPO / "tests", REPO / "tests" / "cases"):
    if str(_p) not in sys.path:
        sys.path.insert(0, str(_p))

import sch_devices_overlap  # noqa: E402
import sch_route_open  # noqa: E402
import sch_route_short  # noqa: E402
import sch_route_through_device  # noqa: E402
import sch_stale_active_m7_w  # noqa: E402
import sym_bench  # noqa: E402
from pgflow import design as pdesign  # noqa: E402
from pgflow import netlist, ngspice, paths  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402
from pgflow.xschem import fresh_run_dir, netlist_sch  # noqa: E402
from test_gyrator_core_schematic import NAME_SYMBOLS, expected, parse_line, same_value  # noqa: E402

CORE = "gyrator_core"
CELL = "gyrator_core_active"
YAML = REPO / "design" / f"{CORE}.yaml"
SCH = REPO / "xschem" / f"{CELL}.sch"
SYM = REPO / "xschem" / f"{CELL}.sym"
CORE_SCH = REPO / "xschem" / f"{CORE}.sch"
CORE_SYM = REPO / "xschem" / f"{CORE}.sym"
GEN = REPO / "xschem" / f"gen_{CORE}.py"
TB = BUILD / "postlayout" / "test_active"
#: the brief: the active cell is every device but these, its pins the core's followed by these nets
BANK = ["C1", "C2"]
EXTRA_PINS = ["v2", "v1", "c2s"]
ALLOWED_SYMBOLS = {f"sky130_fd_pr/{m}.sym" for m in
                   ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "cap_mim_m3_1", "res_xhigh_po_0p35",
                    "res_high_po_2p85")}
ALLOWED_SYMBOLS |= {"devices/ipin.sym", "devices/iopin.sym", "devices/lab_pin.sym", "devices/lab_wire.sym"}
ACTIVE_FAULTS = ["c1_inside", "m7_w"]


@pytest.fixture(scope="module")
def gen():
    spec = importlib.util.spec_from_file_location("gen_gyrator_core", GEN)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod          # dataclasses resolve annotations through sys.modules
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def y():
    return yaml.safe_load(YAML.read_text())


@pytest.fixture(scope="module")
def kit():
    missing = [str(p) for p in (paths.XSCHEMRC, paths.SPICE_LIB) if not p.is_file()]
    missing += [t for t in ("xschem", ngspice.NGSPICE) if shutil.which(t) is None]
    if missing:
        pytest.fail("nokit: missing " + ", ".join(missing), pytrace=False)
    return paths.KIT


def active_names(y) -> list[str]:
    return sorted(n for sec in ("devices", "capacitors", "resistors") for n in y[sec] if n not in BANK)


# ------------------------------------------------------------------ the yaml and the design
def test_yaml_names_the_bank_caps(y):
    assert y["bank_caps"] == BANK
    d = pdesign.load(YAML)
    assert d.bank_caps == BANK and d.bank_nets() == EXTRA_PINS


def test_active_design_is_the_yaml_without_the_banks(y):
    d = pdesign.load(YAML)
    a = d.active()
    assert a.cell == CELL
    assert a.pins == y["pins"] + EXTRA_PINS
    assert a.params == {} and a.bank_caps == []
    assert sorted(a.names()) == active_names(y)
    for n in a.fets:
        assert a.fets[n] == d.fets[n]
    for n in a.caps:
        assert a.caps[n] == d.caps[n]
    for n in a.res:
        assert a.res[n] == d.res[n]
    assert {"C1", "C2"} <= set(d.caps)                  # the full design keeps them


def test_bank_caps_bad_forms_raise(y):
    """bank_caps naming a transistor, an unknown name or a repeat: refused by name; a design without
    bank_caps loads as before and has no active cell."""
    d = fresh_run_dir(TB / "yaml_bad")
    for bad, msg in ((["C1", "M1"], r"bank_caps: \['M1'\] are not capacitors"),
                     (["C1", "C9"], r"bank_caps: \['C9'\] are not capacitors"),
                     (["C1", "C1"], "bank_caps: repeated"),
                     ("C1", "bank_caps: expected a list")):
        yy = dict(y, bank_caps=bad)
        p = d / "bad.yaml"
        p.write_text(yaml.safe_dump(yy, sort_keys=False))
        with pytest.raises(ValueError, match=msg):
            pdesign.load(p)
    yy = {k: v for k, v in y.items() if k != "bank_caps"}
    p = d / "no_banks.yaml"
    p.write_text(yaml.safe_dump(yy, sort_keys=False))
    dd = pdesign.load(p)
    assert dd.bank_caps == [] and sorted(dd.caps) == sorted(y["capacitors"])
    with pytest.raises(ValueError, match="no bank_caps"):
        dd.active()


def test_drawing_must_leave_out_the_yaml_bank_caps(gen, y):
    """A yaml whose bank_caps differ from the caps the active drawing leaves out (only C1): refused."""
    d = fresh_run_dir(TB / "yaml_c1_only")
    p = d / "gyrator_core.yaml"
    p.write_text(yaml.safe_dump(dict(y, bank_caps=["C1"]), sort_keys=False))
    with pytest.raises(ValueError, match=r"bank_caps \['C1'\] != the caps"):
        gen.load_active_design(p)


# ------------------------------------------------------------------ source and drawing
def test_committed_active_sources_are_up_to_date(gen):
    d = fresh_run_dir(TB / "gen")
    sch, sym = gen.write(d, gen.load_active_design())
    assert sch.name == SCH.name and sym.name == SYM.name
    assert sch.read_bytes() == SCH.read_bytes(), f"{SCH} is stale: run python {GEN.relative_to(REPO)}"
    assert sym.read_bytes() == SYM.read_bytes(), f"{SYM} is stale: run python {GEN.relative_to(REPO)}"


def _sch_instances(text: str) -> list[tuple[str, dict[str, str]]]:
    out = []
    for m in re.finditer(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*?)\}$", text, flags=re.M | re.S):
        out.append((m.group(1), dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", m.group(2)))))
    return out


def test_active_schematic_holds_kit_devices_pins_wires_and_labels_only(y):
    text = SCH.read_text()
    syms = re.findall(r"^C \{([^}]*)\}", text, flags=re.M)
    assert syms and set(syms) <= ALLOWED_SYMBOLS, set(syms) - ALLOWED_SYMBOLS
    inst = _sch_instances(text)
    assert len(inst) == len(syms)
    devs = sorted(a["name"] for s, a in inst if s.startswith("sky130_fd_pr/"))
    assert devs == active_names(y)
    pins = [a["lab"] for s, a in inst if s in ("devices/ipin.sym", "devices/iopin.sym")]
    assert pins == y["pins"] + EXTRA_PINS
    assert {a["lab"] for s, a in inst if s == "devices/iopin.sym"} == {"in", "vdd", "vss", *EXTRA_PINS}
    heads = {ln[:2] for ln in text.splitlines() if ln[:2] in ("B ", "L ", "P ", "A ", "F ")}
    assert not heads, heads


def test_active_signal_nets_are_wired_and_named_once(y):
    """Every net that is not a supply or a bias/control pin -- v2, v1, c2s included, now pins -- has
    wires and ONE name symbol (its pin symbol for in, v2, v1, c2s)."""
    text = SCH.read_text()
    inst = _sch_instances(text)
    label_nets = {p for p in y["pins"] if p != "in"}
    nets = set()
    for v in y["devices"].values():
        nets |= set(v[1:5])
    for n, c in y["capacitors"].items():
        if n not in BANK:
            nets |= {c["top"], c["bottom"]}
    for r in y["resistors"].values():
        nets |= {r["a"], r["b"]}
    signal = sorted(nets - label_nets)
    assert {"v1", "v2", "v3", "v4", "e", "in", "g1", "g3", "g6", "g9", "vbpb", "c2s"} == set(signal)
    wires = re.findall(r"^N (\S+) (\S+) (\S+) (\S+) \{lab=(\S+)\}$", text, flags=re.M)
    for n in signal:
        names = [a for s, a in inst if s in NAME_SYMBOLS and a.get("lab") == n]
        assert len(names) == 1, f"{n}: {len(names)} name symbols"
        assert sum(1 for w in wires if w[4] == n) >= 2, f"{n}: not wired"
    for n in EXTRA_PINS:
        assert [s for s, a in inst if a.get("lab") == n] == ["devices/iopin.sym"], n


def test_active_drawing_check_passes(gen):
    a = gen.load_active_design()
    assert gen.check_drawing(a, gen.layout(a)) == []


def test_active_drawing_refuses_the_planted_faults(gen):
    """The drawing faults of gyrator_core's tests, planted in the active cell's tables."""
    a = gen.load_active_design()
    sh = gen.SHEETS[CELL]
    with pytest.raises(ValueError, match=r"CC1\.c1 \(v3\)"):
        gen.layout(a, routes=sch_route_open.plant(sh.routes))
    bad = gen.check_drawing(a, gen.layout(a, routes=sch_route_short.plant(sh.routes)))
    assert any("v3" in b and "g1" in b for b in bad), bad
    bad = gen.check_drawing(a, gen.layout(a, routes=sch_route_through_device.plant(sh.routes)))
    assert any("runs through M1" in b for b in bad), bad
    bad = gen.check_drawing(a, gen.layout(a, place=sch_devices_overlap.plant(sh.place)))
    assert any("MCB2 and MCBP overlap" in b for b in bad), bad


def test_active_symbol_pins_in_order(y):
    text = SYM.read_text()
    names = re.findall(r"^B 5 .*\{name=(\S+) ", text, flags=re.M)
    assert names == y["pins"] + EXTRA_PINS
    assert 'format="@name @pinlist @symname"' in text
    assert 'template="name=x1"' in text


def test_active_symbol_instance_netlists_in_order(kit, y):
    """A bench instancing xschem/gyrator_core_active.sym (tests/cases/sym_bench.py): the X line follows
    the .subckt port order and carries no parameter."""
    d = fresh_run_dir(TB / "sym_bench")
    bench = sym_bench.build(SYM, d)
    r = netlist_sch(bench, lvs=True, run_dir=d / "xschem")
    assert r.ok, r.summary()
    top = netlist.find(netlist.subckts(r.spice.read_text()), sym_bench.TOP)
    inst = [ln for ln in top.lines if ln.lower().startswith("x1 ")]
    assert len(inst) == 1, top.lines
    toks = inst[0].split()
    assert toks[1:-1] == [f"t_{p}" for p in y["pins"] + EXTRA_PINS] and toks[-1] == CELL, inst[0]


# ------------------------------------------------------------------ netlists
@pytest.fixture(scope="module")
def nets(kit, gen):
    """{(cell, lvs): finished netlist text} of the committed gyrator_core and gyrator_core_active."""
    out = {}
    for cell, d in ((CORE, gen.load_design()), (CELL, gen.load_active_design())):
        for lvs in (True, False):
            kind = "lvs" if lvs else "sim"
            r = netlist_sch(REPO / "xschem" / f"{cell}.sch", lvs=lvs, run_dir=TB / f"xschem_{cell}_{kind}")
            assert r.ok, r.summary()
            out[(cell, lvs)] = gen.finish_netlist(r.spice.read_text(), d, lvs)
    return out


def _elements(text: str, cell: str) -> dict[str, tuple]:
    sub = netlist.find(netlist.subckts(text), cell)
    got = {}
    for ln in sub.lines:
        name, nets_, model, par = parse_line(ln)
        assert name.upper() not in got, f"repeated: {ln}"
        got[name.upper()] = (nets_, model, par)
    return got


@pytest.mark.parametrize("lvs", [True, False], ids=["lvs", "sim"])
def test_active_netlist_is_the_yaml_without_the_banks(nets, gen, y, lvs):
    """The finished netlist: one .subckt gyrator_core_active <12 pins + v2 v1 c2s>, no parameters,
    exactly the yaml's devices but C1 / C2, with the yaml's nets, models and values."""
    text = nets[(CELL, lvs)]
    assert "IS MISSING" not in text
    blocks = netlist.subckts(text)
    assert [b.name for b in blocks] == [CELL]
    assert blocks[0].ports == y["pins"] + EXTRA_PINS and blocks[0].params == {}
    assert [ln for ln in text.splitlines() if ln.startswith(".subckt")] == \
        [f".subckt {CELL} {' '.join(y['pins'] + EXTRA_PINS)}"]
    want = {k: v for k, v in expected(y, lvs).items() if k not in {"X" + b for b in BANK}}
    got = _elements(text, CELL)
    assert sorted(got) == sorted(want) == sorted("X" + n.upper() for n in active_names(y))
    for k, (nets_, model, par) in want.items():
        gnets, gmodel, gpar = got[k]
        assert (gnets, gmodel) == (nets_, model), k
        assert sorted(gpar) == sorted(par), k
        for p, v in par.items():
            assert same_value(gpar[p], v), f"{k}: {p}={gpar[p]} != {v}"
    assert gen.check_netlist(text, gen.load_active_design(), lvs=lvs) == []


@pytest.mark.parametrize("lvs", [True, False], ids=["lvs", "sim"])
def test_core_is_active_plus_banks(nets, gen, lvs):
    """gyrator_core == gyrator_core_active + C1 + C2: the same element names but C1 / C2, each the
    same nets, model and every parameter value; C1 / C2 are the generator's bank_line (what the
    post-layout wrapper writes); the generator's check_composition agrees."""
    core, act = nets[(CORE, lvs)], nets[(CELL, lvs)]
    gc, ga = _elements(core, CORE), _elements(act, CELL)
    assert sorted(gc) == sorted([*ga, *("X" + b for b in BANK)])
    for k, v in ga.items():
        assert gc[k] == v, k
    d = gen.load_design()
    lines = netlist.find(netlist.subckts(core), CORE).lines
    for b in BANK:
        assert gen.bank_line(d, b, lvs) in lines, b
    assert gen.check_composition(core, act, d, lvs) == []


def test_bank_lines_are_the_schematics(nets, gen):
    d = gen.load_design()
    assert gen.bank_line(d, "C1", False) == \
        "XC1 v2 v1 sky130_fd_pr__cap_mim_m3_1 W='sqrt(c1/2e-15)-0.15' L='sqrt(c1/2e-15)-0.15' MF=1 m=1"
    assert gen.bank_line(d, "C2", True) == \
        f"XC2 v2 c2s sky130_fd_pr__cap_mim_m3_1 W={gen.fmt(d.caps['C2'].w)} L={gen.fmt(d.caps['C2'].l)} m=1"


def _cases(prefix: str) -> list[str]:
    return sorted(p.stem.removeprefix(prefix) for p in (REPO / "tests" / "cases").glob(f"{prefix}*.py"))


def test_every_active_fault_case_is_run():
    assert _cases("active_fault_") == sorted(ACTIVE_FAULTS)


@pytest.mark.parametrize("lvs", [True, False], ids=["lvs", "sim"])
@pytest.mark.parametrize("fault", ACTIVE_FAULTS)
def test_composition_check_fails_closed(nets, gen, fault, lvs):
    mod = importlib.import_module(f"active_fault_{fault}")          # tests/cases/active_fault_<fault>.py
    core, act = nets[(CORE, lvs)], nets[(CELL, lvs)]
    bad = mod.plant(act, core)
    assert bad != act, f"fault {fault} was not planted"
    d = gen.load_design()
    assert gen.check_composition(core, act, d, lvs) == []
    probs = gen.check_composition(core, bad, d, lvs)
    assert probs, fault
    assert gen.check_netlist(bad, gen.load_active_design(), lvs=lvs), fault
    want = {"c1_inside": "XC1", "m7_w": "XM7"}[fault]
    assert any(p.startswith(want + ":") for p in probs), probs


# ------------------------------------------------------------------ make netlist
def test_make_netlists_writes_both_cells(kit, gen, nets):
    out = TB / "make"
    rc = gen.make_netlists(out_dir=out)
    assert rc == 0
    for cell in (CORE, CELL):
        for lvs in (True, False):
            f = out / f"{cell}.{'lvs' if lvs else 'sch'}.spice"
            assert f.read_text() == nets[(cell, lvs)], f


def test_make_netlists_refuses_a_stale_active_schematic(kit, gen):
    d = fresh_run_dir(TB / "stale")
    for f in (CORE_SCH, CORE_SYM, SYM):
        shutil.copy(f, d / f.name)
    (d / SCH.name).write_text(sch_stale_active_m7_w.plant(SCH.read_text()))   # tests/cases/sch_stale_active_m7_w.py
    out = TB / "stale_out"
    rc = gen.make_netlists(sch_dir=d, out_dir=out)
    assert rc != 0
    assert not [f.name for f in out.glob("*.spice")]
