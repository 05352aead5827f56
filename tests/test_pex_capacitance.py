"""The R+C netlist's capacitance rebuilt from the C-only extraction (pgflow.pex.rebuild_capacitance):
Magic's extresist counts each coupling capacitor of a resistive net again as capacitance to the
substrate (Magic issue 550), or, where it renames the net, keeps only that copy.  Known answers on
hand-written netlist pairs (tests/cases/pex_*_double_count.spice, pex_*_renamed_net.spice), garbled
inputs that must fail, and the real extraction of the PEX test cell."""
from __future__ import annotations

from pathlib import Path

import pytest

from pgflow import netlist, pex
from pgflow.paths import BUILD

CASES = Path(__file__).resolve().parent / "cases"
OUT = BUILD / "test_pex_capacitance"


def caps_by_pair(path: Path) -> dict:
    sub = netlist.subckts(Path(path).read_text())[-1]
    out: dict = {}
    for ln in sub.elements("C"):
        _, a, b, v = pex._cap_fields(ln)
        k = tuple(sorted((pex.net_of(a), pex.net_of(b))))
        out[k] = out.get(k, 0.0) + v
    return out


def caps_by_node(path: Path, net: str, substrate: str = "vss") -> dict:
    sub = netlist.subckts(Path(path).read_text())[-1]
    out: dict = {}
    for ln in sub.elements("C"):
        _, a, b, v = pex._cap_fields(ln)
        if pex.net_of(b) == substrate and pex.net_of(a) == net:
            out[a] = out.get(a, 0.0) + v
        elif pex.net_of(a) == substrate and pex.net_of(b) == net:
            out[b] = out.get(b, 0.0) + v
    return out


def rebuild(rc: str, c: str, top: str, name: str) -> tuple[Path, dict]:
    OUT.mkdir(parents=True, exist_ok=True)
    out = OUT / f"{name}.spice"
    rep = pex.rebuild_capacitance(CASES / rc, CASES / c, top, "vss", out)
    return out, rep


def test_double_count_removed_known_answer():
    out, rep = rebuild("pex_rc_double_count.spice", "pex_c_double_count.spice", "dc_cell", "dc")
    got = caps_by_pair(out)
    assert got[("a", "vss")] == pytest.approx(5e-15, rel=1e-6)
    assert got[("b", "vss")] == pytest.approx(3e-15, rel=1e-6)
    assert got[("a", "b")] == pytest.approx(10e-15, rel=1e-6)      # the coupling, once
    # Magic's distribution along a (1 : 2 over a.t0 : a.t1) is kept for the grounded part
    nodes = caps_by_node(out, "a")
    assert nodes["a.t0"] == pytest.approx(5e-15 / 3, rel=1e-6)
    assert nodes["a.t1"] == pytest.approx(10e-15 / 3, rel=1e-6)
    # the report shows the pattern: Magic's grounded total = own + coupling
    assert rep["a"]["rc_to_substrate_fF"] == pytest.approx(15.0)
    assert rep["a"]["c_only_to_substrate_fF"] == pytest.approx(5.0)
    # the resistors and the device are untouched
    sub = netlist.subckts(out.read_text())[-1]
    assert len(sub.elements("R")) == 3 and len(sub.elements("X")) == 1


def test_renamed_net_gets_its_coupling_back():
    out, rep = rebuild("pex_rc_renamed_net.spice", "pex_c_renamed_net.spice", "rn_cell", "rn")
    got = caps_by_pair(out)
    assert got[("a", "vss")] == pytest.approx(4e-15, rel=1e-6)
    assert got[("n_1_2", "vss")] == pytest.approx(2e-15, rel=1e-6)
    assert got[("a", "n_1_2")] == pytest.approx(7e-15, rel=1e-6)
    # the coupling lands on the renamed net's node with the most capacitance (n_1_2.n1: 6 of 9 fF)
    sub = netlist.subckts(out.read_text())[-1]
    coup = [ln for ln in sub.elements("C") if "vss" not in ln.split()[1:3]]
    assert len(coup) == 1 and "n_1_2.n1" in coup[0].split()
    assert rep["n_1_2"]["rc_coupling_fF"] == 0.0 and rep["n_1_2"]["c_only_coupling_fF"] == pytest.approx(7.0)


def test_both_orders_of_unequal_weights():
    """The node with the MOST capacitance takes a renamed net's coupling, whichever order the lines are in."""
    OUT.mkdir(parents=True, exist_ok=True)
    text = (CASES / "pex_rc_renamed_net.spice").read_text()
    swapped = text.replace("C1 n_1_2.n0 vss 3f", "C1 n_1_2.n0 vss 6f").replace("C2 n_1_2.n1 vss 6f", "C2 n_1_2.n1 vss 3f")
    src = OUT / "rn_swapped.spice"
    src.write_text(swapped)
    out = OUT / "rn_swapped_out.spice"
    pex.rebuild_capacitance(src, CASES / "pex_c_renamed_net.spice", "rn_cell", "vss", out)
    coup = [ln for ln in netlist.subckts(out.read_text())[-1].elements("C") if "vss" not in ln.split()[1:3]]
    assert len(coup) == 1 and "n_1_2.n0" in coup[0].split()


def test_garbled_rc_line_fails():
    OUT.mkdir(parents=True, exist_ok=True)
    bad = OUT / "garbled_rc.spice"
    bad.write_text((CASES / "pex_rc_double_count.spice").read_text().replace("C2 a.t1 vss 10f", "C2 a.t1 vss"))
    with pytest.raises(ValueError):
        pex.rebuild_capacitance(bad, CASES / "pex_c_double_count.spice", "dc_cell", "vss", OUT / "x.spice")


def test_garbled_value_fails():
    OUT.mkdir(parents=True, exist_ok=True)
    bad = OUT / "garbled_value.spice"
    bad.write_text((CASES / "pex_c_double_count.spice").read_text().replace("C2 b vss 3f", "C2 b vss f3"))
    with pytest.raises(ValueError):
        pex.rebuild_capacitance(CASES / "pex_rc_double_count.spice", bad, "dc_cell", "vss", OUT / "x.spice")


def test_net_missing_from_the_rc_netlist_fails():
    OUT.mkdir(parents=True, exist_ok=True)
    bad = OUT / "c_extra_net.spice"
    bad.write_text((CASES / "pex_c_double_count.spice").read_text().replace(".ends", "C9 a ghost 1f\n.ends"))
    with pytest.raises(ValueError, match="ghost"):
        pex.rebuild_capacitance(CASES / "pex_rc_double_count.spice", bad, "dc_cell", "vss", OUT / "x.spice")


def test_no_resistor_is_not_an_rc_netlist():
    with pytest.raises(ValueError, match="no resistor"):
        pex.rebuild_capacitance(CASES / "pex_c_double_count.spice", CASES / "pex_c_double_count.spice",
                                "dc_cell", "vss", OUT / "x.spice")


def test_substrate_must_be_a_port():
    with pytest.raises(ValueError, match="substrate"):
        pex.rebuild_capacitance(CASES / "pex_rc_double_count.spice", CASES / "pex_c_double_count.spice",
                                "dc_cell", "gnd", OUT / "x.spice")
