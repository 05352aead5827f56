"""Small SPICE netlist reader: the .subckt blocks of a netlist (ports, element lines).

Only what the gates need: joins '+' continuation lines, drops comments, keeps the
order of the .subckt blocks (the top cell of a hierarchical Magic netlist is the LAST one).
Parameters on a .subckt line (`.subckt cell a b c1=2e-12`) are not ports: `Subckt.params`.
Names are kept as written; look-ups are case-insensitive (SPICE is).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)   # element lines (continuations joined)
    params: dict[str, str] = field(default_factory=dict)  # `name=default` on the .subckt line, as written

    def elements(self, prefix: str) -> list[str]:
        """Element lines whose name starts with `prefix` (case-insensitive, e.g. 'X', 'C', 'R')."""
        p = prefix.upper()
        return [ln for ln in self.lines if ln[:1].upper() == p]

    def instances_of(self, model: str) -> list[str]:
        """X lines that call subcircuit/model `model` (the token after the nodes)."""
        m = model.lower()
        out = []
        for ln in self.elements("X"):
            toks = [t for t in ln.split() if "=" not in t]
            if len(toks) >= 2 and toks[-1].lower() == m:
                out.append(ln)
        return out


def logical_lines(text: str) -> list[str]:
    """Physical lines -> logical lines: '+' continuations joined, '*' comments and blanks dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        ln = raw.rstrip()
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError("continuation line before any statement")
            out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
_ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def subckts(text: str) -> list[Subckt]:
    """Every .subckt block in file order; raises ValueError on an unterminated/nested block."""
    blocks: list[Subckt] = []
    cur: Subckt | None = None
    for ln in logical_lines(text):
        m = _SUBCKT.match(ln)
        if m:
            if cur is not None:
                raise ValueError(f"nested .subckt {m.group(1)} inside {cur.name}")
            toks = m.group(2).split()
            ports = [t for t in toks if "=" not in t]
            params = dict(t.split("=", 1) for t in toks if "=" in t)
            cur = Subckt(m.group(1), ports, params=params)
            continue
        if _ENDS.match(ln):
            if cur is None:
                raise ValueError(".ends without .subckt")
            blocks.append(cur)
            cur = None
            continue
        if cur is not None:
            cur.lines.append(ln)
    if cur is not None:
        raise ValueError(f".subckt {cur.name} has no .ends")
    return blocks


def read_subckts(path) -> list[Subckt]:
    return subckts(Path(path).read_text(errors="replace"))


def find(blocks: list[Subckt], name: str) -> Subckt | None:
    """The LAST block called `name` (case-insensitive), or None."""
    hit = None
    for b in blocks:
        if b.name.lower() == name.lower():
            hit = b
    return hit
