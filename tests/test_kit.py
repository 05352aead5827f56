"""Flow kit check (pgflow/kit.py, the `kit` prerequisite of every Makefile flow target).

With PDK=nokit, or PDK_ROOT pointing at an empty folder, `python -m pgflow.kit` and the make
flow targets stop with a line starting "nokit:", a non-zero exit, and build/ exactly as it
was (nothing written, nothing removed).  With the measured kit (PDK=sky130A, PDK_ROOT as
installed, /opt/pdk by default) the check passes.

make runs with `-o .venv/.installed`: the set-up (pip into the venv) is not what is tested here.
"""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from pgflow import kit, paths

REPO = paths.REPO
BUILD = paths.BUILD
MEASURED_PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW_TARGETS = ("netlist", "maps", "gds-v1", "gates-v1", "schpar", "schpar-maps", "schpar-mc")   # each runs the kit check first


def _env(**kw) -> dict:
    env = dict(os.environ, PDK="sky130A", PDK_ROOT=MEASURED_PDK_ROOT, PYTHONPATH=str(REPO))
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):   # under `make test`: no variables from the outer make
        env.pop(k, None)
    env.update(kw)
    return env


def _make(target: str, env: dict) -> subprocess.CompletedProcess:
    """`make TARGET` with the kit variables given on its command line too (they win over any
    the environment or an outer make hands down)."""
    return _run(["make", "-o", ".venv/.installed", target, f"PDK={env['PDK']}", f"PDK_ROOT={env['PDK_ROOT']}"], env)


def _snapshot() -> dict:
    """Every path under build/ with its kind, size and modification time."""
    if not BUILD.exists():
        return {}
    out = {}
    for p in sorted(BUILD.rglob("*")):
        st = p.lstat()
        out[str(p.relative_to(BUILD))] = (p.is_dir(), st.st_size, st.st_mtime_ns)
    return out


def _run(args: list[str], env: dict) -> subprocess.CompletedProcess:
    return subprocess.run(args, cwd=REPO, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def _assert_refused(p: subprocess.CompletedProcess, words: str) -> None:
    lines = [ln for ln in p.stderr.splitlines() if ln.startswith("nokit:")]
    assert p.returncode != 0, p.stdout + p.stderr
    assert lines and words in lines[0], p.stderr


def test_kit_check_passes_on_the_measured_kit():
    p = _run([sys.executable, "-m", "pgflow.kit"], _env())
    assert p.returncode == 0, p.stdout + p.stderr
    assert "kit: sky130A" in p.stdout and "nokit" not in p.stderr
    assert kit.kit_problems(pdk="sky130A", pdk_root=MEASURED_PDK_ROOT) == []
    before = _snapshot()
    m = _make("kit", _env())
    assert m.returncode == 0 and "kit: sky130A" in m.stdout, m.stdout + m.stderr
    assert _snapshot() == before


@pytest.mark.parametrize("target", ("kit",) + FLOW_TARGETS)
def test_nokit_pdk_name_is_refused_and_build_untouched(target):
    before = _snapshot()
    env = _env(PDK="nokit")
    if target == "kit":
        p = _run([sys.executable, "-m", "pgflow.kit"], env)
        assert p.returncode == kit.EXIT_NOKIT
    else:
        p = _make(target, env)
    _assert_refused(p, "PDK=nokit, but gyrator_core.yaml asks for PDK sky130A")
    assert _snapshot() == before, "build/ changed"


@pytest.mark.parametrize("target", ("kit",) + FLOW_TARGETS)
def test_nokit_empty_pdk_root_is_refused_and_build_untouched(target, tmp_path):
    empty = tmp_path / "empty_pdk_root"
    empty.mkdir()
    before = _snapshot()
    env = _env(PDK_ROOT=str(empty))
    if target == "kit":
        p = _run([sys.executable, "-m", "pgflow.kit"], env)
        assert p.returncode == kit.EXIT_NOKIT
    else:
        p = _make(target, env)
    _assert_refused(p, f"kit sky130A not found: {empty / 'sky130A'} is not a folder")
    assert _snapshot() == before, "build/ changed"
    assert list(empty.iterdir()) == []


def test_nokit_incomplete_kit_names_the_missing_files(tmp_path):
    """A kit folder without its files: every missing file is named."""
    (tmp_path / "sky130A").mkdir()
    problems = kit.kit_problems(pdk="sky130A", pdk_root=tmp_path)
    assert len(problems) == 1 and problems[0].startswith("nokit: kit sky130A under PDK_ROOT=")
    for what in kit.KIT_FILES:
        assert what in problems[0]
