"""CI tool and kit check (pgflow/toolcheck.py, called by .ci/run): fake tool outputs.

The family of each version is the gate: the measured major.minor (ngspice: major) passes at
any patch level, one step either side fails; missing magic, a missing kit and an unreadable
version fail with a clear line; OpenVAF is optional.  The CLI is run once with fake tools on
PATH (scripts printing a version) to see the exit code and the messages."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from pgflow import kit, toolcheck
from pgflow.paths import REPO

# what the tools print on this machine (the measured versions), trimmed
MEASURED_OUTPUT = {
    "magic": "8.3.629\n",
    "netgen": "Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970\n"
              "Warning: netgen command 'format' use fully-qualified name '::netgen::format'\n",
    "klayout": "KLayout 0.30.8\n",
    "ngspice": "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU\n",
    "xschem": "XSCHEM V3.4.7\nCopyright (C) 1998-2024 Stefan Schippers\n",
    "openvaf": "OpenVAF-reloaded unknown\n",
}
TOOL = {t.name: t for t in toolcheck.TOOLS}


def _with(**kw):
    out = dict(MEASURED_OUTPUT)
    out.update(kw)
    return out


def test_measured_versions_pass():
    ok, lines = toolcheck.check(MEASURED_OUTPUT, "")
    assert ok, lines
    for name, v in (("magic", "8.3.629"), ("netgen", "1.5.321"), ("klayout", "0.30.8"),
                    ("ngspice", "45"), ("xschem", "3.4.7")):
        assert any(ln.startswith(f"{name}: found {v}, measured {v}: ok") for ln in lines), lines
    assert any(ln.startswith("openvaf: found OpenVAF-reloaded unknown") for ln in lines), lines


@pytest.mark.parametrize("name, printed, ok", [
    ("magic", "8.3.700\n", True), ("magic", "8.2.629\n", False), ("magic", "8.4.0\n", False),
    ("netgen", "Netgen 1.5.300 compiled on x\n", True), ("netgen", "Netgen 1.4.321 compiled\n", False),
    ("netgen", "Netgen 1.6.0 compiled\n", False),
    ("klayout", "KLayout 0.30.12\n", True), ("klayout", "KLayout 0.29.8\n", False),
    ("klayout", "KLayout 0.31.0\n", False),
    ("ngspice", "** ngspice-45.2 : Circuit level\n", True), ("ngspice", "** ngspice-44 : Circuit\n", False),
    ("ngspice", "** ngspice-46 : Circuit\n", False),
    ("xschem", "XSCHEM V3.4.6\n", True), ("xschem", "XSCHEM V3.3.7\n", False), ("xschem", "XSCHEM V3.5.0\n", False),
])
def test_version_family_gate(name, printed, ok):
    good, lines = toolcheck.check(_with(**{name: printed}), "")
    assert good is ok, lines
    line = next(ln for ln in lines if name in ln)
    if ok:
        assert "ok" in line and ("patch differs" in line), line
    else:
        assert line.startswith(f"toolcheck: FAIL: {name} ") and "a different major" in line, line
        assert TOOL[name].measured in line


def test_klayout_module_family():
    assert toolcheck.judge(toolcheck.KLAYOUT_MODULE, "0.30.12")[0]
    assert toolcheck.judge(toolcheck.KLAYOUT_MODULE, "0.30.3")[0]
    ok, line = toolcheck.judge(toolcheck.KLAYOUT_MODULE, "0.29.12")
    assert not ok and "a different major.minor" in line


def test_missing_magic_fails_clearly():
    ok, lines = toolcheck.check(_with(magic=None), "")
    assert not ok
    assert ("toolcheck: FAIL: magic is not on PATH (Magic VLSI has no Debian package: the base image "
            "must provide it)") in lines[0], lines


@pytest.mark.parametrize("name", ["netgen", "klayout", "ngspice", "xschem"])
def test_other_missing_tools_fail(name):
    ok, lines = toolcheck.check(_with(**{name: None}), "")
    assert not ok and any(ln.startswith(f"toolcheck: FAIL: {name} is not on PATH") for ln in lines), lines


def test_missing_openvaf_is_only_reported():
    ok, lines = toolcheck.check(_with(openvaf=None), "")
    assert ok and "openvaf: not found (optional" in "\n".join(lines)


def test_unreadable_version_fails():
    ok, lines = toolcheck.check(_with(klayout="Segmentation fault\n"), "")
    assert not ok and any("cannot read the version of klayout" in ln and "Segmentation fault" in ln
                          for ln in lines), lines


def test_missing_kit_fails_clearly(tmp_path):
    msg = kit.missing_kit_message(pdk_root=tmp_path, pdk="sky130A")
    assert msg.startswith(f"nokit: kit sky130A not found: {tmp_path / 'sky130A'} is not a folder"), msg
    ok, lines = toolcheck.check(MEASURED_OUTPUT, msg)
    assert not ok and lines[-1] == msg


# ----------------------------------------------------------------------------- the CLI, fake tools
def _fake_bin(d: Path, skip: tuple = ()) -> Path:
    d.mkdir(parents=True, exist_ok=True)
    for name, printed in MEASURED_OUTPUT.items():
        if name in skip:
            continue
        f = d / name
        f.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({printed!r})\n")
        f.chmod(0o755)
    return d


def _cli(path_dir: Path, pdk_root: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PATH=str(path_dir), PDK_ROOT=pdk_root, PDK="sky130A", PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "pgflow.toolcheck"], cwd=REPO, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_cli_passes_with_the_measured_tools_and_kit(tmp_path):
    p = _cli(_fake_bin(tmp_path / "bin"), os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert p.returncode == 0, p.stdout + p.stderr
    assert "magic: found 8.3.629" in p.stdout and "toolcheck: PASS" in p.stdout


def test_cli_missing_magic(tmp_path):
    p = _cli(_fake_bin(tmp_path / "bin", skip=("magic",)), os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert p.returncode == 1
    assert "toolcheck: FAIL: magic is not on PATH" in p.stderr, p.stderr


def test_cli_missing_kit(tmp_path):
    empty = tmp_path / "empty_pdk_root"
    empty.mkdir()
    p = _cli(_fake_bin(tmp_path / "bin"), str(empty))
    assert p.returncode == 1
    assert any(ln.startswith("nokit: kit sky130A not found") for ln in p.stderr.splitlines()), p.stderr
