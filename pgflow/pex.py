"""Parasitic extraction with Magic on a flattened copy of the layout.  Fails closed.

    python -m pgflow.pex CELL [--mode c|rc|both] [--load-check]   (= build/CELL/CELL.gds)
    python -m pgflow.pex --gds G --top T [--mode ...] [--out-dir DIR]

Outputs (never committed; *.pex.spice is git-ignored):
    build/<cell>/<cell>.pex.spice      C only: extract do local/capacitance/coupling,
                                       ext2spice cthresh 0 rthresh 0
    build/<cell>/<cell>.pex_rc.spice   R + C: also extract do resistance, ext2sim labels on,
                                       ext2sim, extresist tolerance 10, extresist all,
                                       ext2spice extresist on
Run folders (each wiped before its run): build/<cell>/pex/flatten (KLayout flattens the GDS,
top cell name kept), build/<cell>/pex/c and build/<cell>/pex/rc (Magic).

Rules the scripts follow (shared notes):
  * `ext2spice lvs` is never run here: it resets cthresh/rthresh (and the PEX netlist would
    lose its small caps).  What it set that a PEX netlist needs is set explicitly instead:
    `ext2spice format ngspice` (floating-node comments become "$ **FLOATING", which ngspice
    reads as a comment) and `ext2spice subcircuit top on` (without it the top cell is written
    as bare top-level elements, no .subckt);
  * the extracted devices keep the kit names (sky130_fd_pr__nfet_01v8, ..._cap_mim_m3_1) with
    W/L in um: the models carry `.option scale=1.0u` and the magicrc sets `ext2spice scale off`.
Checks: Magic's console (sentinel, fatal texts, unknown warning/error lines), the LAST .subckt
is the top cell, its ports are exactly the GDS pin names (texts on the xx/16 pin layers), it
holds devices whose W/L are in um, and the count of parasitic capacitors (C elements) > 0.

The R+C netlist's capacitance is rebuilt (rebuild_capacitance): Magic 8.3.629's extresist adds every
coupling capacitor of a net it splits into sub-nodes to that net's capacitance to the substrate AND
ext2spice keeps the coupling capacitor itself (Magic issue 550, "extresist converts coupling
capacitance to substrate capacitance and can double-count preserved coupling caps", open).  Measured
on gyrator_core_active: each resistive net's capacitance to vss in the R+C netlist equals its TOTAL
capacitance of the C-only netlist (the port `in`: 284.7 fF against 24.1 fF to vss + 260.5 fF to other
nets; M1's gate g1: 236.4 against 13.9 fF, the rest its coupling to v3 through CC1), while every
coupling capacitor is there as well; at the tt 1.8 V code of 60 nH that extra capacitance moved the
SRF from 1.12 to 0.63 GHz and Rloss by +11 ohm (sim/gyrator_core/view_check.py).  Where extresist
renames a net (Magic's automatic names: `a_900_7276#` becomes `a_900_7276.n0` ...) the coupling capacitors
to it are dropped and only their substrate copies are left (the first core, gyrator_core_v1: `in` to
`a_900_7276#` 87.8 fF in the C-only netlist, none in the R+C one).  So the C-only extraction runs first,
and the R+C netlist keeps its resistors and devices while its capacitors are replaced by the C-only
extraction's: a net's capacitance to the substrate spread over its nodes in the proportions Magic gave
them, each coupling capacitor between the two nets' own nodes.  The raw netlist stays in the run folder
(<top>.raw.spice); res.undoubled reports, per resistive net, both extractions' figures.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from pgflow import netlist
from pgflow.magic import LOAD_CELL_TCL
from pgflow.lvs import SENTINEL, _safe, check_magic_console, run_magic
from pgflow.paths import BUILD, MAGICRC, SPICE_LIB, cell_build
from pgflow.xschem import fresh_run_dir

PIN_DATATYPE = 16
PIN_LAYERS = (67, 68, 69, 70, 71, 72)   # li, met1..met5 (<layer>/16 pin shapes + texts)

_HEAD = LOAD_CELL_TCL + r"""extract do local
extract do capacitance
extract do coupling
"""
_SPICE_OPTS = r"""ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
"""
MAGIC_PEX_C = _HEAD + r"""extract all
""" + _SPICE_OPTS + r"""ext2spice -o {%(out)s}
puts "%(sentinel)s"
quit -noprompt
"""
MAGIC_PEX_RC = _HEAD + r"""extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
%(ignore)sextresist all
ext2spice extresist on
""" + _SPICE_OPTS + r"""ext2spice -o {%(out)s}
puts "%(sentinel)s"
quit -noprompt
"""
assert "ext2spice lvs" not in MAGIC_PEX_C + MAGIC_PEX_RC

_WL = re.compile(r"\b([wl])=([0-9.eE+-]+)", re.IGNORECASE)


@dataclass
class PexResult:
    gds: Path
    top: str
    mode: str
    ok: bool = False
    reasons: list[str] = field(default_factory=list)
    spice: Path | None = None
    ports: list[str] = field(default_factory=list)
    devices: dict = field(default_factory=dict)   # model -> count
    caps: int = 0                                 # parasitic capacitors (C elements)
    resistors: int = 0                            # parasitic resistors (R elements)
    floating: int = 0                             # elements Magic marked **FLOATING
    total_cap_fF: float = 0.0
    seconds: dict = field(default_factory=dict)
    run_dir: Path | None = None
    accepted_warnings: int = 0                    # Magic warnings accepted: MOS-capacitor fingers (D = S)
    undoubled: dict = field(default_factory=dict)  # R+C: per resistive net, the capacitance correction

    def summary(self) -> str:
        t = ", ".join(f"{k} {v:.2f} s" for k, v in self.seconds.items())
        if self.ok:
            dev = ", ".join(f"{k.replace('sky130_fd_pr__', '')} x{v}" for k, v in sorted(self.devices.items()))
            return (f"PEX {self.mode} OK {self.top}: {self.spice} (.subckt {self.top} {' '.join(self.ports)}; "
                    f"{dev}; {self.caps} C ({self.total_cap_fF:.3f} fF), {self.resistors} R, "
                    f"{self.floating} floating; {t})")
        return f"PEX {self.mode} FAIL {self.top}: " + "; ".join(self.reasons) + f" ({self.run_dir})"


def gds_pins(gds, top: str) -> set[str]:
    """Names of the texts on the pin layers (<layer>/16) of `top`, hierarchy included."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"top cell {top} not in {gds}")
    cell = ly.cell(top)
    names = set()
    for ln in PIN_LAYERS:
        li = ly.find_layer(ln, PIN_DATATYPE)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                names.add(s.text_string)
            it.next()
    return names


def flatten_copy(gds, top: str, run_dir) -> tuple[Path, float]:
    """KLayout: <run_dir>/<top>_flat.gds with `top` flattened (cell name kept), others dropped."""
    import klayout.db as kdb
    rd = fresh_run_dir(run_dir)
    t0 = time.monotonic()
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"top cell {top} not in {gds}")
    cell = ly.cell(top)
    cell.flatten(-1, True)
    for c in [c for c in ly.each_cell() if c.cell_index() != cell.cell_index()]:
        ly.delete_cell(c.cell_index())
    out = rd / f"{top}_flat.gds"
    ly.write(str(out))
    return out, time.monotonic() - t0


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(tok: str) -> float:
    """A SPICE value with an optional scale suffix (0.2p, 12f, 1.5meg, 3e-15); ValueError if not."""
    m = _NUM.match(tok.strip())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


def check_pex_netlist(path: Path, top: str, pins: set[str] | None, res: PexResult) -> None:
    """Fill ports/devices/caps of `res` from the netlist; append failure reasons."""
    text = path.read_text(errors="replace")
    try:
        blocks = netlist.subckts(text)
    except ValueError as e:
        res.reasons.append(f"unparsable PEX netlist: {e}")
        return
    if not blocks or blocks[-1].name.lower() != top.lower():
        res.reasons.append(f"the last .subckt of {path.name} is not {top}")
        return
    sub = blocks[-1]
    res.ports = sub.ports
    if not sub.ports:
        res.reasons.append(f".subckt {top} has no ports")
    if pins is not None and {p.lower() for p in sub.ports} != {p.lower() for p in pins}:
        res.reasons.append(f"ports {sorted(sub.ports)} differ from the GDS pins {sorted(pins)}")
    for ln in sub.elements("X"):
        toks = [t for t in ln.split("$")[0].split() if "=" not in t]
        model = toks[-1]
        res.devices[model] = res.devices.get(model, 0) + 1
        if model.startswith("sky130_fd_pr__"):
            wl = dict((k.lower(), v) for k, v in _WL.findall(ln))
            # poly resistors carry only l (their W is fixed by the model name, e.g. _0p35)
            need = ("l",) if "__res_" in model else ("w", "l")
            try:
                vals = [float(wl[k]) for k in need]
            except (KeyError, ValueError):
                res.reasons.append(f"device without numeric {'/'.join(need)}: {ln[:80]}")
                continue
            if not all(0.1 <= x <= 1e4 for x in vals):
                res.reasons.append(f"device w/l not in um (scale?): {ln[:80]}")
    if not any(m.startswith("sky130_fd_pr__") for m in res.devices):
        res.reasons.append(f".subckt {top} holds no sky130_fd_pr device")
    caps = sub.elements("C")
    res.caps = len(caps)
    res.resistors = len(sub.elements("R"))
    res.floating = sum("**FLOATING" in ln for ln in sub.lines)
    total = 0.0
    for ln in caps:
        toks = ln.split("$")[0].split()
        try:
            total += spice_number(toks[3]) * 1e15
        except (IndexError, ValueError):
            res.reasons.append(f"unparsable capacitor line: {ln[:80]}")
    res.total_cap_fF = total
    if res.caps == 0:
        res.reasons.append("no parasitic capacitor in the netlist")
    if res.mode == "rc" and res.resistors == 0:
        res.reasons.append("R+C netlist holds no resistor")


def net_of(node: str) -> str:
    """The net of a node of an extracted netlist, lower case, as both extractions name it: an extresist
    sub-node `v1.t62` -> `v1`; Magic's automatic names lose their `#` in the R+C netlist
    (`a_10260_8990#` in the C-only netlist, `a_10260_8990.n3` in the R+C one) -> `a_10260_8990`."""
    return node.split(".", 1)[0].lower().rstrip("#")


def _cap_fields(ln: str) -> tuple[str, str, str, float]:
    toks = ln.split("$")[0].split()
    if len(toks) < 4:
        raise ValueError(f"unparsable capacitor line: {ln[:80]}")
    return toks[0], toks[1], toks[2], spice_number(toks[3])


def rebuild_capacitance(rc_spice: Path, c_spice: Path, top: str, substrate: str, out: Path) -> dict:
    """Write `out`: the R+C netlist with its capacitors replaced by the C-only extraction's (module
    docstring).  Every C-only capacitor between nets A and B is written again:
      * A resistive, B the substrate net: spread over A's nodes in proportion to the capacitance the
        R+C netlist puts from each of them to the substrate (Magic's distribution along the net);
      * otherwise: between A's node and B's node, each the net's own name where the R+C netlist still
        has it (where Magic kept its coupling capacitors), else the net's node with the most capacitance
        to the substrate.
    -> {net: {"rc_to_substrate_fF", "rc_coupling_fF", "c_only_to_substrate_fF", "c_only_coupling_fF"}}
    for every resistive net; ValueError when the two netlists do not name the same nets."""
    text = Path(rc_spice).read_text(errors="replace")
    sub = netlist.subckts(text)[-1]
    if sub.name.lower() != top.lower():
        raise ValueError(f"the last .subckt of {rc_spice} is not {top}")
    csub = netlist.subckts(Path(c_spice).read_text(errors="replace"))[-1]
    if csub.name.lower() != top.lower():
        raise ValueError(f"the last .subckt of {c_spice} is not {top}")
    substrate = substrate.lower()
    if substrate not in {p.lower() for p in sub.ports}:
        raise ValueError(f"substrate net {substrate} is not a port of {top}")
    resistive = {net_of(tok) for ln in sub.elements("R") for tok in ln.split()[1:3]}
    if not resistive:
        raise ValueError(f"{rc_spice}: no resistor, not an R+C netlist")
    nodes: dict[str, set] = {}
    for ln in sub.lines:
        for tok in netlist_nodes(ln):
            nodes.setdefault(net_of(tok), set()).add(tok)
    for p in sub.ports:
        nodes.setdefault(net_of(p), set()).add(p)
    weight: dict[str, dict[str, float]] = {}
    rc_g: dict[str, float] = {}
    rc_d: dict[str, float] = {}
    for ln in sub.elements("C"):
        _, a, b, v = _cap_fields(ln)
        na, nb = net_of(a), net_of(b)
        if na == nb:
            continue
        if substrate in (na, nb):
            node = b if na == substrate else a
            n = net_of(node)
            weight.setdefault(n, {})
            weight[n][node] = weight[n].get(node, 0.0) + v
            rc_g[n] = rc_g.get(n, 0.0) + v
        else:
            for n in (na, nb):
                rc_d[n] = rc_d.get(n, 0.0) + v
    sub_node = next((p for p in sub.ports if p.lower() == substrate), substrate)

    def rep(n: str) -> str:
        have = nodes.get(n)
        if not have:
            raise ValueError(f"net {n} of the C-only extraction is not in the R+C netlist")
        own = [x for x in have if x.lower() == n or x.lower() == n + "#"]
        if own:
            return own[0]
        w = weight.get(n)
        if w:
            return max(sorted(w), key=lambda x: w[x])
        return sorted(have)[0]
    caps: list[tuple[str, str, float]] = []
    c_g: dict[str, float] = {}
    c_d: dict[str, float] = {}
    for ln in csub.elements("C"):
        _, a, b, v = _cap_fields(ln)
        na, nb = net_of(a), net_of(b)
        if na == nb:
            continue
        if substrate in (na, nb):
            n = nb if na == substrate else na
            c_g[n] = c_g.get(n, 0.0) + v
            w = weight.get(n) if n in resistive else None
            if w and sum(w.values()) > 0:
                tot = sum(w.values())
                caps += [(x, sub_node, v * wx / tot) for x, wx in sorted(w.items())]
            else:
                caps.append((rep(n), sub_node, v))
        else:
            for n in (na, nb):
                c_d[n] = c_d.get(n, 0.0) + v
            caps.append((rep(na), rep(nb), v))
    report = {n: dict(rc_to_substrate_fF=rc_g.get(n, 0.0) * 1e15, rc_coupling_fF=rc_d.get(n, 0.0) * 1e15,
                      c_only_to_substrate_fF=c_g.get(n, 0.0) * 1e15, c_only_coupling_fF=c_d.get(n, 0.0) * 1e15)
              for n in sorted(resistive - {substrate})}
    lines, k, done = [], 0, False
    for raw in text.splitlines():
        st = raw.strip()
        if st[:1] in ("C", "c"):
            continue
        if re.match(r"\.ends\b", st, re.I) and not done:
            lines.append("* capacitance: the C-only extraction's, spread over the R+C nodes (pgflow/pex.py "
                         "rebuild_capacitance: Magic issue 550)")
            for a, b, v in caps:
                if v > 0:
                    k += 1
                    lines.append(f"C{k} {a} {b} {v:.6g}")
            done = True
        lines.append(raw)
    Path(out).write_text("\n".join(lines) + "\n")
    return report


def netlist_nodes(line: str) -> list[str]:
    """The node tokens of one element line of an extracted netlist (R / C: two; X: before the model)."""
    toks = line.split("$")[0].split()
    if not toks:
        return []
    if toks[0][0] in "RrCc":
        return toks[1:3]
    if toks[0][0] in "Xx":
        pos = [t for t in toks[1:] if "=" not in t]
        return pos[:-1]
    return []


_WARN_TOTAL = re.compile(r"^(?:\S+: (\d+) warnings|Total of (\d+) warnings\.)$")


def shorted_fets(path: Path, top: str) -> int:
    """MOSFET fingers of the extracted top whose drain and source are one node (MOS capacitors)."""
    sub = netlist.subckts(path.read_text(errors="replace"))[-1]
    n = 0
    for ln in sub.elements("X"):
        toks = [t for t in ln.split("$")[0].split() if "=" not in t]
        # R+C: the drain and source sub-nodes of one net differ (vdd.t12, vdd.t13): compare the nets
        if "fet_" in toks[-1] and len(toks) >= 6 and toks[1].split(".")[0] == toks[3].split(".")[0]:
            n += 1
    return n


def accept_shorted_device_warnings(console: str, spice: Path, res: PexResult) -> None:
    """Magic warns once per MOSFET finger whose drain and source are one net in the (flattened)
    cell: a MOS capacitor ("device missing 1 terminal; connecting remainder to node").  The
    console only prints the count, so the count is accepted when it equals the number of such
    fingers in the extracted netlist, and only then; any other warning count stays a failure."""
    totals = {int(a or b) for ln in console.splitlines() for a, b in _WARN_TOTAL.findall(ln.strip())}
    if not totals:
        return
    n = shorted_fets(spice, res.top)
    if totals == {n}:
        res.reasons = [r for r in res.reasons if not _WARN_TOTAL.match(r.removeprefix("magic printed: "))]
        res.accepted_warnings = n


SUBSTRATE = "vss"      # the net Magic names the substrate after (the cells' substrate label)


def pex(gds, top: str, mode: str = "c", out_dir=None, run_dir=None, flat_gds=None,
        rc_ignore: tuple = (), substrate: str = SUBSTRATE) -> PexResult:
    """Extract `top` from a flattened copy of `gds`; mode 'c' (C only) or 'rc' (R + C).

    rc_ignore: nets whose resistance the R+C run leaves out (`extresist ignore`, one line per net:
    Magic reads one name per command) -- supply and bias lines, whose many small resistors would
    swamp the AC benches; they keep their capacitance.

    Writes <out_dir>/<top>.pex.spice (c) or <out_dir>/<top>.pex_rc.spice (rc); default
    out_dir build/<top>/, run folders under build/<top>/pex/ (or run_dir).  flat_gds: reuse a
    flattened copy made by flatten_copy()."""
    if mode not in ("c", "rc"):
        raise ValueError("mode is 'c' or 'rc'")
    gds = Path(gds).resolve()
    res = PexResult(gds, top, mode)
    bad = [n for n in rc_ignore if not re.fullmatch(r"[A-Za-z0-9_]+", n)]
    if bad:          # each name goes into a Magic command line
        res.reasons.append(f"rc_ignore: not a net name: {bad}")
        return res
    base = Path(run_dir) if run_dir else BUILD / top / "pex"
    out_dir = Path(out_dir) if out_dir else cell_build(top)
    out_dir.mkdir(parents=True, exist_ok=True)
    final = out_dir / (f"{top}.pex.spice" if mode == "c" else f"{top}.pex_rc.spice")
    if final.exists():
        final.unlink()   # never leave a stale netlist behind a failed run
    c_only = out_dir / f"{top}.pex.spice"
    if mode == "rc" and not c_only.is_file():
        # the R+C capacitance is corrected against the C-only extraction (undouble_coupling)
        rc_first = pex(gds, top, "c", out_dir=out_dir, run_dir=run_dir, flat_gds=flat_gds)
        if not rc_first.ok:
            res.reasons.append("the C-only extraction the R+C correction needs failed: " + "; ".join(rc_first.reasons))
            return res
    if not gds.is_file():
        res.reasons.append(f"GDS not found: {gds}")
        return res
    if not MAGICRC.is_file() or shutil.which("magic") is None:
        res.reasons.append(f"nokit: magic or {MAGICRC} missing")
        return res
    try:
        if flat_gds is None:
            flat_gds, res.seconds["flatten"] = flatten_copy(gds, top, base / "flatten")
        pins = gds_pins(flat_gds, top)
        rd = res.run_dir = fresh_run_dir(base / mode)
    except (ValueError, RuntimeError, OSError) as e:
        res.reasons.append(str(e))
        return res
    if not pins:
        res.reasons.append(f"the GDS has no pin text on the <layer>/{PIN_DATATYPE} pin layers")
    bad = _safe(top, flat_gds, rd)
    if bad:
        res.reasons.append(bad)
        return res
    out = rd / f"{top}.spice"
    tcl = MAGIC_PEX_C if mode == "c" else MAGIC_PEX_RC
    ignore = "".join(f"extresist ignore {n}\n" for n in rc_ignore)
    rc, console, dt = run_magic(tcl % {"gds": flat_gds, "top": top, "out": out, "sentinel": SENTINEL,
                                       "ignore": ignore},
                                rd, f"pex_{mode}")
    res.seconds[f"magic_{mode}"] = dt
    check_magic_console(rc, console, top, res)
    if not out.is_file():
        res.reasons.append(f"Magic wrote no netlist {out}")
        return res
    check_pex_netlist(out, top, pins, res)
    accept_shorted_device_warnings(console, out, res)
    if mode == "rc" and not res.reasons:
        raw = out.with_name(f"{top}.raw.spice")
        shutil.copyfile(out, raw)
        try:
            res.undoubled = rebuild_capacitance(raw, c_only, top, substrate, out)
            sub = netlist.subckts(out.read_text(errors="replace"))[-1]
            res.total_cap_fF = sum(_cap_fields(ln)[3] for ln in sub.elements("C")) * 1e15
        except (ValueError, OSError, IndexError) as e:
            res.reasons.append(f"R+C capacitance correction: {e}")
    if not res.reasons:
        shutil.copyfile(out, final)
        res.spice = final
        res.ok = True
    return res


def load_deck(pex_spice: Path, top: str, ports: list[str], corner: str = "tt") -> str:
    """A deck that loads the kit models and the PEX netlist, ties every port to ground
    through 1 Gohm and runs an operating point (the test that ngspice can read it)."""
    lines = [f"* load check of {pex_spice.name}", f".lib {SPICE_LIB} {corner}", f".include {pex_spice}",
             f"Xdut {' '.join(ports)} {top}"]
    lines += [f"Rtie{i} {p} 0 1e9" for i, p in enumerate(ports)]
    lines += [".control", "op", f"let pg_v0 = v({ports[0]})", "print pg_v0", ".endc", ".end", ""]
    return "\n".join(lines)


def load_check(res: PexResult, run_dir=None) -> None:
    """Run load_deck in ngspice (pgflow.ngspice, one thread, own run folder); reasons on failure."""
    from pgflow import ngspice
    if not res.ok or res.spice is None:
        return
    rd = Path(run_dir) if run_dir else BUILD / res.top / "pex" / f"ngspice_{res.mode}"
    t0 = time.monotonic()
    try:
        ngspice.run(load_deck(res.spice, res.top, res.ports), rd, f"load_{res.mode}", expect=["pg_v0"])
    except Exception as e:  # NgspiceError or a missing kit: fail closed
        res.reasons.append(f"ngspice cannot load the PEX netlist: {e}")
        res.ok = False
    res.seconds[f"ngspice_{res.mode}"] = time.monotonic() - t0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pgflow.pex", description=__doc__.splitlines()[0])
    ap.add_argument("cell", nargs="?", help="cell name: build/CELL/CELL.gds, top CELL")
    ap.add_argument("--gds")
    ap.add_argument("--top")
    ap.add_argument("--mode", choices=["c", "rc", "both"], default="both")
    ap.add_argument("--out-dir", help="where <top>.pex.spice goes (default build/<top>/)")
    ap.add_argument("--load-check", action="store_true", help="also load each netlist in ngspice")
    ap.add_argument("--rc-ignore", default="", help="comma-separated nets whose resistance the R+C run leaves out, or @FILE: "
                         "the list 'rc_ignore' of a layout.json")
    a = ap.parse_args(argv)
    top = a.top or a.cell
    if not top:
        ap.error("give CELL, or --gds G --top T")
    gds = a.gds or str(BUILD / top / f"{top}.gds")
    modes = ["c", "rc"] if a.mode == "both" else [a.mode]
    if a.rc_ignore.startswith("@"):          # the list a layout generator wrote (layout.json "rc_ignore")
        import json
        ignore = tuple(json.loads(Path(a.rc_ignore[1:]).read_text())["rc_ignore"])
    else:
        ignore = tuple(n for n in a.rc_ignore.split(",") if n)
    results = []
    flat = None
    for m in modes:
        r = pex(gds, top, m, out_dir=a.out_dir, flat_gds=flat, rc_ignore=ignore)
        if r.ok and flat is None:
            flat = BUILD / top / "pex" / "flatten" / f"{top}_flat.gds"
        if a.load_check:
            load_check(r)
        print(r.summary())
        results.append(r)
    ok = all(r.ok for r in results)
    print("PEX " + ("PASS" if ok else "FAIL"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
