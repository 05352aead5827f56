"""DRC gates: the testcell is clean on both decks; planted 5 nm faults trip the deck that
checks that rule (and, as the shared notes record, only that deck); the at-limit twin passes;
the runners fail closed."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import licon_gate  # noqa: E402
import met1_space  # noqa: E402
import prims_mix  # noqa: E402
import via3_space  # noqa: E402
from layout import testcell  # noqa: E402
from pgflow import drc, paths  # noqa: E402
from pgflow.paths import BUILD, REPO  # noqa: E402


@pytest.fixture(scope="module")
def kit():
    """Kit decks and tools for DRC; FAILS (never skips) with 'nokit' when absent."""
    missing = [str(p) for p in (paths.KLAYOUT_DRC, paths.MAGICRC) if not p.is_file()]
    missing += [t for t in ("klayout", "magic") if shutil.which(t) is None]
    if missing:
        pytest.fail("nokit: missing " + ", ".join(missing), pytrace=False)
    return paths.KIT


def both(gds, top):
    k = drc.klayout_drc(gds, top, BUILD / top / "drc_klayout")
    m = drc.magic_drc(gds, top, BUILD / top / "drc_magic")
    assert k.ran, k.summary()
    assert m.ran, m.summary()
    return k, m


def test_testcell_clean_on_both_decks(kit):
    gds, top = testcell.build()
    k, m = both(gds, top)
    assert k.categories == _full_category_count()
    assert k.counts == {}, k.summary()
    assert m.counts == {}, m.summary()
    assert k.ok and m.ok


def test_other_primitives_clean_on_both_decks(kit):
    """pfet + ntap_ring, nfet with a met2 drain strap, wire() and via_stack()."""
    gds, top = prims_mix.build()
    k, m = both(gds, top)
    assert k.ok, k.summary()
    assert m.ok, m.summary()
    from pgflow.ringcheck import check_rings
    r = check_rings(gds, top)
    assert r.ok and r.checked["nfet diffusion"] == 2, r.summary()


@pytest.mark.parametrize("case, limit, rule_k, rule_m", [
    (via3_space, 200, "via3.2", None),        # KLayout-only rule
    (licon_gate, 55, None, "licon.11"),       # Magic-only rule
    (met1_space, 140, "m1.2", "met1.2"),      # a rule both decks check
], ids=["via3.2-klayout-only", "licon.11-magic-only", "met1.2-both"])
def test_one_5nm_step_under_the_limit(kit, case, limit, rule_k, rule_m):
    gds, top = case.build(limit)
    k, m = both(gds, top)
    assert k.ok and m.ok, f"at the limit must pass: {k.summary()} | {m.summary()}"

    gds, top = case.build(limit - 5)
    k, m = both(gds, top)
    if rule_k:
        assert set(k.counts) == {rule_k} and k.counts[rule_k] > 0, k.summary()
    else:
        assert k.ok, f"KLayout is not expected to see this rule (shared notes): {k.summary()}"
    if rule_m:
        assert set(m.counts) == {rule_m} and m.counts[rule_m] > 0, m.summary()
    else:
        assert m.ok, f"Magic is not expected to see this rule (shared notes): {m.summary()}"


def _full_category_count() -> int:
    return sum(len(c) for c in drc.full_rule_set().values())


def test_klayout_full_rule_set_passes_the_category_gate(kit):
    """All four groups on (the sign-off run): the report's categories are the committed set."""
    gds, top = met1_space.build(140)
    r = drc.klayout_drc(gds, top, BUILD / top / "drc_klayout_full")
    assert r.ran and r.ok, r.summary()
    assert r.categories == _full_category_count() == 241


@pytest.mark.parametrize("dropped", drc.GROUPS)
def test_klayout_gate_fails_when_one_rule_group_is_dropped(kit, dropped):
    """Each group left out in turn (floating_met alone keeps 236 of 241 categories): the run
    fails and the reason names the missing group."""
    gds, top = met1_space.build(140)   # clean: only the category gate can fail it
    groups = tuple(g for g in drc.GROUPS if g != dropped)
    r = drc.klayout_drc(gds, top, BUILD / top / f"drc_klayout_no_{dropped}", groups=groups)
    assert not r.ran and not r.ok, r.summary()
    assert f"group {dropped}: " in r.reason and "rule set incomplete" in r.reason, r.reason
    assert 0 < r.categories < _full_category_count()


def test_klayout_gate_fails_closed_when_no_rule_group_runs(kit):
    gds, top = met1_space.build(135)   # has a real violation
    r = drc.klayout_drc(gds, top, BUILD / top / "drc_klayout_nogroups", groups=())
    assert not r.ran and not r.ok
    assert all(f"group {g}: " in r.reason for g in drc.GROUPS), r.reason


def test_rule_set_gap_names_groups():
    full = drc.full_rule_set()
    every = {c for cats in full.values() for c in cats}
    assert drc.rule_set_gap(every) == ""
    assert len(every) == 241 and set(full) == set(drc.GROUPS)
    gap = drc.rule_set_gap(every - set(full["floating_met"]))
    assert "group floating_met: 5 of 5 categories missing (m1.x" in gap and "group beol" not in gap, gap
    one = full["feol"][0]
    gap = drc.rule_set_gap(every - {one})
    assert gap.startswith("rule set incomplete, group feol: 1 of 83 categories missing") and one in gap, gap
    assert "does not know: zz.1" in drc.rule_set_gap(every | {"zz.1"})


@pytest.mark.parametrize("runner", [drc.klayout_drc, drc.magic_drc], ids=["klayout", "magic"])
def test_runners_fail_closed_on_bad_input(kit, runner):
    gds, top = met1_space.build(140)
    r = runner(gds, "no_such_cell", BUILD / top / f"drc_badtop_{runner.__name__}")
    assert not r.ran and not r.ok, r.summary()
    r = runner(BUILD / top / "missing.gds", top, BUILD / top / f"drc_nogds_{runner.__name__}")
    assert not r.ran and not r.ok, r.summary()


def test_parse_lyrdb_counts_items_per_category():
    d = BUILD / "unit_lyrdb"
    d.mkdir(parents=True, exist_ok=True)
    cats = "".join(f"<category><name>r{i}</name></category>" for i in range(3))
    items = ("<item><category>'r1'</category></item>" * 2) + "<item><category>r2</category></item>"
    (d / "x.lyrdb").write_text(f"<report-database><top-cell>T</top-cell><categories>{cats}</categories>"
                               f"<items>{items}</items></report-database>")
    names, counts, top = drc.parse_lyrdb(d / "x.lyrdb")
    assert (names, counts, top) == ({"r0", "r1", "r2"}, {"r1": 2, "r2": 1}, "T")


def test_magic_rule_id():
    assert drc.magic_rule_id("Diffusion contact to gate < 0.055um (licon.11)") == "licon.11"
    assert drc.magic_rule_id("Metal1 spacing < 0.14um (met1.2)") == "met1.2"


def test_cli_exit_codes(kit):
    gds, top = testcell.build()
    ok = subprocess.run([sys.executable, "-m", "pgflow.drc", str(gds), top], cwd=REPO,
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert "DRC PASS" in ok.stdout
    gds, top = licon_gate.build(50)
    bad = subprocess.run([sys.executable, "-m", "pgflow.drc", str(gds), top, "--deck", "magic"],
                         cwd=REPO, capture_output=True, text=True)
    assert bad.returncode != 0 and "licon.11" in bad.stdout
    broken = subprocess.run([sys.executable, "-m", "pgflow.drc", str(gds), "no_such_cell"],
                            cwd=REPO, capture_output=True, text=True)
    assert broken.returncode != 0 and "RUN FAILED" in broken.stdout
