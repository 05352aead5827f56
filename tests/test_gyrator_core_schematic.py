"""gyrator_core schematic (xschem/gen_gyrator_core.py -> xschem/gyrator_core.sch/.sym).

* the committed .sch/.sym are byte-equal to a fresh generation from design/gyrator_core.yaml;
* the schematic holds kit devices, pins and labels only (no ideal element);
* the xschem LVS netlist (lvs_netlist 1) and simulation netlist (lvs_netlist 0) hold exactly the
  yaml devices with the yaml nets and values (expectations built here from the yaml, independently
  of the generator's own checker), and the generator's checker fails on planted faults;
* the symbol's pin order is the yaml order (an instance of it in a bench netlists that way);
* the simulation netlist loads in ngspice with the kit models (tt) and `op` converges;
* `python xschem/gen_gyrator_core.py --netlist` (make netlist) writes both netlists and refuses
  a stale committed schematic.
Test inputs live in tests/cases/: the op bench (schematic_op.spice), one file per planted
netlist fault (netlist_fault_*.py), the stale-schematic fault (sch_stale_c1_w.py) and the
symbol bench (sym_bench.py).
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

from pgflow import netlist, ngspice, paths  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402
from pgflow.xschem import fresh_run_dir, netlist_sch  # noqa: E402

sys.path.insert(0, str(REPO / "tests" / "cases"))
import sch_stale_c1_w  # noqa: E402
import sym_bench  # noqa: E402
from _decks import render  # noqa: E402

CELL = "gyrator_core"
YAML = REPO / "design" / f"{CELL}.yaml"
SCH = REPO / "xschem" / f"{CELL}.sch"
SYM = REPO / "xschem" / f"{CELL}.sym"
GEN = REPO / "xschem" / f"gen_{CELL}.py"
TB = BUILD / CELL / "test_schematic"          # this module's run folders live under here

#: ideal bias of the op check (V)
BIAS = {"vdd": 1.8, "vss": 0.0, "vbn1": 0.8, "vbn6": 0.6, "vb2": 1.4, "vbc": 1.5, "vbp": 0.9}
FET_SIM = {"ad": "'int((nf+1)/2) * W/nf * 0.29'", "pd": "'2*int((nf+1)/2) * (W/nf + 0.29)'",
           "as": "'int((nf+2)/2) * W/nf * 0.29'", "ps": "'2*int((nf+2)/2) * (W/nf + 0.29)'",
           "nrd": "'0.29 / W'", "nrs": "'0.29 / W'", "sa": "0", "sb": "0", "sd": "0"}
ALLOWED_SYMBOLS = {f"sky130_fd_pr/{m}.sym" for m in
                   ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "cap_mim_m3_1", "res_xhigh_po_0p35")}
ALLOWED_SYMBOLS |= {"devices/ipin.sym", "devices/iopin.sym", "devices/opin.sym", "devices/lab_pin.sym"}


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
def design():
    return yaml.safe_load(YAML.read_text())


@pytest.fixture(scope="module")
def gen():
    return _gen_module()


# ------------------------------------------------------------------ expectations from the yaml
def expected(design, lvs: bool) -> dict[str, tuple[list[str], str, dict]]:
    """Instance name (upper) -> (nets, model, params) as the netlist must carry them."""
    out = {}
    for n, (model, d, g, s, b, w, l, nf) in design["devices"].items():
        p = {"l": l, "w": w, "nf": nf, "m": 1}
        if not lvs:
            p |= {"mult": 1, **FET_SIM}
        out["X" + n.upper()] = ([d, g, s, b], f"sky130_fd_pr__{model}", p)
    for n, (top, bot, w, l) in design["capacitors"].items():
        p = {"w": w, "l": l, "m": 1} | ({} if lvs else {"mf": 1})
        out["X" + n.upper()] = ([top, bot], "sky130_fd_pr__cap_mim_m3_1", p)
    for n, (a, b, l) in design["resistors"].items():
        out["X" + n.upper()] = ([a, b, "vss"], "sky130_fd_pr__res_xhigh_po_0p35", {"l": l, "mult": 1, "m": 1})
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


def assert_netlist_is_yaml(spice: Path, design, lvs: bool) -> netlist.Subckt:
    text = spice.read_text()
    assert "IS MISSING" not in text
    blocks = netlist.subckts(text)
    assert [b.name for b in blocks] == [CELL], [b.name for b in blocks]
    sub = blocks[0]
    assert sub.ports == design["pins"]
    want = expected(design, lvs)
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


# ------------------------------------------------------------------ source
def test_committed_sources_are_up_to_date(gen):
    d = fresh_run_dir(TB / "gen")
    sch, sym = gen.write(d)
    assert sch.read_bytes() == SCH.read_bytes(), f"{SCH} is stale: run python {GEN.relative_to(REPO)}"
    assert sym.read_bytes() == SYM.read_bytes(), f"{SYM} is stale: run python {GEN.relative_to(REPO)}"


def test_schematic_holds_kit_devices_and_pins_only(design):
    syms = re.findall(r"^C \{([^}]*)\}", SCH.read_text(), flags=re.M)
    assert syms and set(syms) <= ALLOWED_SYMBOLS, set(syms) - ALLOWED_SYMBOLS
    n_dev = sum(1 for s in syms if s.startswith("sky130_fd_pr/"))
    assert n_dev == len(design["devices"]) + len(design["capacitors"]) + len(design["resistors"])
    pins = re.findall(r"^C \{devices/i?o?pin\.sym\} .*lab=(\S+)\}$", SCH.read_text(), flags=re.M)
    assert pins == design["pins"]


def test_symbol_pins_in_yaml_order(design):
    names = re.findall(r"^B 5 .*\{name=(\S+) ", SYM.read_text(), flags=re.M)
    assert names == design["pins"]


# ------------------------------------------------------------------ netlists
@pytest.fixture(scope="module")
def lvs_net(kit):
    r = netlist_sch(SCH, lvs=True, run_dir=TB / "xschem_lvs")
    assert r.ok, r.summary()
    return r.spice


@pytest.fixture(scope="module")
def sim_net(kit):
    r = netlist_sch(SCH, lvs=False, run_dir=TB / "xschem_sim")
    assert r.ok, r.summary()
    return r.spice


def test_lvs_netlist_is_the_yaml(lvs_net, design, gen):
    assert_netlist_is_yaml(lvs_net, design, lvs=True)
    text = lvs_net.read_text()
    # one line of each kind, as xschem writes them (documented in the hand-over), from the yaml
    d = gen.load_design()
    for n in ("M2", "MP2"):
        f = d.fets[n]
        assert (f"X{n} {f.d} {f.g} {f.s} {f.b} sky130_fd_pr__{f.model} L={gen.fmt(f.l)} "
                f"W={gen.fmt(f.w)} nf={f.nf} m=1\n") in text
    c = d.caps["C1"]
    assert f"XC1 {c.top} {c.bottom} sky130_fd_pr__cap_mim_m3_1 W={gen.fmt(c.w)} L={gen.fmt(c.l)} m=1\n" in text
    r = d.res["RB1"]
    assert f"XRB1 {r.a} {r.b} vss sky130_fd_pr__res_xhigh_po_0p35 L={gen.fmt(r.l)} mult=1 m=1\n" in text
    assert gen.check_netlist(text, gen.load_design(), lvs=True) == []


def test_sim_netlist_is_the_yaml(sim_net, design, gen):
    assert_netlist_is_yaml(sim_net, design, lvs=False)
    assert gen.check_netlist(sim_net.read_text(), gen.load_design(), lvs=False) == []


NETLIST_FAULTS = ["cap_swapped", "w_changed", "device_dropped", "ideal_added",
                  "missing_symbol", "port_order", "res_body", "sim_param_in_lvs"]


def test_every_netlist_fault_case_is_run():
    cases = REPO / "tests" / "cases"
    on_disk = sorted(p.stem.removeprefix("netlist_fault_") for p in cases.glob("netlist_fault_*.py"))
    assert on_disk == sorted(NETLIST_FAULTS)


@pytest.mark.parametrize("fault", NETLIST_FAULTS)
def test_netlist_checker_fails_closed(lvs_net, gen, fault):
    text = lvs_net.read_text()
    bad = importlib.import_module(f"netlist_fault_{fault}").plant(text)   # tests/cases/netlist_fault_<fault>.py
    assert bad != text, f"fault {fault} was not planted"
    assert gen.check_netlist(bad, gen.load_design(), lvs=True), fault


def test_symbol_instance_netlists_in_yaml_order(kit, design):
    """A bench instancing xschem/gyrator_core.sym: the X line follows the .subckt port order."""
    d = fresh_run_dir(TB / "sym_bench")
    bench = sym_bench.build(SYM, d)                      # tests/cases/sym_bench.py
    r = netlist_sch(bench, lvs=True, run_dir=d / "xschem")
    assert r.ok, r.summary()
    blocks = netlist.subckts(r.spice.read_text())
    top = netlist.find(blocks, sym_bench.TOP)
    inst = [ln for ln in top.lines if ln.lower().startswith("x1 ")]
    assert len(inst) == 1, top.lines
    toks = inst[0].split()
    assert toks[1:-1] == [f"t_{p}" for p in design["pins"]] and toks[-1] == CELL, inst[0]
    sub = netlist.find(blocks, CELL)
    assert sub is not None and sub.ports == design["pins"]


# ------------------------------------------------------------------ ngspice
def op_deck(spice: Path, ports: list[str], internal: list[str], fets: dict[str, str]) -> str:
    """tests/cases/schematic_op.spice: kit models (tt), the schematic netlist, gyrator_core with
    ideal bias sources, `op`."""
    src = [f"V{p} {p} 0 {BIAS[p]}" for p in ports if p in BIAS]
    prints = ["v(in)"] + [f"v(x1.{n})" for n in internal]
    ids = [f"@m.x1.x{n.lower()}.msky130_fd_pr__{m}[id]" for n, m in fets.items()]
    return render("schematic_op", LIB=ngspice.lib_line("tt"), NETLIST=spice, SOURCES="\n".join(src),
                  PORTS=" ".join(ports), CELL=CELL, NODES=" ".join(prints),
                  ID_PRINTS="\n".join(f"print {i}" for i in ids))


def test_sim_netlist_loads_in_ngspice_op(sim_net, design):
    ports = netlist.find(netlist.read_subckts(sim_net), CELL).ports
    assert set(ports) - set(BIAS) == {"in"}
    nets = {n for v in design["devices"].values() for n in v[1:5]}
    nets |= {n for v in design["capacitors"].values() for n in v[:2]}
    nets |= {n for v in design["resistors"].values() for n in v[:2]}
    internal = sorted(nets - set(ports))
    fets = {n: v[0] for n, v in design["devices"].items()}
    deck = op_deck(sim_net, ports, internal, fets)
    names = ["v(in)"] + [f"v(x1.{n})" for n in internal] + \
            [f"@m.x1.x{n.lower()}.msky130_fd_pr__{m}[id]" for n, m in fets.items()]
    r = ngspice.run(deck, TB / "ngspice_op", "op", expect=names)
    for n in names[:1 + len(internal)]:
        assert -0.05 <= r[n] <= 1.85, f"{n} = {r[n]} V outside the rails"
    for n in names[1 + len(internal):]:
        assert math.isfinite(r[n]), n


# ------------------------------------------------------------------ make netlist
def test_make_netlist_cli(kit, design):
    """The `make netlist` command: both netlists written and equal to the yaml."""
    out = BUILD / CELL
    p = subprocess.run([sys.executable, str(GEN), "--netlist"], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert_netlist_is_yaml(out / f"{CELL}.lvs.spice", design, lvs=True)
    assert_netlist_is_yaml(out / f"{CELL}.sch.spice", design, lvs=False)


def test_make_netlist_refuses_stale_schematic(kit, gen):
    d = fresh_run_dir(TB / "stale")
    shutil.copy(SYM, d / SYM.name)
    (d / SCH.name).write_text(sch_stale_c1_w.plant(SCH.read_text()))   # tests/cases/sch_stale_c1_w.py
    out = TB / "stale_out"
    rc = gen.make_netlists(sch_dir=d, out_dir=out)
    assert rc != 0
    assert not (out / f"{CELL}.lvs.spice").exists() and not (out / f"{CELL}.sch.spice").exists()
