"""Tool and kit check for CI (.ci/run): the tools the output parsers were measured on, and the kit.

    python3 -m pgflow.toolcheck                  the tools on PATH and the sky130A kit
    .venv/bin/python -m pgflow.toolcheck --klayout-module    the klayout python module only

Prints the version it found of each tool beside the one the parsers were measured on, and
exits 1 (with a line starting "toolcheck: FAIL") when
  * magic is not on PATH (Magic VLSI has no Debian package: the base image must provide it),
    or any other required tool is missing;
  * the kit is missing (the line starts "nokit:", from pgflow/kit.py);
  * a tool's version cannot be read from what it printed, or its family differs from the
    measured one: major.minor for magic, netgen, klayout, xschem and the klayout module;
    the major number for ngspice (its releases are numbered 45, 45.2, ...).
A different patch level passes with a note.  OpenVAF is optional and only reported.
Standard library only: .ci/run calls it with the system python3 before the venv exists.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

from pgflow import kit


@dataclass(frozen=True)
class Tool:
    name: str
    measured: str            # the version the parsers were measured on
    cmd: tuple               # prints the version
    pattern: str             # regex, group 1 = the version
    family: int = 2          # leading version numbers that must match (2 = major.minor)
    required: bool = True


TOOLS = (
    Tool("magic", "8.3.629", ("magic", "--version"), r"^\s*(\d+\.\d+\.\d+)"),
    Tool("netgen", "1.5.321", ("netgen", "-batch", "quit"), r"Netgen (\d+\.\d+\.\d+)"),
    Tool("klayout", "0.30.8", ("klayout", "-b", "-v"), r"KLayout (\d+\.\d+(?:\.\d+)?)"),
    Tool("ngspice", "45", ("ngspice", "-v"), r"ngspice-(\d+(?:\.\d+)*)", family=1),
    Tool("xschem", "3.4.7", ("xschem", "-v"), r"XSCHEM V(\d+\.\d+\.\d+)"),
    Tool("openvaf", "OpenVAF-reloaded", ("openvaf", "--version"), r"^\s*(\S.*\S)\s*$", family=0, required=False),
)
KLAYOUT_MODULE = Tool("klayout python module", "0.30.12", (), r"^(\d+\.\d+(?:\.\d+)?)")

MISSING_HINT = {
    "magic": "Magic VLSI has no Debian package: the base image must provide it",
}


def family(version: str, n: int) -> tuple:
    """(major, minor) of '8.3.629' for n=2, (45,) of '45.2' for n=1."""
    return tuple(int(v) for v in version.split(".")[:n])


def judge(tool: Tool, output: str | None) -> tuple[bool, str]:
    """(passes, one line) for what `tool.cmd` printed; output None = the tool is not on PATH."""
    if output is None:
        if not tool.required:
            return True, f"{tool.name}: not found (optional; measured {tool.measured})"
        hint = MISSING_HINT.get(tool.name, "apt-get did not provide it")
        return False, (f"toolcheck: FAIL: {tool.name} is not on PATH ({hint}); the flow's parsers "
                       f"were measured on {tool.name} {tool.measured}")
    m = re.search(tool.pattern, output, re.MULTILINE)
    if not m:
        first = next((ln.strip() for ln in output.splitlines() if ln.strip()), "")
        return False, (f"toolcheck: FAIL: cannot read the version of {tool.name} from its output "
                       f"(first line: {first[:80]!r})")
    found = m.group(1)
    if tool.family == 0:
        return True, f"{tool.name}: found {found} (reported only)"
    want = family(tool.measured, tool.family)
    got = family(found, tool.family)
    fam = ".".join(str(v) for v in want)
    if got != want:
        return False, (f"toolcheck: FAIL: {tool.name} {found} found, but the parsers were measured on "
                       f"{tool.measured}: a different {'major.minor' if tool.family == 2 else 'major'} "
                       f"version (need {fam}.x)")
    note = "" if found == tool.measured else f" (patch differs from the measured {tool.measured}: same {fam} family)"
    return True, f"{tool.name}: found {found}, measured {tool.measured}: ok{note}"


def check(outputs: dict, kit_message: str) -> tuple[bool, list[str]]:
    """Judge every tool of TOOLS from {name: printed output or None} and the kit message."""
    lines, ok = [], True
    for t in TOOLS:
        good, line = judge(t, outputs.get(t.name))
        ok &= good
        lines.append(line)
    if kit_message:
        ok = False
        lines.append(kit_message)
    else:
        lines.append(f"kit: {kit.paths.PDK} under PDK_ROOT={kit.paths.PDK_ROOT}: ok")
    return ok, lines


def tool_output(tool: Tool) -> str | None:
    """What the tool prints for its version (stdout + stderr), None when it is not on PATH.
    Runs in a scratch folder with HOME there too (xschem writes ~/.xschem even for -v)."""
    if shutil.which(tool.cmd[0]) is None:
        return None
    with tempfile.TemporaryDirectory(prefix="toolcheck_") as d:
        env = dict(os.environ, HOME=d)
        p = subprocess.run(list(tool.cmd), cwd=d, env=env, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    return p.stdout


def module_version() -> str | None:
    try:
        import klayout
    except ImportError:
        return None
    return getattr(klayout, "__version__", "")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m pgflow.toolcheck", description=__doc__.splitlines()[0])
    ap.add_argument("--klayout-module", action="store_true",
                    help="check only the klayout python module of this interpreter (after make setup)")
    a = ap.parse_args(argv)
    if a.klayout_module:
        v = module_version()
        ok, line = judge(KLAYOUT_MODULE, v)
        if v is None:
            line = f"toolcheck: FAIL: the klayout python module is not importable by {sys.executable}"
        lines = [line]
    else:
        ok, lines = check({t.name: tool_output(t) for t in TOOLS}, kit.missing_kit_message())
    # failures go to stderr, the rest to stdout, flushed line by line so a CI log keeps the order
    for ln in lines + ["toolcheck: " + ("PASS" if ok else "FAIL (see the lines above)")]:
        bad = ln.startswith(("toolcheck: FAIL", "nokit:"))
        print(ln, file=sys.stderr if bad else sys.stdout, flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
