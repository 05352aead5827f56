"""Render the SPICE deck templates of tests/cases (not a cell).

A template is one deck per file with ${NAME} placeholders (string.Template).  render() fails
when a placeholder is not given, when a value is given that the template does not use (a typo
would otherwise leave the deck unchanged) or when a ${ is left in the result.
"""
from __future__ import annotations

import string
from pathlib import Path

CASES = Path(__file__).resolve().parent


def placeholders(name: str) -> set[str]:
    return set(string.Template((CASES / f"{name}.spice").read_text()).get_identifiers())


def render(name: str, **values) -> str:
    """The text of tests/cases/<name>.spice with every placeholder filled from `values`."""
    path = CASES / f"{name}.spice"
    tmpl = string.Template(path.read_text())
    wanted = set(tmpl.get_identifiers())
    if set(values) != wanted:
        raise ValueError(f"{path.name}: placeholders {sorted(wanted)}; missing {sorted(wanted - set(values))}, "
                         f"not in the template {sorted(set(values) - wanted)}")
    out = tmpl.substitute({k: str(v) for k, v in values.items()})
    if "${" in out:
        raise ValueError(f"{path.name}: a placeholder is left after rendering")
    return out
