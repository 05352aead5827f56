"""Spec checker: spec/<cell>.yaml against build/<cell>/figures.json and the recorded test results.

    python -m pgflow.spec spec/gyrator_core.yaml build/gyrator_core/figures.json [--release]
                          [--results build/test_results.json]

Prints, in this order:
  1. THE ONE LIST:
     a. "UNMET BINDING ROWS": every binding row not met at all of its binding views x corners x
        supplies, with the worst measured figure and where, the limit and the brief's figure;
        a row whose condition is not built yet reads "not yet measured at its condition
        (needs: ...)" followed by each of its views in VIEWS order -- the binding R+C extraction
        first, then sch_par, pex_c and the schematic -- with the view's worst figure and where,
        how many conditions are within the limit, and a target out of reach as 'not reached'
        with the best figure found and its code (figures.json meta.codes names how a view's
        codes were set: "continuous" for the maps);
     b. "NOT YET BUILT": every inventory item of this release (row, block, bench, view, planted
        fault of the brief) whose proof tests have not all passed, grouped by block;
     c. "NEXT RELEASE": the brief's next-release items, marked, gating nothing.
  2. "STRETCH ROWS (gate nothing)" as measured.
  3. "REPORTED (no limit)" figures at the fixed code.
and writes a CACE-style pass table per view (Min/Typ/Max beside the limit, Pass/Fail)
to datasheet.md beside the figures file (or --datasheet PATH).

Worst case: a row with a minimum limit takes the smallest figure over its binding
conditions, a row with a maximum limit the largest; a row with both takes the figure
with the least margin (or the one outside).  A missing figure at a binding condition
leaves the row unmet.  NaN / null / inf never pass.

Targets out of reach: figures.json <view>/<corner>/<supply>/unreached/<figure key> =
{goal: leq|rloss0|span_lo|span_hi|elsewhere, what, target, best, unit, at[, also]} (the maps) says
that the figure at that condition rests on a target no code reached, with the best figure found and
the code there (goal elsewhere: Rloss 0 found only away from the code the maps solve from, the
figure not measured there).  Such a condition is "not reached": never within the limit, whatever
figure sits beside the record (the row is unmet; the worst record over the conditions is printed:
the most severe goal, then the farthest from it).  A record that is not of that form (a field
missing or of the wrong type, a best that is not finite or, but for elsewhere, that meets its own
goal) makes the condition "not measured" for the rows reading it, with the reason; it never passes.

An inventory item is built only when every one of its proof tests ran and passed in the
recorded results (build/test_results.json, written by each pytest session, see ./conftest.py);
without a results file every item with a proof reads "proof not run".

Exit status (fails closed):
  0  the list was printed; misses of `gate: release` rows and unbuilt items do not fail
     before the release
  1  a measured `gate: now` row (sign-off: DRC, LVS, ring) is on the list (one whose layout is not
     built yet waits for the release), or - with --release or
     `released: true` in the spec - any binding row or unbuilt first-release item is on the list
  2  input error: spec invalid, figures or results file missing / unparsable / malformed, or a
     measured figure is NaN, null, infinite or an impossible count (< 0, or above its natural bound)
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Iterable

import yaml

EXIT_OK = 0
EXIT_GATE = 1
EXIT_INPUT = 2

# order used in reports: the binding view (R+C extraction) first, then the parasitic-annotated
# schematic, the C-only extraction and the schematic
VIEWS = ("pex_rc", "sch_par", "pex_c", "schematic")
# a condition's record of the targets out of reach: <view>/<corner>/<supply>/unreached/<figure key>
# (sim/gyrator_core/maps.py); read per row, a missing or malformed record is "not measured"
UNREACHED = "unreached"
# what was out of reach (the maps' goals), most severe first: the Leq itself, Rloss 0 at the Leq,
# an end of the Rloss span; then "elsewhere": Rloss 0 at the Leq found only away from the code the
# maps solve from (the figures were not measured there)
GOAL_SEVERITY = {"leq": 3, "rloss0": 2, "span_lo": 1, "span_hi": 1, "elsewhere": 0}
RECORD_FIELDS = ("goal", "what", "target", "best", "unit", "at")
CORNERS = ("tt", "ss", "ff", "ll", "hh")
SUPPLIES = ("1.8", "1.62")
KINDS = ("binding", "stretch", "reported")
GATES = ("now", "release", "never")
TYPES = ("real", "count", "boolean")
SCOPES = ("condition", "signoff", "layout")
TOP_LEVEL_RESERVED = ("signoff", "meta")  # besides views and layout figures; "meta" is ignored
RELEASES = ("first", "next")
RESULTS_DEFAULT = Path(__file__).resolve().parent.parent / "build" / "test_results.json"

LIST_TITLE = "THE ONE LIST"
UNMET_TITLE = "UNMET BINDING ROWS"
UNBUILT_TITLE = "NOT YET BUILT"
NEXT_TITLE = "NEXT RELEASE"
STRETCH_TITLE = "STRETCH ROWS (gate nothing)"
REPORTED_TITLE = "REPORTED (no limit, gate nothing)"


class SpecError(Exception):
    """The spec file is missing, unparsable or does not follow the row schema."""


class FiguresError(Exception):
    """The figures file is missing, unparsable or not of the documented structure."""


class ResultsError(Exception):
    """The recorded test results exist but are unparsable or malformed."""


# ---------------------------------------------------------------------------------------
# spec
# ---------------------------------------------------------------------------------------
@dataclass
class Row:
    id: str
    name: str
    kind: str
    unit: str
    type: str
    key: str
    scope: str
    gate: str
    brief: str
    minimum: float | None = None
    maximum: float | None = None
    equals: bool | None = None
    views_binding: tuple[str, ...] = ()
    views_reported: tuple[str, ...] = ()
    corners_binding: tuple[str, ...] = ()
    corners_reported: tuple[str, ...] = ()
    supplies: tuple[str, ...] = ()
    needs: tuple[str, ...] = ()
    at: str = ""
    natural_max: int | None = None
    added_by: str | None = None
    target: Any = None
    # a reported row of several counts (counts_of): figures <key>_<name>, summing to natural_max
    counts: tuple[str, ...] = ()
    on_list: bool = False         # a reported row printed on THE ONE LIST too (gates nothing)
    raw: dict = field(default_factory=dict, repr=False)

    @property
    def has_limit(self) -> bool:
        return self.minimum is not None or self.maximum is not None or self.equals is not None

    def limit_text(self) -> str:
        u = "" if self.unit in ("count", "match", "pass") else f" {self.unit}"
        if self.equals is not None:
            return f"= {str(self.equals).lower()}"
        if self.minimum is not None and self.maximum is not None:
            return f"{_num(self.minimum)} .. {_num(self.maximum)}{u}"
        if self.minimum is not None:
            return f">= {_num(self.minimum)}{u}"
        if self.maximum is not None:
            return f"<= {_num(self.maximum)}{u}"
        if isinstance(self.target, dict) and "typical" in self.target:
            return f"target ~{_num(self.target['typical'])}{u}"
        return "-"

    def binding_conditions(self) -> list[tuple[str, str, str]]:
        return [(v, c, s) for v in self.views_binding for c in self.corners_binding for s in self.supplies]


@dataclass
class Item:
    """One inventory item: a row, block, bench, view or planted fault of the brief."""
    id: str
    block: str
    item: str
    release: str
    proof: tuple[str, ...]


@dataclass
class Find:
    """A fault found in a file the project cannot change (a tool, the kit): on THE ONE LIST with what
    the project does about it; it gates nothing (spec `finds:`)."""
    id: str
    where: str          # the tool / file, as its maker names it
    what: str           # what is wrong, measured
    handling: str       # what the flow does about it (a workaround, or "none": then it says why)


FIND_FIELDS = ("id", "where", "what", "handling")


def _parse_finds(items: Any, path: Path) -> list[Find]:
    """The spec's `finds:` (optional); every field a non-empty text, ids unique; else SpecError."""
    if items is None:
        return []
    if not isinstance(items, list):
        raise SpecError(f"{path}: 'finds' must be a list")
    out, seen = [], set()
    for d in items:
        if not isinstance(d, dict) or set(d) != set(FIND_FIELDS):
            raise SpecError(f"{path}: a find needs exactly the fields {FIND_FIELDS}, got {d!r}")
        bad = [k for k in FIND_FIELDS if not isinstance(d[k], str) or not d[k].strip()]
        if bad:
            raise SpecError(f"{path}: find {d.get('id')!r}: empty or non-text {bad}")
        if d["id"] in seen:
            raise SpecError(f"{path}: duplicate find id {d['id']!r}")
        seen.add(d["id"])
        out.append(Find(**{k: d[k].strip() for k in FIND_FIELDS}))
    return out


@dataclass
class Spec:
    path: Path
    name: str
    released: bool
    temperature_C: float
    supplies: tuple[str, ...]
    corners_binding: tuple[str, ...]
    corners_reported: tuple[str, ...]
    extraction: dict
    views_binding: tuple[str, ...]
    views_reported: tuple[str, ...]
    rows: list[Row]
    placeholders: list[str]
    inventory: list[Item] = field(default_factory=list)
    raw: dict = field(repr=False, default_factory=dict)
    finds: list[Find] = field(default_factory=list)

    def item(self, item_id: str) -> Item:
        for it in self.inventory:
            if it.id == item_id:
                return it
        raise KeyError(item_id)

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise KeyError(row_id)


def _num(x: Any) -> str:
    if isinstance(x, bool):
        return str(x).lower()
    if isinstance(x, int):
        return str(x)
    if isinstance(x, float):
        if math.isnan(x):
            return "NaN"
        return f"{x:.4g}"
    return str(x)


def _as_tuple(value: Any, allowed: Iterable[str], what: str, row_id: str) -> tuple[str, ...]:
    if value is None:
        return ()
    if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
        raise SpecError(f"row {row_id}: {what} must be a list of strings, got {value!r}")
    allowed = tuple(allowed)
    bad = [v for v in value if v not in allowed]
    if bad:
        raise SpecError(f"row {row_id}: unknown {what} {bad} (allowed: {list(allowed)})")
    return tuple(value)


def _limit_number(value: Any, row_id: str, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"row {row_id}: spec.{name} must be a finite number, got {value!r}")
    return value


def _parse_row(d: Any, defaults: dict, section: str) -> Row:
    if not isinstance(d, dict):
        raise SpecError(f"{section}: each row must be a mapping, got {d!r}")
    rid = d.get("id")
    if not isinstance(rid, str) or not rid:
        raise SpecError(f"{section}: row without an id: {d!r}")
    for req in ("name", "kind", "unit", "key", "brief"):
        if not isinstance(d.get(req), str) or not d.get(req):
            raise SpecError(f"row {rid}: field '{req}' is required (a non-empty string)")
    kind = d["kind"]
    if kind not in KINDS:
        raise SpecError(f"row {rid}: kind {kind!r} not in {KINDS}")
    rtype = d.get("type", "real")
    if rtype not in TYPES:
        raise SpecError(f"row {rid}: type {rtype!r} not in {TYPES}")
    scope = d.get("scope", "signoff" if section == "signoff" else "condition")
    if scope not in SCOPES:
        raise SpecError(f"row {rid}: scope {scope!r} not in {SCOPES}")
    if section == "signoff" and scope != "signoff":
        raise SpecError(f"row {rid}: rows under signoff: must have scope signoff")

    # gate: default sign-off rows now, performance rows from the release, others never
    default_gate = "never" if kind != "binding" else ("now" if scope == "signoff" else "release")
    gate = d.get("gate", default_gate)
    if gate not in GATES:
        raise SpecError(f"row {rid}: gate {gate!r} not in {GATES}")
    if kind == "binding" and gate == "never":
        raise SpecError(f"row {rid}: a binding row must gate (now or release)")
    if kind != "binding" and gate != "never":
        raise SpecError(f"row {rid}: a {kind} row gates nothing: gate must be never")

    spec = d.get("spec")
    minimum = maximum = equals = None
    if spec is not None:
        if not isinstance(spec, dict) or not spec:
            raise SpecError(f"row {rid}: spec must be a mapping with minimum/maximum/equals")
        unknown = set(spec) - {"minimum", "maximum", "equals"}
        if unknown:
            raise SpecError(f"row {rid}: unknown spec fields {sorted(unknown)}")
        if "minimum" in spec:
            minimum = _limit_number(spec["minimum"], rid, "minimum")
        if "maximum" in spec:
            maximum = _limit_number(spec["maximum"], rid, "maximum")
        if "equals" in spec:
            equals = spec["equals"]
            if not isinstance(equals, bool):
                raise SpecError(f"row {rid}: spec.equals must be true or false")
    if rtype == "boolean":
        if equals is None or minimum is not None or maximum is not None:
            raise SpecError(f"row {rid}: a boolean row takes spec: {{equals: true|false}} only")
    elif equals is not None:
        raise SpecError(f"row {rid}: spec.equals is for boolean rows only")
    if rtype == "count":
        for v, n in ((minimum, "minimum"), (maximum, "maximum")):
            if v is not None and float(v) != int(v):
                raise SpecError(f"row {rid}: a count row takes whole-number limits ({n} = {v})")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise SpecError(f"row {rid}: minimum {minimum} > maximum {maximum}")
    has_limit = minimum is not None or maximum is not None or equals is not None
    if kind in ("binding", "stretch") and not has_limit:
        raise SpecError(f"row {rid}: a {kind} row needs a limit (spec: minimum/maximum/equals)")
    if kind == "reported" and has_limit:
        raise SpecError(f"row {rid}: a reported row has no limit (use target:)")

    needs = d.get("needs") or []
    if not isinstance(needs, list) or not all(isinstance(n, str) and n for n in needs):
        raise SpecError(f"row {rid}: needs must be a list of names")
    if "changed_from_brief" in d:
        raise SpecError(f"row {rid}: changed_from_brief is not allowed: a limit never moves from the brief")
    natural_max = d.get("natural_max")
    if natural_max is not None:
        if rtype != "count" or isinstance(natural_max, bool) or not isinstance(natural_max, int) \
                or natural_max < 0:
            raise SpecError(f"row {rid}: natural_max is a whole number >= 0 of a count row")
        for v, n in ((minimum, "minimum"), (maximum, "maximum")):
            if v is not None and v > natural_max:
                raise SpecError(f"row {rid}: {n} {v} is above natural_max {natural_max}")
    added_by = d.get("added_by")
    if added_by is not None and added_by != "project":
        raise SpecError(f"row {rid}: added_by, when given, is 'project'")
    counts, on_list = _parse_counts(d, rid, kind, rtype, natural_max)

    views = d.get("views") or {}
    corners = d.get("corners") or {}
    if not isinstance(views, dict) or not isinstance(corners, dict):
        raise SpecError(f"row {rid}: views / corners must be {{binding: [...], reported: [...]}}")
    row = Row(
        id=rid, name=d["name"], kind=kind, unit=d["unit"], type=rtype, key=d["key"],
        scope=scope, gate=gate, brief=d["brief"], minimum=minimum, maximum=maximum,
        equals=equals, needs=tuple(needs), at=str(d.get("at", "")),
        natural_max=natural_max, added_by=added_by, target=d.get("target"), counts=counts,
        on_list=on_list, raw=d,
    )
    if scope == "condition":
        row.views_binding = _as_tuple(views.get("binding", list(defaults["views_binding"])), VIEWS, "views", rid)
        row.views_reported = _as_tuple(views.get("reported", list(defaults["views_reported"])), VIEWS, "views", rid)
        row.corners_binding = _as_tuple(corners.get("binding", list(defaults["corners_binding"])), CORNERS, "corners", rid)
        row.corners_reported = _as_tuple(corners.get("reported", list(defaults["corners_reported"])), CORNERS, "corners", rid)
        row.supplies = _as_tuple(d.get("supplies", list(defaults["supplies"])), SUPPLIES, "supplies", rid)
        if not row.views_binding and kind != "reported":
            raise SpecError(f"row {rid}: no binding view")
        if not row.corners_binding or not row.supplies:
            raise SpecError(f"row {rid}: no binding corner or supply")
        if set(row.views_binding) & set(row.views_reported):
            raise SpecError(f"row {rid}: a view is both binding and reported")
        if set(row.corners_binding) & set(row.corners_reported):
            raise SpecError(f"row {rid}: a corner is both binding and reported")
    else:
        for k in ("views", "corners", "supplies"):
            if k in d:
                raise SpecError(f"row {rid}: scope {scope} has no {k}")
    return row


def _parse_counts(d: dict, rid: str, kind: str, rtype: str, natural_max: int | None) -> tuple[tuple[str, ...], bool]:
    """`counts: [name, ...]` (a reported count row of several counts, e.g. seeds passing / undecided /
    failing: figures <key>_<name> that sum to natural_max) and `on_list: true` (a reported row printed
    on THE ONE LIST too)."""
    counts = d.get("counts")
    if counts is not None:
        if kind != "reported" or rtype != "count":
            raise SpecError(f"row {rid}: counts: is for a reported row of type count")
        if not isinstance(counts, list) or len(counts) < 2 or len(set(counts)) != len(counts) \
                or not all(isinstance(c, str) and c.isidentifier() for c in counts):
            raise SpecError(f"row {rid}: counts is a list of two or more distinct names")
        if natural_max is None:
            raise SpecError(f"row {rid}: a counts row needs natural_max (what its counts sum to)")
    on_list = d.get("on_list", False)
    if not isinstance(on_list, bool) or (on_list and kind != "reported"):
        raise SpecError(f"row {rid}: on_list is true or false, and only a reported row takes it")
    return tuple(counts or ()), on_list


def load_spec(path: str | Path) -> Spec:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError as e:
        raise SpecError(f"spec file missing: {path}") from e
    except yaml.YAMLError as e:
        raise SpecError(f"spec file unparsable: {path}: {e}") from e
    return spec_from_dict(data, path)


def spec_from_dict(data: Any, path: str | Path = "<dict>") -> Spec:
    path = Path(path)
    if not isinstance(data, dict):
        raise SpecError(f"{path}: top level must be a mapping")
    for req in ("name", "pins", "conditions", "electrical_parameters"):
        if req not in data:
            raise SpecError(f"{path}: '{req}' is required")
    released = data.get("released", False)
    if not isinstance(released, bool):
        raise SpecError(f"{path}: released must be true or false")
    cond = data["conditions"]
    if not isinstance(cond, dict):
        raise SpecError(f"{path}: conditions must be a mapping")
    try:
        supplies = tuple(cond["supplies"])
        corners_b = tuple(cond["corners"]["binding"])
        corners_r = tuple(cond["corners"].get("reported") or ())
        views_b = tuple(cond["views"]["binding"])
        views_r = tuple(cond["views"].get("reported") or ())
        extraction = dict(cond["extraction"])
        temperature = cond["temperature_C"]
    except (KeyError, TypeError, AttributeError) as e:
        raise SpecError(f"{path}: conditions need supplies, corners.binding, views.binding, "
                        f"extraction and temperature_C ({e!r})") from e
    for vals, allowed, what in ((supplies, SUPPLIES, "supply"), (corners_b + corners_r, CORNERS, "corner"),
                                (views_b + views_r, VIEWS, "view")):
        bad = [v for v in vals if v not in allowed]
        if bad:
            raise SpecError(f"{path}: unknown {what} {bad} (figures.json uses {list(allowed)})")
    missing_ext = [c for c in corners_b + corners_r if c not in extraction]
    if missing_ext:
        raise SpecError(f"{path}: conditions.extraction has no pairing for corners {missing_ext}")
    defaults = dict(supplies=supplies, corners_binding=corners_b, corners_reported=corners_r,
                    views_binding=views_b, views_reported=views_r)

    rows: list[Row] = []
    for section in ("electrical_parameters", "signoff"):
        items = data.get(section) or []
        if not isinstance(items, list):
            raise SpecError(f"{path}: {section} must be a list of rows")
        rows += [_parse_row(d, defaults, section) for d in items]
    seen: set[str] = set()
    for r in rows:
        if r.id in seen:
            raise SpecError(f"{path}: duplicate row id {r.id!r}")
        seen.add(r.id)
    # a key read at two scopes would be ambiguous
    scope_of: dict[str, str] = {}
    for r in rows:
        if scope_of.setdefault(r.key, r.scope) != r.scope:
            raise SpecError(f"{path}: key {r.key!r} is used with two scopes")

    placeholders = []
    pins = data["pins"]
    if not isinstance(pins, dict):
        raise SpecError(f"{path}: pins must be a mapping of pin name to fields")
    for pname, pin in pins.items():
        if not isinstance(pin, dict) or "direction" not in pin:
            raise SpecError(f"{path}: pin {pname!r} needs a direction")
        bv = pin.get("bench_value")
        if isinstance(bv, dict) and bv.get("status") == "placeholder":
            placeholders.append(f"pin {pname} bench_value")
    for r in rows:
        if isinstance(r.target, dict) and r.target.get("status") == "placeholder":
            placeholders.append(f"row {r.id} target")

    inventory = _parse_inventory(data.get("inventory"), path)
    ids = {it.id for it in inventory}
    for r in rows:
        unknown = [n for n in r.needs if n not in ids]
        if unknown:
            raise SpecError(f"row {r.id}: needs {unknown}, which are not inventory ids")

    return Spec(path=path, name=str(data["name"]), released=released, temperature_C=temperature,
                supplies=supplies, corners_binding=corners_b, corners_reported=corners_r,
                extraction=extraction, views_binding=views_b, views_reported=views_r,
                rows=rows, placeholders=placeholders, inventory=inventory, raw=data,
                finds=_parse_finds(data.get("finds"), path))


def _parse_inventory(items: Any, path: Path) -> list[Item]:
    if not isinstance(items, list) or not items:
        raise SpecError(f"{path}: 'inventory' (the brief's rows, blocks, benches, views and faults) "
                        "must be a non-empty list")
    out: list[Item] = []
    seen: set[str] = set()
    for d in items:
        if not isinstance(d, dict):
            raise SpecError(f"{path}: inventory entries are mappings, got {d!r}")
        iid = d.get("id")
        for req in ("id", "block", "item", "release"):
            if not isinstance(d.get(req), str) or not d.get(req):
                raise SpecError(f"{path}: inventory item {iid!r}: field '{req}' is required")
        if iid in seen:
            raise SpecError(f"{path}: duplicate inventory id {iid!r}")
        seen.add(iid)
        if d["release"] not in RELEASES:
            raise SpecError(f"inventory item {iid}: release {d['release']!r} not in {RELEASES}")
        proof = d.get("proof")
        if not isinstance(proof, list) or not all(isinstance(p, str) for p in proof):
            raise SpecError(f"inventory item {iid}: proof is a list of pytest node ids ([] = not built)")
        for p in proof:
            if not p.startswith("tests/") or ".py::" not in p:
                raise SpecError(f"inventory item {iid}: proof {p!r} is not a node id tests/<file>.py::<test>")
        if d["release"] == "next" and proof:
            raise SpecError(f"inventory item {iid}: a next-release item has no proof in this release")
        unknown = set(d) - {"id", "block", "item", "release", "proof"}
        if unknown:
            raise SpecError(f"inventory item {iid}: unknown fields {sorted(unknown)}")
        out.append(Item(iid, d["block"], d["item"], d["release"], tuple(proof)))
    return out


# ---------------------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------------------
def _scalar_ok(v: Any) -> bool:
    return v is None or isinstance(v, (bool, int, float))


def load_figures(path: str | Path) -> dict:
    """Read figures.json; raise FiguresError when missing, unparsable or malformed.

    NaN / Infinity / null are accepted here (json reads them) and judged by evaluate():
    they fail their row and make the CLI exit non-zero."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"figures file missing: {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise FiguresError(f"figures file unparsable: {path}: {e}") from e
    validate_figures(data, str(path))
    return data


def validate_figures(data: Any, where: str = "figures") -> None:
    if not isinstance(data, dict):
        raise FiguresError(f"{where}: top level must be an object")
    for top, val in data.items():
        if top in VIEWS:
            if not isinstance(val, dict):
                raise FiguresError(f"{where}: {top} must be {{corner: {{supply: {{figure: value}}}}}}")
            for corner, by_supply in val.items():
                if corner not in CORNERS:
                    raise FiguresError(f"{where}: {top}: unknown corner {corner!r} (use {list(CORNERS)})")
                if not isinstance(by_supply, dict):
                    raise FiguresError(f"{where}: {top}/{corner} must be {{supply: {{...}}}}")
                for supply, figs in by_supply.items():
                    if supply not in SUPPLIES:
                        raise FiguresError(f"{where}: {top}/{corner}: unknown supply {supply!r} "
                                           f"(use {list(SUPPLIES)})")
                    if not isinstance(figs, dict):
                        raise FiguresError(f"{where}: {top}/{corner}/{supply} must be {{figure: value}}")
                    for name, v in figs.items():
                        if name == UNREACHED:
                            continue        # judged per row (unreached_record): malformed = not measured
                        if not _scalar_ok(v):
                            raise FiguresError(f"{where}: {top}/{corner}/{supply}/{name} is not a number: {v!r}")
        elif top == "signoff":
            if not isinstance(val, dict):
                raise FiguresError(f"{where}: signoff must be an object")
            for name, v in val.items():
                if not _scalar_ok(v):
                    raise FiguresError(f"{where}: signoff/{name} is not a number or boolean: {v!r}")
        elif top == "meta":
            continue
        else:
            if not _scalar_ok(val):
                raise FiguresError(f"{where}: top-level {top!r} is neither a view ({list(VIEWS)}), "
                                   f"'signoff', 'meta' nor a number")


def nonfinite_figures(data: dict) -> list[str]:
    """Paths of every measured figure that is NaN, infinite or null."""
    bad = []

    def chk(p: str, v: Any) -> None:
        if v is None or (isinstance(v, float) and not math.isfinite(v)):
            bad.append(f"{p} = {'null' if v is None else v}")

    for top, val in data.items():
        if top in VIEWS:
            for corner, by_supply in val.items():
                for supply, figs in by_supply.items():
                    for name, v in figs.items():
                        if name != UNREACHED:
                            chk(f"{top}/{corner}/{supply}/{name}", v)
        elif top == "signoff":
            for name, v in val.items():
                chk(f"signoff/{name}", v)
        elif top != "meta":
            chk(top, val)
    return bad


# ---------------------------------------------------------------------------------------
# evaluation
# ---------------------------------------------------------------------------------------
@dataclass
class Sample:
    where: str
    value: Any
    ok: bool


@dataclass
class Unreached:
    """A condition whose figure rests on a target out of reach (figures.json .../unreached/<key>)."""
    where: str
    goal: str
    what: str
    target: float
    best: float
    unit: str
    at: str
    also: tuple[str, ...] = ()

    @property
    def elsewhere(self) -> bool:
        return self.goal == "elsewhere"

    @property
    def word(self) -> str:
        if self.goal == "leq":
            return "nearest"
        return "lowest" if self.best > self.target else "highest"

    @property
    def severity(self) -> tuple[int, float]:
        """(how severe the goal, how far the best figure is from it): the larger, the worse."""
        return GOAL_SEVERITY[self.goal], abs(self.best - self.target)

    def text(self) -> str:
        best = f"{self.best:+.4g}" if self.unit == "ohm" else _num(self.best)
        also = f" (also: {'; '.join(self.also)})" if self.also else ""
        if self.elsewhere:
            return (f"{self.what} found only away from the code the maps solve from, at {self.at} "
                    f"({best} {self.unit} there): not measured there{also}")
        return f"{self.what} out of reach, {self.word} {best} {self.unit} at {self.at}{also}"


def unreached_clause(recs: list[Unreached]) -> str:
    """'not reached at <where> [<the worst record>]' (with how many conditions when several)."""
    u = worst_unreached(recs)
    at = f"at {u.where}" if len(recs) == 1 else f"at {len(recs)} conditions, the worst at {u.where}"
    return f"not reached {at} [{u.text()}]"


def _reach_notes(recs: list[Unreached]) -> list[str]:
    n_else = sum(r.elsewhere for r in recs)
    out = [f"{len(recs) - n_else} not reached"] if len(recs) > n_else else []
    return out + ([f"{n_else} with Rloss 0 found away from the maps' code"] if n_else else [])


def worst_unreached(recs: list[Unreached]) -> Unreached | None:
    """The most severe goal, then the farthest from it; a tie keeps the first (condition order)."""
    worst = None
    for r in recs:
        if worst is None or r.severity > worst.severity:
            worst = r
    return worst


def _record_problem(rec: Any) -> str | None:
    """Why a record is not of the documented form (None: it is)."""
    if not isinstance(rec, dict):
        return f"not a mapping: {rec!r}"
    unknown = sorted(set(rec) - set(RECORD_FIELDS) - {"also"})
    if unknown:
        return f"unknown fields {unknown}"
    gone = [k for k in RECORD_FIELDS if k not in rec]
    if gone:
        return f"fields {gone} missing"
    if rec["goal"] not in GOAL_SEVERITY:
        return f"goal {rec['goal']!r} not in {list(GOAL_SEVERITY)}"
    for k in ("what", "unit", "at"):
        if not isinstance(rec[k], str) or not rec[k].strip():
            return f"{k} is not a non-empty text: {rec[k]!r}"
    for k in ("target", "best"):
        v = rec[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            return f"{k} is not a finite number: {v!r}"
    b, t = rec["best"], rec["target"]
    # a best figure at (or past) its own goal is no miss: the record contradicts itself (elsewhere:
    # Rloss 0 was found, only not at the maps' code)
    if rec["goal"] != "elsewhere" and (b == t or (rec["goal"] == "span_lo" and b < t)
                                       or (rec["goal"] == "span_hi" and b > t)):
        return f"best {_num(b)} {rec['unit']} reaches its goal {_num(t)} ({rec['goal']})"
    also = rec.get("also", [])
    if not isinstance(also, list) or not all(isinstance(a, str) for a in also):
        return f"also is not a list of texts: {also!r}"
    return None


def unreached_record(figures: dict, row: Row, view: str, corner: str,
                     supply: str) -> tuple[Unreached | None, str | None]:
    """(the row's record at a condition, why the record is malformed); (None, None) without one."""
    figs = figures.get(view, {}).get(corner, {}).get(supply, {})
    if UNREACHED not in figs:
        return None, None
    box = figs[UNREACHED]
    if not isinstance(box, dict):
        return None, f"'{UNREACHED}' is not a mapping of figure keys: {box!r}"
    if row.key not in box:
        return None, None
    prob = _record_problem(box[row.key])
    if prob:
        return None, prob
    rec = box[row.key]
    return Unreached(where_text(view, corner, supply), rec["goal"], rec["what"], float(rec["target"]),
                     float(rec["best"]), rec["unit"], rec["at"], tuple(rec.get("also", ()))), None


MALFORMED = "unreached record malformed"


@dataclass
class ViewSummary:
    """A row's figures in one view over its binding corners and supplies, printed on the list."""
    view: str
    codes: str                     # figures.json meta.codes[view] ("continuous"), or ""
    samples: list[Sample]
    worst: Sample | None
    missing: list[str]
    unreached: list[Unreached]
    problems: list[str]

    @property
    def n_ok(self) -> int:
        return sum(s.ok for s in self.samples)

    @property
    def n(self) -> int:
        return len(self.samples) + len(self.missing) + len(self.unreached)

    def text(self, row: Row) -> str:
        unit = "" if row.type == "boolean" else f" {row.unit}"
        label = f"{self.view} at {self.codes} codes" if self.codes else self.view
        bad = [p for p in self.problems if p.startswith(MALFORMED)]
        why = f" ({_where_list(bad, 1)})" if bad else ""
        if not self.samples and not self.unreached:
            return f"{label}: not measured{why}"
        parts = []
        if self.unreached:
            parts.append(unreached_clause(self.unreached))
        if self.worst is not None:
            parts.append(f"worst {_num(self.worst.value)}{unit} at {self.worst.where}")
        notes = _reach_notes(self.unreached)
        if self.missing:
            notes.append(f"{len(self.missing)} not measured{': ' + _where_list(bad, 1) if bad else ''}")
        parts.append(f"within the limit at {self.n_ok} of {self.n} conditions"
                     + (f" ({', '.join(notes)})" if notes else ""))
        return f"{label}: " + ", ".join(parts)


@dataclass
class Result:
    row: Row
    status: str                   # met | unmet | needs | missing | reported
    worst: Sample | None = None
    samples: list[Sample] = field(default_factory=list)
    missing: list[str] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)   # wrong type, NaN at a binding condition
    unbuilt_needs: tuple[str, ...] = ()                  # inventory items the condition waits for
    # every view of the row (binding first, then the reported ones, in VIEWS order), printed on the
    # list for a row that is not yet measured at its condition; the reported views beside a binding
    # row that is not met
    views: list[ViewSummary] = field(default_factory=list)
    unreached: list[Unreached] = field(default_factory=list)   # binding conditions not reached

    @property
    def met(self) -> bool:
        return self.status == "met"

    def describe(self) -> str:
        """The measured part of a line of the list."""
        r = self.row
        if self.status == "needs":
            text = f"not yet measured at its condition (needs: {', '.join(self.unbuilt_needs)})"
            if r.scope != "condition":      # a sign-off / layout figure taken before its condition
                nums = [s for s in self.samples if _is_number(s.value) or isinstance(s.value, bool)]
                unit = "" if r.type == "boolean" else f" {r.unit}"
                if self.worst is not None and nums:
                    text += f"; fixed-code figure: worst {_num(self.worst.value)}{unit} at {self.worst.where}"
            for v in self.views:
                text += f"; {v.text(r)}"
            return text
        if self.status == "missing":
            text = f"not measured: '{r.key}' missing at {_where_list(self.missing)}"
            if self.problems:
                text += f" ({'; '.join(self.problems)})"
            return text + self._beside()
        if self.status == "reported" and r.counts:
            return describe_counts(self)
        if self.status == "reported":
            if not self.samples:
                return f"not measured ('{r.key}' missing)"
            vals = [s.value for s in self.samples if _is_number(s.value)]
            if not vals:
                return "no finite figure"
            return f"{_num(min(vals))} .. {_num(max(vals))} {r.unit}"
        parts = []
        if self.unreached:
            parts.append(unreached_clause(self.unreached))
        if self.worst is not None:
            unit = "" if r.type == "boolean" else f" {r.unit}"
            word = "worst" if len(self.samples) > 1 else "measured"
            parts.append(f"{word} {_num(self.worst.value)}{unit} at {self.worst.where}")
        if self.missing:
            parts.append(f"missing at {_where_list(self.missing)}")
        if self.problems:
            parts.append("; ".join(self.problems))
        return (", ".join(parts) if parts else "-") + (self._beside() if not self.met else "")

    def _beside(self) -> str:
        """The reported views of a binding row that is not met, beside its figure."""
        if self.row.kind != "binding":
            return ""
        return "".join(f"; {v.text(self.row)}" for v in self.views if v.view not in self.row.views_binding)


def _where_list(ws: list[str], most: int = 4) -> str:
    if len(ws) <= most:
        return ", ".join(ws)
    return ", ".join(ws[:most]) + f" (+{len(ws) - most} more)"


def _is_number(v: Any) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def value_ok(row: Row, v: Any) -> tuple[bool, str | None]:
    """(passes, problem) for one figure of a row; NaN, null and wrong types never pass."""
    if row.type == "boolean":
        if not isinstance(v, bool):
            return False, f"'{row.key}' must be true/false, got {v!r}"
        return v == row.equals, None
    if v is None:
        return False, f"'{row.key}' is null"
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        return False, f"'{row.key}' must be a number, got {v!r}"
    if not math.isfinite(v):
        return False, f"'{row.key}' is {v}"
    if row.type == "count" and float(v) != int(v):
        return False, f"'{row.key}' must be a whole count, got {v!r}"
    if row.type == "count" and v < 0:
        return False, f"{IMPOSSIBLE}: '{row.key}' = {_num(v)} is a negative count"
    if row.type == "count" and row.natural_max is not None and v > row.natural_max:
        return False, f"{IMPOSSIBLE}: '{row.key}' = {_num(v)} is above its natural bound {row.natural_max}"
    if row.minimum is not None and v < row.minimum:
        return False, None
    if row.maximum is not None and v > row.maximum:
        return False, None
    return True, None


IMPOSSIBLE = "impossible figure"


def _lookup(figures: dict, row: Row, view: str, corner: str, supply: str) -> tuple[bool, Any]:
    figs = figures.get(view, {}).get(corner, {}).get(supply, {})
    if row.key in figs:
        return True, figs[row.key]
    return False, None


def where_text(view: str, corner: str, supply: str) -> str:
    return f"{view}/{corner}/{supply}V"


def collect(row: Row, figures: dict, views: Iterable[str], corners: Iterable[str],
            supplies: Iterable[str] | None = None
            ) -> tuple[list[Sample], list[str], list[str], list[Unreached]]:
    """Samples, missing places, problems and targets out of reach of a row over the given
    conditions.  A condition with a record of a target out of reach is not reached (its figure, if
    any, is not a sample); with a malformed record it is missing, the reason among the problems."""
    samples: list[Sample] = []
    missing: list[str] = []
    problems: list[str] = []
    unreached: list[Unreached] = []
    if row.scope == "condition":
        for v in views:
            for c in corners:
                for s in (row.supplies if supplies is None else supplies):
                    w = where_text(v, c, s)
                    rec, bad = unreached_record(figures, row, v, c, s)
                    if bad:
                        missing.append(w)
                        problems.append(f"{MALFORMED} at {w}: {bad}")
                        continue
                    if rec is not None:
                        unreached.append(rec)
                        continue
                    present, val = _lookup(figures, row, v, c, s)
                    if not present:
                        missing.append(w)
                        continue
                    ok, prob = value_ok(row, val)
                    samples.append(Sample(w, val, ok))
                    if prob:
                        problems.append(f"{prob} at {w}")
    else:
        src = figures.get("signoff", {}) if row.scope == "signoff" else figures
        w = "signoff" if row.scope == "signoff" else "layout"
        if row.key in src and row.key not in VIEWS + TOP_LEVEL_RESERVED:
            ok, prob = value_ok(row, src[row.key])
            samples.append(Sample(w, src[row.key], ok))
            if prob:
                problems.append(prob)
        else:
            missing.append(w)
    return samples, missing, problems, unreached


def worst_sample(row: Row, samples: list[Sample]) -> Sample | None:
    """Worst case: the smallest figure for a minimum limit, the largest for a maximum
    limit, the least margin when both; a failing, NaN or mistyped figure comes first."""
    if not samples:
        return None
    bad = [s for s in samples if not _is_number(s.value) and row.type != "boolean"]
    if bad:
        return bad[0]
    if row.type == "boolean":
        failing = [s for s in samples if not s.ok]
        return failing[0] if failing else samples[0]
    if row.minimum is not None and row.maximum is None:
        return min(samples, key=lambda s: s.value)
    if row.maximum is not None and row.minimum is None:
        return max(samples, key=lambda s: s.value)
    if row.minimum is not None and row.maximum is not None:
        return min(samples, key=lambda s: min(s.value - row.minimum, row.maximum - s.value))
    return samples[0]


def count_keys(row: Row) -> list[str]:
    """The figure keys of a counts row: <key>_<name> per count."""
    return [f"{row.key}_{c}" for c in row.counts]


def evaluate_counts(row: Row, figures: dict) -> Result:
    """A reported counts row at its binding conditions: per condition one sample whose value is
    {name: count}; a condition missing any count is missing; a count that is not a whole number
    in 0..natural_max, or counts that do not sum to natural_max, are impossible figures (the
    checker exits 2: a garbled figure never prints as a count)."""
    samples: list[Sample] = []
    missing: list[str] = []
    problems: list[str] = []
    for v, c, s in row.binding_conditions():
        w = where_text(v, c, s)
        figs = figures.get(v, {}).get(c, {}).get(s, {})
        if not all(k in figs for k in count_keys(row)):
            missing.append(w)
            continue
        vals = {n: figs[k] for n, k in zip(row.counts, count_keys(row))}
        bad = [f"'{k}' = {vals[n]!r}" for n, k in zip(row.counts, count_keys(row)) if not value_ok(row, vals[n])[0]]
        if bad:
            problems.append(f"{IMPOSSIBLE}: {', '.join(bad)} at {w} (whole counts 0..{row.natural_max})")
        elif sum(vals.values()) != row.natural_max:
            problems.append(f"{IMPOSSIBLE}: {'+'.join(_num(x) for x in vals.values())} = "
                            f"{_num(sum(vals.values()))} at {w}, not {row.natural_max}")
        samples.append(Sample(w, vals, not bad))
    return Result(row, "reported", samples[0] if samples else None, samples, missing, problems)


def describe_counts(r: Result) -> str:
    """'75 pass, 2 undecided, 3 fail of 80 at schematic/tt/1.62V'; what is missing, not measured; a
    garbled figure only its problem (never a score)."""
    row = r.row
    parts = [] if r.problems else [f"{', '.join(f'{_num(x)} {n}' for n, x in s.value.items())} of "
                                   f"{row.natural_max} {row.unit} at {s.where}" for s in r.samples]
    if r.missing:
        parts.append(f"not measured: {'/'.join(count_keys(row))} missing at {_where_list(r.missing)}")
    if r.problems:
        parts.append("; ".join(r.problems))
    return "; ".join(parts)


def view_order(row: Row) -> list[str]:
    """The row's views as the list prints them: the binding ones first, then the reported ones,
    each in VIEWS order (pex_rc, sch_par, pex_c, schematic)."""
    return ([v for v in VIEWS if v in row.views_binding]
            + [v for v in VIEWS if v in row.views_reported and v not in row.views_binding])


def view_summaries(row: Row, figures: dict) -> list[ViewSummary]:
    out = []
    for view in view_order(row):
        vs, vmiss, vprob, vun = collect(row, figures, (view,), row.corners_binding)
        codes = ((figures.get("meta") or {}).get("codes") or {}).get(view, "")
        out.append(ViewSummary(view, str(codes), vs, worst_sample(row, vs), vmiss, vun, vprob))
    return out


def evaluate_row(row: Row, figures: dict, built: set[str] | None = None) -> Result:
    """`built`: the inventory ids built; a row needing an unbuilt item is "needs" (not met),
    whatever its figures (each view's printed on the list).  A binding condition not reached
    (a target out of reach) leaves the row unmet.  A counts row (reported) is evaluate_counts'."""
    if row.counts:
        return evaluate_counts(row, figures)
    if row.scope == "condition":
        samples, missing, problems, unreached = collect(row, figures, row.views_binding, row.corners_binding)
    else:
        samples, missing, problems, unreached = collect(row, figures, (), ())
    if row.kind == "reported":
        return Result(row, "reported", worst_sample(row, samples), samples, missing, problems)
    views = view_summaries(row, figures) if row.scope == "condition" else []
    unbuilt = tuple(n for n in row.needs if n not in (built or set()))
    if unbuilt:
        return Result(row, "needs", worst_sample(row, samples), samples, missing, problems, unbuilt,
                      views, unreached)
    if not samples and not unreached:
        return Result(row, "missing", None, samples, missing, problems, views=views)
    ok = not missing and not unreached and all(s.ok for s in samples)
    return Result(row, "met" if ok else "unmet", worst_sample(row, samples), samples, missing, problems,
                  views=views, unreached=unreached)


# ---------------------------------------------------------------------------------------
# inventory: proofs from the recorded test results
# ---------------------------------------------------------------------------------------
OUTCOMES = ("passed", "failed", "skipped")


def load_results(path: str | Path | None = None) -> dict[str, str] | None:
    """{pytest node id: passed|failed|skipped} of the last recorded runs, or None when no
    results were recorded; ResultsError when the file is unparsable or malformed."""
    path = Path(path) if path else RESULTS_DEFAULT
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ResultsError(f"test results unparsable: {path}: {e}") from e
    outcomes = data.get("outcomes") if isinstance(data, dict) else None
    if not isinstance(outcomes, dict) or not all(
            isinstance(k, str) and v in OUTCOMES for k, v in outcomes.items()):
        raise ResultsError(f"{path}: expected {{'outcomes': {{node id: {'|'.join(OUTCOMES)}}}}}")
    return outcomes


@dataclass
class ItemResult:
    item: Item
    built: bool
    why: str = ""          # why it is not built


def proof_of(item: Item, results: dict[str, str] | None) -> ItemResult:
    """Built only when every proof test ran and passed: a test function stands for all of its
    parametrised cases ("name" and "name[...]"), and at least one must have run."""
    if not item.proof:
        return ItemResult(item, False, "no proof yet")
    if results is None:
        return ItemResult(item, False, "proof not run (no recorded test results: make test)")
    not_run, failed = [], []
    for p in item.proof:
        runs = {n: o for n, o in results.items() if n == p or n.startswith(p + "[")}
        if not runs:
            not_run.append(p)
        failed += [n for n, o in runs.items() if o != "passed"]
    if failed:
        return ItemResult(item, False, f"proof failed: {_where_list(sorted(failed), 3)}")
    if not_run:
        return ItemResult(item, False, f"proof not run: {_where_list(not_run, 3)}")
    return ItemResult(item, True)


@dataclass
class Report:
    spec: Spec
    figures: dict
    figures_path: Path | None
    results: list[Result]
    nonfinite: list[str]
    release: bool
    items: list[ItemResult] = field(default_factory=list)

    @property
    def unbuilt(self) -> list[ItemResult]:
        """First-release items not built yet (on the list)."""
        return [i for i in self.items if not i.built and i.item.release == "first"]

    @property
    def next_release(self) -> list[ItemResult]:
        return [i for i in self.items if i.item.release == "next"]

    @property
    def impossible(self) -> list[str]:
        return [f"{r.row.id}: {p}" for r in self.results for p in r.problems if p.startswith(IMPOSSIBLE)]

    @property
    def binding(self) -> list[Result]:
        return [r for r in self.results if r.row.kind == "binding"]

    @property
    def unmet(self) -> list[Result]:
        return [r for r in self.binding if not r.met]

    @property
    def stretch(self) -> list[Result]:
        return [r for r in self.results if r.row.kind == "stretch"]

    @property
    def reported(self) -> list[Result]:
        return [r for r in self.results if r.row.kind == "reported"]

    def gating_failures(self) -> list[Result]:
        """Rows on the list that fail the checker now: a `gate: now` row that was measured (a row
        whose condition is not built yet cannot be, and waits for the release), and from the
        release on every row on the list."""
        return [r for r in self.unmet
                if self.release or (r.row.gate == "now" and r.status != "needs")]

    def gating_items(self) -> list[ItemResult]:
        """Unbuilt first-release items fail the checker from the release on."""
        return self.unbuilt if self.release else []

    def result(self, row_id: str) -> Result:
        for r in self.results:
            if r.row.id == row_id:
                return r
        raise KeyError(row_id)

    def exit_code(self) -> int:
        if self.nonfinite or self.impossible:
            return EXIT_INPUT
        if self.gating_failures() or self.gating_items():
            return EXIT_GATE
        return EXIT_OK


def evaluate(spec: Spec, figures: dict, *, release: bool = False,
             figures_path: Path | None = None, test_results: dict[str, str] | None = None) -> Report:
    """`test_results`: {node id: outcome} proving the inventory (None: nothing recorded)."""
    validate_figures(figures)
    items = [proof_of(it, test_results) for it in spec.inventory]
    built = {i.item.id for i in items if i.built}
    results = [evaluate_row(r, figures, built) for r in spec.rows]
    return Report(spec, figures, figures_path, results, nonfinite_figures(figures),
                  release or spec.released, items)


# ---------------------------------------------------------------------------------------
# printing
# ---------------------------------------------------------------------------------------
def _gate_word(r: Result, release: bool) -> str:
    if r.row.gate == "now":
        return "gate: now"
    return "gate: release (FAILS now)" if release else "gate: release"


def format_unmet(report: Report) -> str:
    s = report.spec
    lines = []
    lines.append(f"{UNMET_TITLE} ({len(report.unmet)} of {len(report.binding)} binding rows) "
                 f"- {s.name}, binding: {'+'.join(s.views_binding)} x {{{', '.join(s.corners_binding)}}} x "
                 f"{{{', '.join(x + ' V' for x in s.supplies)}}}, {_num(s.temperature_C)} C")
    if not report.unmet:
        lines.append("  (none: every binding row is met)")
    for r in report.unmet:
        row = r.row
        added = "[added by the project] " if row.added_by == "project" else ""
        lines.append(f"  - {row.id}: {added}{r.describe()} | limit {row.limit_text()} | brief: {row.brief} "
                     f"| {_gate_word(r, report.release)}")
    return "\n".join(lines)


def _by_block(items: list[ItemResult]) -> list[str]:
    lines, blocks = [], []
    for i in items:
        if i.item.block not in blocks:
            blocks.append(i.item.block)
    for b in blocks:
        lines.append(f"  {b}:")
        lines += [f"    - {i.item.id}: {i.item.item} | {i.why}" for i in items if i.item.block == b]
    return lines


def format_unbuilt(report: Report) -> str:
    first = [i for i in report.items if i.item.release == "first"]
    gate = "release (FAILS now)" if report.release else "release"
    lines = [f"{UNBUILT_TITLE} ({len(report.unbuilt)} of {len(first)} items of this release; "
             f"gate: {gate})"]
    lines += _by_block(report.unbuilt) or ["  (none: every item of the brief is built and proven)"]
    return "\n".join(lines)


def format_next(report: Report) -> str:
    lines = [f"{NEXT_TITLE} (the brief's next release: not built, marked, gates nothing)"]
    lines += [f"  - {i.item.id}: {i.item.item} | next release" for i in report.next_release] or ["  (none)"]
    return "\n".join(lines)


def format_list(report: Report) -> str:
    """THE ONE LIST: binding rows not met, then every unbuilt item, then the next release."""
    n = len(report.unmet) + len(report.unbuilt)
    head = f"{LIST_TITLE} ({n} entr{'y' if n == 1 else 'ies'}: {len(report.unmet)} binding rows not met, " \
           f"{len(report.unbuilt)} items not built)"
    return "\n".join([head, format_unmet(report), format_unbuilt(report), format_next(report)]
                     + format_on_list(report) + format_finds(report))


FINDS_TITLE = "FINDS IN FILES THE PROJECT CANNOT CHANGE (tools, kit; on the list, gating nothing)"


def format_finds(report: Report) -> list[str]:
    """The spec's finds, at the end of THE ONE LIST."""
    if not report.spec.finds:
        return []
    return [FINDS_TITLE] + [f"  - {f.id} ({f.where}): {f.what} | handling: {f.handling}" for f in report.spec.finds]


def format_on_list(report: Report) -> list[str]:
    """Reported rows marked on_list (gate nothing), at the end of THE ONE LIST."""
    rows = [r for r in report.reported if r.row.on_list]
    if not rows:
        return []
    return [f"{REPORTED_TITLE}, on the list"] + [f"  - {r.row.id}: {r.describe()} | {r.row.brief}" for r in rows]


def format_stretch(report: Report) -> str:
    lines = [STRETCH_TITLE]
    for r in report.stretch:
        row = r.row
        state = {"met": "met", "unmet": "not met", "needs": "not yet measured",
                 "missing": "not measured"}[r.status]
        meas = r.describe()
        # describe() of a missing or not-yet-measurable figure already says so
        head = meas if r.status in ("missing", "needs") else f"{state}: {meas}"
        lines.append(f"  - {row.id}: {head} | limit {row.limit_text()} | brief: {row.brief}")
    if not report.stretch:
        lines.append("  (none)")
    return "\n".join(lines)


def format_reported(report: Report) -> str:
    lines = [REPORTED_TITLE]
    for r in report.reported:
        row = r.row
        lines.append(f"  - {row.id}: {r.describe()} over {'+'.join(row.views_binding)} binding corners "
                     f"| {row.limit_text()} | {row.brief}")
    return "\n".join(lines)


def format_report(report: Report) -> str:
    parts = [format_list(report), "", format_stretch(report), "", format_reported(report)]
    if report.spec.placeholders:
        parts += ["", "PLACEHOLDERS still to be fixed by the lead: " + ", ".join(report.spec.placeholders)]
    known = {r.key for r in report.spec.rows} | {k for r in report.spec.rows for k in count_keys(r)}
    extra = sorted({n for v in VIEWS for c in report.figures.get(v, {}).values()
                    for sfigs in c.values() for n in sfigs if n not in known and n != UNREACHED}
                   | {n for n in report.figures.get("signoff", {}) if n not in known})
    if extra:
        parts += ["", "note: figures not named by any spec row (ignored): " + ", ".join(extra)]
    parts += ["", gate_line(report)]
    return "\n".join(parts)


def gate_line(report: Report) -> str:
    problems = []
    if report.nonfinite:
        problems.append(f"non-finite figures: {_where_list(report.nonfinite, 6)}")
    if report.impossible:
        problems.append(f"impossible figures: {_where_list(report.impossible, 4)}")
    g = report.gating_failures()
    if g:
        why = "release" if report.release else "gate: now"
        problems.append(f"{len(g)} gating row(s) unmet ({why}): {', '.join(r.row.id for r in g)}")
    gi = report.gating_items()
    if gi:
        problems.append(f"{len(gi)} item(s) not built (release): {_where_list([i.item.id for i in gi], 6)}")
    if problems:
        return f"SPEC CHECK: FAIL (exit {report.exit_code()}) - " + "; ".join(problems)
    tail = ""
    if report.unmet or report.unbuilt:
        tail = (f", the list holds {len(report.unmet)} binding row(s) and {len(report.unbuilt)} "
                f"unbuilt item(s) (gate: release)")
    return f"SPEC CHECK: ok (exit 0{'' if not report.release else ', release'}){tail}"


# ---------------------------------------------------------------------------------------
# datasheet
# ---------------------------------------------------------------------------------------
def _stats(row: Row, samples: list[Sample]) -> tuple[str, str]:
    vals = [s.value for s in samples]
    if not vals:
        return "-", "-"
    if row.type == "boolean":
        return (_num(all(v is True for v in vals)),) * 2
    if not all(_is_number(v) for v in vals):
        return "NaN", "NaN"
    return _num(min(vals)), _num(max(vals))


def _cell_result(row: Row, samples: list[Sample], missing: list[str], reported_only: bool,
                 unbuilt: tuple[str, ...] = (), unreached: int = 0) -> str:
    if row.kind == "reported":
        return "-"
    if unreached:
        word = f"Fail ({unreached} not reached)"
    elif not samples:
        word = "missing"
    elif not all(s.ok for s in samples):
        word = "Fail"
    elif missing:
        word = f"Incomplete ({len(missing)} missing)"
    else:
        word = "Pass"
    if reported_only:
        word = f"{word} (reported)"
    if unbuilt:
        word = f"{word}; not at its condition (needs: {', '.join(unbuilt)})"
    return word


def _md(text: Any) -> str:
    """A markdown table cell: '|' would split the cell."""
    return str(text).replace("|", "\\|")


def render_datasheet(report: Report) -> str:
    s = report.spec
    out = [f"# {s.name} datasheet", "",
           f"Generated by `python -m pgflow.spec` from `{s.path}` and "
           f"`{report.figures_path or 'figures'}`. Temperature {_num(s.temperature_C)} C; "
           f"supplies {', '.join(x + ' V' for x in s.supplies)}; binding corners "
           f"{', '.join(s.corners_binding)}; reported corners {', '.join(s.corners_reported) or '-'}; "
           f"extraction per corner: {', '.join(f'{k}: {v}' for k, v in s.extraction.items())}.",
           "",
           "Min / Max: over the binding corners x the row's supplies in that view. "
           "Typ: tt at the first supply. "
           f"{'/'.join(s.corners_reported)}: min .. max over the reported corners (never gates).",
           ""]
    views = [v for v in VIEWS if v in s.views_binding + s.views_reported]
    for view in views:
        binding_view = view in s.views_binding
        out.append(f"## View: {view} ({'binding' if binding_view else 'reported only, gates nothing'})")
        out.append("")
        out.append(f"| ID | Parameter | Kind | Gate | Limit | Brief | Min | Typ | Max | "
                   f"{'/'.join(s.corners_reported) or 'reported'} | Result |")
        out.append("|---|---|---|---|---|---|---|---|---|---|---|")
        notes = []
        for row in s.rows:
            if row.scope != "condition" or view not in row.views_binding + row.views_reported:
                continue
            if row.counts:
                out.append(f"| {row.id} | {_md(row.name)} | {row.kind} | {row.gate} | - | {_md(row.brief)} | "
                           f"{_md(describe_counts(evaluate_counts(row, report.figures)))} | | | | - |")
                continue
            samples, missing, _, unreached = collect(row, report.figures, (view,), row.corners_binding)
            if unreached:
                notes.append(f"- {row.id}: {unreached_clause(unreached)}")
            mn, mx = _stats(row, samples)
            typ_c = "tt" if "tt" in row.corners_binding else row.corners_binding[0]
            tp = [x for x in samples if x.where == where_text(view, typ_c, row.supplies[0])]
            typ = _num(tp[0].value) if tp else "-"
            rs, _, _, _ = collect(row, report.figures, (view,), row.corners_reported)
            rmn, rmx = _stats(row, rs)
            rep = "-" if not rs else (rmn if rmn == rmx else f"{rmn} .. {rmx}")
            res = _cell_result(row, samples, missing, reported_only=view not in row.views_binding,
                               unbuilt=report.result(row.id).unbuilt_needs, unreached=len(unreached))
            out.append(f"| {row.id} | {_md(row.name)} | {row.kind} | {row.gate} | {row.limit_text()} | "
                       f"{_md(row.brief)} | {mn} | {typ} | {mx} | {rep} | {res} |")
        out.append("")
        if notes:
            out += ["Targets out of reach (the best figure found and its code; Min / Max leave these "
                    "conditions out):", ""] + notes + [""]
    out.append("## Sign-off and layout")
    out.append("")
    out.append("| ID | Parameter | Kind | Gate | Limit | Brief | Value | Result |")
    out.append("|---|---|---|---|---|---|---|---|")
    for r in report.results:
        row = r.row
        if row.scope == "condition":
            continue
        val = _num(r.samples[0].value) if r.samples else "-"
        res = _cell_result(row, r.samples, r.missing, reported_only=False, unbuilt=r.unbuilt_needs)
        out.append(f"| {row.id} | {_md(row.name)} | {row.kind} | {row.gate} | {row.limit_text()} | "
                   f"{_md(row.brief)} | {val} | {res} |")
    out += ["", "## The one list", "", "```", format_list(report), "```", "",
            gate_line(report), ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------------------
# entry points
# ---------------------------------------------------------------------------------------
def check(spec_path: str | Path, figures_path: str | Path, *, release: bool = False,
          test_results: dict[str, str] | None = None) -> Report:
    """Load both files and evaluate; raises SpecError / FiguresError on input errors."""
    spec = load_spec(spec_path)
    figures = load_figures(figures_path)
    return evaluate(spec, figures, release=release, figures_path=Path(figures_path),
                    test_results=test_results)


def unmet_summary(spec_path: str | Path, figures_path: str | Path,
                  test_results: dict[str, str] | None = None) -> str:
    """The one list and the gate line, for the test run's terminal summary.  Without figures
    every binding row is unmeasured: the list is printed with empty figures."""
    figures_path = Path(figures_path)
    note = ""
    try:
        if figures_path.is_file():
            report = check(spec_path, figures_path, test_results=test_results)
        else:
            shown = figures_path
            try:
                shown = figures_path.resolve().relative_to(Path(__file__).resolve().parent.parent)
            except ValueError:
                pass
            note = (f"figures are missing: {shown} does not exist (run `make` to build them); "
                    "every binding row is unmeasured\n")
            report = evaluate(load_spec(spec_path), {}, test_results=test_results)
    except (SpecError, FiguresError) as e:
        return f"SPEC CHECK: input error: {e}"
    return note + format_list(report) + "\n" + gate_line(report)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pgflow.spec", description=__doc__.split("\n\n")[0])
    ap.add_argument("spec", help="spec/<cell>.yaml")
    ap.add_argument("figures", help="build/<cell>/figures.json")
    ap.add_argument("--release", action="store_true",
                    help="every binding row on the list fails (also when the spec says released: true)")
    ap.add_argument("--datasheet", help="where to write the datasheet (default: datasheet.md beside figures)")
    ap.add_argument("--results", help=f"recorded test results proving the inventory (default {RESULTS_DEFAULT})")
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.spec)
    except SpecError as e:
        print(f"SPEC CHECK: FAIL (exit {EXIT_INPUT}) - {e}", file=sys.stderr)
        return EXIT_INPUT
    try:
        figures = load_figures(a.figures)
    except FiguresError as e:
        print(f"SPEC CHECK: FAIL (exit {EXIT_INPUT}) - {e}", file=sys.stderr)
        return EXIT_INPUT
    try:
        test_results = load_results(a.results)
    except ResultsError as e:
        print(f"SPEC CHECK: FAIL (exit {EXIT_INPUT}) - {e}", file=sys.stderr)
        return EXIT_INPUT
    if a.results and test_results is None:
        print(f"SPEC CHECK: FAIL (exit {EXIT_INPUT}) - test results missing: {a.results}", file=sys.stderr)
        return EXIT_INPUT
    report = evaluate(spec, figures, release=a.release, figures_path=Path(a.figures),
                      test_results=test_results)
    print(format_report(report))
    ds = Path(a.datasheet) if a.datasheet else Path(a.figures).parent / "datasheet.md"
    ds.parent.mkdir(parents=True, exist_ok=True)
    ds.write_text(render_datasheet(report))
    print(f"datasheet: {ds}")
    return report.exit_code()


if __name__ == "__main__":
    sys.exit(main())
