"""A small two-layer (met1 / met2) grid maze router for the project's core generators.

    r = Router(cell, area_box)                 # DBU box the grid covers
    r.obstacle("met1", box, net="vss")         # any drawn shape (net=None: foreign, never touched)
    r.terminal("v1", "met2", box, name="M1.D") # a shape a net must connect to (also an obstacle)
    r.route(["v1", "v2", ...])                 # route every net's terminals together
    r.report()                                 # per net: wire length, vias

Geometry (all DBU = nm, every coordinate on the 5 nm grid):
  * grid pitch PITCH = 0.5 um; every routed shape is 0.26 um wide (wires, stubs, via pads);
    a via1 (0.15 um) sits in a 0.26 x 0.32 um pad on each metal, the long side along the
    wire on that metal (enclosure 0.055 across, 0.085 along: m1.4/m1.5, via.4a/via.5a,
    m2.4/m2.5).  Everything being one width, no route ever has a bump a notch could form at;
  * on-grid shapes of two nets at neighbouring nodes keep >= 0.18 um (met1/met2 spacing 0.14),
    vias >= 0.35 um (0.17);
  * every fixed (off-grid) shape blocks the nodes whose 0.32 um square would come closer than
    0.14 um (a square halo: conservative at corners).  Its own net reaches it only through an
    ACCESS: a stub from an anchor inside the shape to a grid node within one pitch, on the
    shape's layer or on the other layer through a via placed on the shape (the shape must
    enclose the cut), checked geometrically against every other shape before use.
Nets are routed one at a time, terminal by terminal (A* from the new terminal's accesses to
the net's tree); a net that fails is moved to the front and everything is re-routed
(at most `tries` rounds).  Nothing here knows about devices: the generator hands in shapes.
"""
from __future__ import annotations

import heapq
import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy as np

PITCH = 500
WIRE = 260
PAD = 320                        # halo bookkeeping: the square every node may carry
PAD_LONG = 320                   # via pad along its wire (0.085 beyond the cut)
VIA = 150
SPACE = 140
VIA_SPACE = 170                  # via.2
HALO = PAD // 2 + SPACE          # node blocked if a shape comes within HALO of it (open interval)
LAYERS = ("met1", "met2")
PREF = {0: "h", 1: "v"}          # met1 horizontal, met2 vertical (cost only)
COST_STEP, COST_WRONG, COST_VIA = 1.0, 2.5, 4.0
NEAR_TERM_COST = 1.5
INSET = 200


@dataclass
class Access:
    node: tuple                   # (l, i, j)
    shapes: list                  # [(layer name, kdb.Box)] drawn when used
    cost: float = 0.0
    via: tuple | None = None      # (x, y, orientation 'h'/'v' or None) of a via on the terminal


@dataclass
class Terminal:
    net: str
    layer: str
    boxes: list
    name: str
    tid: int = 0

    @property
    def area(self) -> int:
        return sum(b.width() * b.height() for b in self.boxes)


@dataclass
class NetResult:
    net: str
    ok: bool = False
    length: int = 0               # DBU of on-grid wire
    vias: int = 0
    reason: str = ""
    shapes: list = field(default_factory=list)


class RouteError(RuntimeError):
    pass


class Router:
    def __init__(self, cell: kdb.Cell, area: kdb.Box, pitch: int = PITCH):
        self.cell = cell
        self.P = pitch
        # nodes >= INSET inside `area`: no route metal ever reaches past its edge
        self.x0 = int(math.ceil((area.left + INSET) / pitch)) * pitch
        self.y0 = int(math.ceil((area.bottom + INSET) / pitch)) * pitch
        self.nx = (area.right - INSET - self.x0) // pitch + 1
        self.ny = (area.top - INSET - self.y0) // pitch + 1
        self.static: list[tuple[str, kdb.Box, str | None, int]] = []   # (layer, box, net, tid)
        self.static_cuts: list[kdb.Box] = []                            # via1 cuts already drawn
        self.terms: dict[str, list[Terminal]] = defaultdict(list)
        self.cost_extra = np.zeros((2, self.nx, self.ny), np.float32)
        self.keepout = np.zeros((2, self.nx, self.ny), bool)   # never used by anybody
        self._tid = 0
        self.results: dict[str, NetResult] = {}

    # ------------------------------------------------------------------ set-up
    def xy(self, i: int, j: int) -> tuple[int, int]:
        return self.x0 + i * self.P, self.y0 + j * self.P

    def obstacle(self, layer: str, box: kdb.Box, net: str | None = None) -> None:
        if layer in LAYERS:
            self.static.append((layer, kdb.Box(box), net, -1))

    def terminal(self, net: str, layer: str, box: kdb.Box, name: str = "",
                 group: str | None = None) -> Terminal:
        """A shape `net` must connect to.  Shapes given with the same `group` name are already
        connected to each other (e.g. the four sides of a tap ring): one terminal."""
        if layer not in LAYERS:
            raise ValueError(f"terminal on {layer}: only {LAYERS}")
        if group is not None:
            for t in self.terms[net]:
                if t.name == group and t.layer == layer:
                    t.boxes.append(kdb.Box(box))
                    self.static.append((layer, kdb.Box(box), net, t.tid))
                    return t
        self._tid += 1
        t = Terminal(net, layer, [kdb.Box(box)], group or name or f"{net}#{self._tid}", self._tid)
        self.terms[net].append(t)
        self.static.append((layer, kdb.Box(box), net, t.tid))
        return t

    def cut(self, box: kdb.Box) -> None:
        """A via1 cut already in the layout: new vias keep VIA_SPACE from it."""
        self.static_cuts.append(kdb.Box(box))

    def add_drawn(self, cell: kdb.Cell, named: dict) -> None:
        """Every via1 cut of `cell` (cut) and every met1 / met2 shape (obstacle), each with its net
        from `named` {(layer, left, bottom, right, top): net} (None: foreign); a non-box polygon goes
        in as its trapezoids, foreign."""
        layout = cell.layout()
        it = cell.begin_shapes_rec(layout.layer(68, 44))
        while not it.at_end():
            self.cut(it.shape().bbox().transformed(it.trans()))
            it.next()
        for lay, (ln, dt) in (("met1", (68, 20)), ("met2", (69, 20))):
            it = cell.begin_shapes_rec(layout.layer(ln, dt))
            while not it.at_end():
                sh = it.shape()
                if sh.is_box() or sh.is_polygon() or sh.is_path():
                    b = sh.bbox().transformed(it.trans())
                    key = (lay, b.left, b.bottom, b.right, b.top)
                    if sh.is_box() or sh.polygon.is_box():
                        self.obstacle(lay, b, named.get(key))
                    else:
                        for q in kdb.Region(sh.polygon.transformed(it.trans())).decompose_trapezoids_to_region().each():
                            self.obstacle(lay, q.bbox(), None)
                it.next()

    def block_area(self, layer: str, box: kdb.Box) -> None:
        """Keep every route off `layer` inside `box` (e.g. met1/met2 under a MiM plate)."""
        l = LAYERS.index(layer)
        i0, i1, j0, j1 = self._node_range(box, 0)
        if i0 <= i1 and j0 <= j1:
            self.keepout[l, i0:i1 + 1, j0:j1 + 1] = True

    def _node_range(self, box: kdb.Box, halo: int) -> tuple[int, int, int, int]:
        """Nodes strictly inside box enlarged by halo (open interval)."""
        P = self.P
        i0 = max(0, (box.left - halo - self.x0) // P + 1)
        i1 = min(self.nx - 1, -((self.x0 - box.right - halo) // P) - 1)
        j0 = max(0, (box.bottom - halo - self.y0) // P + 1)
        j1 = min(self.ny - 1, -((self.y0 - box.top - halo) // P) - 1)
        return i0, i1, j0, j1

    # ------------------------------------------------------------------ state
    def _init_state(self) -> None:
        self.block = np.zeros((2, self.nx, self.ny), np.int32)   # halo owner: 0, net id, -1 = several/foreign
        self.occ = np.zeros((2, self.nx, self.ny), np.int32)     # on-grid route metal
        self.nid = {n: k + 1 for k, n in enumerate(sorted(self.terms))}
        self.bins: dict[tuple, list] = defaultdict(list)          # spatial hash of every off-grid shape
        for layer, box, net, tid in self.static:
            self._add_fixed(layer, box, net, tid)
        self.block[self.keepout] = -1
        self.cut_bins: dict[tuple, list] = defaultdict(list)
        self.via_block = np.zeros((self.nx, self.ny), bool)
        for c in self.static_cuts:
            self._add_cut(c)
        # keep routes a little away from terminals (their accesses are needed later)
        self.cost_near = np.zeros((2, self.nx, self.ny), np.float32)
        for net, ts in self.terms.items():
            for t in ts:
                for b in t.boxes:
                    i0, i1, j0, j1 = self._node_range(b, HALO + self.P)
                    if i0 <= i1 and j0 <= j1:
                        self.cost_near[:, i0:i1 + 1, j0:j1 + 1] = NEAR_TERM_COST

    BIN = 4000

    def _bins_of(self, box: kdb.Box):
        B = self.BIN
        for bx in range(box.left // B, box.right // B + 1):
            for by in range(box.bottom // B, box.top // B + 1):
                yield (bx, by)

    def _add_fixed(self, layer: str, box: kdb.Box, net: str | None, tid: int) -> None:
        l = LAYERS.index(layer)
        for key in self._bins_of(box.enlarged(SPACE, SPACE)):
            self.bins[(l,) + key].append((box, net, tid))
        i0, i1, j0, j1 = self._node_range(box, HALO)
        if i0 > i1 or j0 > j1:
            return
        v = self.nid.get(net, -1) if net is not None else -1
        sub = self.block[l, i0:i1 + 1, j0:j1 + 1]
        if v == -1:
            sub[:] = -1
        else:
            sub[(sub != 0) & (sub != v)] = -1
            sub[sub == 0] = v

    def _add_cut(self, c: kdb.Box) -> None:
        for key in self._bins_of(c.enlarged(VIA_SPACE, VIA_SPACE)):
            self.cut_bins[key].append(c)
        i0, i1, j0, j1 = self._node_range(c, VIA_SPACE + VIA // 2)
        if i0 <= i1 and j0 <= j1:
            self.via_block[i0:i1 + 1, j0:j1 + 1] = True

    def _cut_ok(self, c: kdb.Box) -> bool:
        for key in self._bins_of(c):
            for o in self.cut_bins.get(key, ()):
                gx = max(o.left - c.right, c.left - o.right)
                gy = max(o.bottom - c.top, c.bottom - o.top)
                if gx < VIA_SPACE and gy < VIA_SPACE and not (o == c):
                    return False
        return True

    def _clear(self, l: int, geo: kdb.Box, net: str, own_tid: int) -> bool:
        """geo (on layer l) keeps >= SPACE from every fixed shape except those of terminal
        own_tid / overlapping shapes of the same net, and from other nets' on-grid metal."""
        g = geo.enlarged(SPACE - 1, SPACE - 1)
        seen = set()
        for key in self._bins_of(geo):
            for box, bnet, tid in self.bins.get((l,) + key, ()):
                if id(box) in seen:
                    continue
                seen.add(id(box))
                if not g.overlaps(box):
                    continue
                if (bnet == net or (tid == own_tid and own_tid > 0)) and box.overlaps(geo):
                    continue            # overlapping metal of the same net merges with it
                return False
        # other nets' on-grid metal (pads are the widest on-grid shape)
        i0, i1, j0, j1 = self._node_range(geo, HALO)
        if i0 <= i1 and j0 <= j1:
            o = self.occ[l, i0:i1 + 1, j0:j1 + 1]
            v = self.nid[net]
            if np.any((o != 0) & (o != v)):
                return False
            if np.any(self.keepout[l, i0:i1 + 1, j0:j1 + 1]):
                return False
        return True

    # ------------------------------------------------------------------ accesses
    @staticmethod
    def _seg(x0: int, y0: int, x1: int, y1: int, e0: int = WIRE // 2, e1: int = WIRE // 2) -> kdb.Box:
        """0.26 um wide wire from (x0, y0) to (x1, y1), extended e0 / e1 beyond its ends."""
        h = WIRE // 2
        if x0 == x1:
            lo_, hi_ = (y0, y1) if y0 <= y1 else (y1, y0)
            el, eh = (e0, e1) if y0 <= y1 else (e1, e0)
            return kdb.Box(x0 - h, lo_ - el, x0 + h, hi_ + eh)
        lo_, hi_ = (x0, x1) if x0 <= x1 else (x1, x0)
        el, eh = (e0, e1) if x0 <= x1 else (e1, e0)
        return kdb.Box(lo_ - el, y0 - h, hi_ + eh, y0 + h)

    @classmethod
    def _legs(cls, ax: int, ay: int, x: int, y: int, e0: int = WIRE // 2) -> list[tuple[list, str]]:
        """Stub options from anchor (ax, ay) to node (x, y): ([boxes], orientation of the first
        leg).  e0: extension behind the anchor (PAD_LONG/2 where a via sits on it)."""
        if ax == x and ay == y:
            return [([], None)]
        if ax == x or ay == y:
            return [([cls._seg(ax, ay, x, y, e0)], "v" if ax == x else "h")]
        return [([cls._seg(ax, ay, x, ay, e0), cls._seg(x, ay, x, y)], "h"),
                ([cls._seg(ax, ay, ax, y, e0), cls._seg(ax, y, x, y)], "v")]

    @staticmethod
    def _pad(x: int, y: int, orient: str) -> kdb.Box:
        h, e = WIRE // 2, PAD_LONG // 2
        return kdb.Box(x - e, y - h, x + e, y + h) if orient == "h" else kdb.Box(x - h, y - e, x + h, y + e)

    def accesses(self, t: Terminal) -> list[Access]:
        """Ways to reach terminal t from a grid node: a node whose pad lies inside one of its
        shapes, or a stub from an anchor inside the shape to a node within one pitch of it, on
        the shape's layer or on the other layer through a via placed on the shape."""
        best: dict = {}
        for b in t.boxes:
            for a in self._box_accesses(t, b):
                if a.node not in best or a.cost < best[a.node].cost:
                    best[a.node] = a
        return list(best.values())

    def _box_accesses(self, t: Terminal, b: kdb.Box) -> list[Access]:
        P, out = self.P, []
        lt = LAYERS.index(t.layer)
        lo = 1 - lt
        v = self.nid[t.net]
        h = WIRE // 2
        if min(b.width(), b.height()) < WIRE:
            return []
        i0, i1, j0, j1 = self._node_range(b, P)
        # via anchors: 0.055 across, 0.085 along (the shape must be long in one direction)
        mx = PAD_LONG // 2 if b.width() >= PAD_LONG else h
        my = PAD_LONG // 2 if b.height() >= PAD_LONG else h

        def clamp(u, lo_, hi_):
            return max(lo_, min(hi_, u))
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                if self.occ[0, i, j] not in (0, v) and self.occ[1, i, j] not in (0, v):
                    continue
                x, y = self.xy(i, j)
                node_sq = kdb.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
                if b.contains(node_sq.p1) and b.contains(node_sq.p2):
                    if self.occ[lt, i, j] in (0, v) and self._clear(lt, node_sq, t.net, t.tid):
                        out.append(Access((lt, i, j), []))
                    continue
                # same layer
                ax, ay = clamp(x, b.left + h, b.right - h), clamp(y, b.bottom + h, b.top - h)
                dist = (abs(x - ax) + abs(y - ay)) / P
                if self.occ[lt, i, j] in (0, v) and self._clear(lt, node_sq, t.net, t.tid):
                    for legs, _ in self._legs(ax, ay, x, y):
                        if all(self._clear(lt, g, t.net, t.tid) for g in legs):
                            out.append(Access((lt, i, j), [(t.layer, g) for g in legs], cost=dist))
                            break
                # through a via on the shape
                if self.occ[lo, i, j] not in (0, v):
                    continue
                vx, vy = clamp(x, b.left + mx, b.right - mx), clamp(y, b.bottom + my, b.top - my)
                vx, vy = vx // 5 * 5, vy // 5 * 5
                cut = kdb.Box(vx - VIA // 2, vy - VIA // 2, vx + VIA // 2, vy + VIA // 2)
                encs = (cut.left - b.left, b.right - cut.right, cut.bottom - b.bottom, b.top - cut.top)
                if min(encs) < 55 or max(min(encs[:2]), min(encs[2:])) < 85:
                    continue
                if not self._clear(lo, node_sq, t.net, -1) or not self._cut_ok(cut):
                    continue
                dist = (abs(x - vx) + abs(y - vy)) / P
                for legs, orient in self._legs(vx, vy, x, y, PAD_LONG // 2):
                    pads = [self._pad(vx, vy, o) for o in ((orient,) if orient else ("h", "v"))]
                    geo = legs + pads
                    if all(self._clear(lo, g, t.net, -1) for g in geo):
                        out.append(Access((lo, i, j), [(LAYERS[lo], g) for g in legs] + [("via", cut)],
                                          cost=dist + COST_VIA, via=(vx, vy, orient)))
                        break
        return out

    # ------------------------------------------------------------------ search
    def _search(self, net: str, sources: list[Access], targets: dict) -> list | None:
        """A* from any source access to any target node; returns (path nodes, source, target)."""
        v = self.nid[net]
        nx, ny = self.nx, self.ny
        N = 2 * nx * ny
        special = {a.node for a in sources} | set(targets)
        # no layer change where a via would come too close to an access via on the terminal
        novia = set()
        for a in list(sources) + [t for t in targets.values() if t is not None]:
            if a.via is not None:
                x, y = self.xy(a.node[1], a.node[2])
                if abs(x - a.via[0]) < VIA + VIA_SPACE and abs(y - a.via[1]) < VIA + VIA_SPACE:
                    novia.add((a.node[1], a.node[2]))
        via_block = self.via_block.copy()
        for (i, j) in novia:
            via_block[i, j] = True
        usable = ((self.block == 0) | (self.occ == v)) & ((self.occ == 0) | (self.occ == v))
        usable &= ~self.keepout
        for (l, i, j) in special:
            if self.occ[l, i, j] in (0, v):
                usable[l, i, j] = True
        usable = usable.ravel()
        cost_extra = (self.cost_extra + self.cost_near).ravel()
        g = np.full(N, np.inf)
        parent = np.full(N, -1, np.int64)
        tl = [(i, j) for (_, i, j) in targets]
        ti0, ti1 = min(i for i, _ in tl), max(i for i, _ in tl)
        tj0, tj1 = min(j for _, j in tl), max(j for _, j in tl)
        tset = {l * nx * ny + i * ny + j: k for k, (l, i, j) in enumerate(targets)}
        heap = []
        src_of = {}
        for a in sources:
            l, i, j = a.node
            k = l * nx * ny + i * ny + j
            if not usable[k]:
                continue
            if a.cost < g[k]:
                g[k] = a.cost
                src_of[k] = a
                hh = max(ti0 - i, 0, i - ti1) + max(tj0 - j, 0, j - tj1)
                heapq.heappush(heap, (a.cost + hh, a.cost, k))
        nyy, lay = ny, nx * ny
        while heap:
            f, gk, k = heapq.heappop(heap)
            if gk > g[k]:
                continue
            if k in tset:
                path = [k]
                while parent[path[-1]] >= 0:
                    path.append(int(parent[path[-1]]))
                path.reverse()
                src = src_of[path[0]]
                return [(p // lay, (p % lay) // nyy, p % nyy) for p in path], src, k
            l, rem = divmod(k, lay)
            i, j = divmod(rem, nyy)
            nbrs = []
            if i > 0:
                nbrs.append((k - nyy, COST_STEP if l == 0 else COST_WRONG, i - 1, j))
            if i < nx - 1:
                nbrs.append((k + nyy, COST_STEP if l == 0 else COST_WRONG, i + 1, j))
            if j > 0:
                nbrs.append((k - 1, COST_STEP if l == 1 else COST_WRONG, i, j - 1))
            if j < ny - 1:
                nbrs.append((k + 1, COST_STEP if l == 1 else COST_WRONG, i, j + 1))
            if not via_block[i, j]:
                nbrs.append((k + lay if l == 0 else k - lay, COST_VIA, i, j))
            for kk, c, ii, jj in nbrs:
                if not usable[kk]:
                    continue
                ng = gk + c + cost_extra[kk]
                if ng < g[kk]:
                    g[kk] = ng
                    parent[kk] = k
                    hh = max(ti0 - ii, 0, ii - ti1) + max(tj0 - jj, 0, jj - tj1)
                    heapq.heappush(heap, (ng + hh, ng, kk))
        return None

    # ------------------------------------------------------------------ drawing
    def _draw_path(self, net: str, path: list, res: NetResult, src: Access, dst: Access | None) -> None:
        """Wires along the path (0.26 wide), a via with a 0.26 x 0.32 pad on both metals at
        every layer change, and the pads of the access vias (oriented along their metal)."""
        v = self.nid[net]
        for (l, i, j) in path:
            self.occ[l, i, j] = v
        # straight same-layer segments; the orientation(s) of metal at every node and layer
        segs, orient = [], defaultdict(set)
        a = 0
        for k in range(1, len(path) + 1):
            if k < len(path) and path[k][0] == path[a][0]:
                d = (path[k][1] - path[k - 1][1], path[k][2] - path[k - 1][2])
                d0 = (path[a + 1][1] - path[a][1], path[a + 1][2] - path[a][2]) if k > a + 1 else d
                if d == d0:
                    continue
                segs.append((path[a], path[k - 1]))
                a = k - 1
                continue
            segs.append((path[a], path[k - 1]))
            a = k
        for pa, pb in segs:
            if pa == pb:
                continue
            o = "h" if pa[2] == pb[2] else "v"
            xa, ya = self.xy(pa[1], pa[2])
            xb, yb = self.xy(pb[1], pb[2])
            res.shapes.append((LAYERS[pa[0]], self._seg(xa, ya, xb, yb)))
            res.length += abs(xa - xb) + abs(ya - yb)
            for n in path[path.index(pa):path.index(pb) + 1]:
                orient[n].add(o)
        # stub legs arriving at the end nodes count as metal on that layer too
        for acc in (src, dst):
            if acc is not None and acc.shapes:
                legs = [g for lay, g in acc.shapes if lay in LAYERS]
                if legs:
                    last = legs[-1]
                    orient[acc.node].add("h" if last.width() > last.height() else "v")

        def pad_at(l, i, j):
            os_ = orient.get((l, i, j), set())
            o = sorted(os_)[0] if os_ else PREF[l]
            x, y = self.xy(i, j)
            res.shapes.append((LAYERS[l], self._pad(x, y, o)))
        for pa, pb in zip(path, path[1:]):
            if pa[0] != pb[0]:
                x, y = self.xy(pa[1], pa[2])
                pad_at(pa[0], pa[1], pa[2])
                pad_at(pb[0], pb[1], pb[2])
                c = kdb.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
                res.shapes.append(("via", c))
                self._add_cut(c)
                res.vias += 1
        # the pad of an access via on the route layer: along its first leg, or along the route
        for acc in (src, dst):
            if acc is None or acc.via is None:
                continue
            vx, vy, o = acc.via
            if o is None:
                os_ = orient.get(acc.node, set())
                o = sorted(os_)[0] if os_ else PREF[acc.node[0]]
            pad = self._pad(vx, vy, o)
            res.shapes.append((LAYERS[acc.node[0]], pad))
            self._add_fixed(LAYERS[acc.node[0]], pad, net, -1)

    def _draw_access(self, net: str, a: Access, res: NetResult) -> None:
        v = self.nid[net]
        self.occ[a.node] = v
        for layer, box in a.shapes:
            res.shapes.append((layer, box))
            if layer in LAYERS:
                self._add_fixed(layer, box, net, -1)
            if layer == "via":
                res.vias += 1
                self._add_cut(box)

    # ------------------------------------------------------------------ nets
    def _route_net(self, net: str) -> NetResult:
        res = NetResult(net)
        terms = self.terms[net]
        if len(terms) < 2:
            res.ok = True
            return res
        # biggest terminal first: the tree grows from it
        order = sorted(terms, key=lambda t: -t.area)
        tree_nodes: dict = {}
        acc0 = self.accesses(order[0])
        if not acc0:
            res.reason = f"no access to {order[0].name}"
            return res
        connected = [(order[0], acc0)]
        for t in order[1:]:
            src = self.accesses(t)
            if not src:
                res.reason = f"no access to {t.name}"
                return res
            targets = dict(tree_nodes)
            for tt, accs in connected:
                for a in accs:
                    if a.node not in targets and self.occ[a.node] in (0, self.nid[net]):
                        targets[a.node] = a
            found = self._search(net, src, targets)
            if found is None:
                res.reason = f"no path from {t.name} to the tree of {net}"
                return res
            path, s_acc, tk = found
            tnode = path[-1]
            self._draw_access(net, s_acc, res)
            ta = targets[tnode]
            if ta is not None and tnode not in tree_nodes:
                self._draw_access(net, ta, res)
            else:
                ta = None
            self._draw_path(net, path, res, s_acc, ta)
            for n in path:
                tree_nodes[n] = None
            # accesses of the terminals already connected are recomputed (they may be blocked now)
            connected = [(tt, [a for a in self.accesses(tt)]) for tt, _ in connected]
            connected.append((t, [a for a in self.accesses(t)]))
        res.ok = True
        return res

    def route(self, order: list[str], tries: int = 6) -> dict[str, NetResult]:
        order = list(order) + [n for n in sorted(self.terms) if n not in order]
        for attempt in range(tries):
            self._init_state()
            self.results = {}
            failed = None
            for net in order:
                r = self._route_net(net)
                self.results[net] = r
                if not r.ok:
                    failed = net
                    break
            if failed is None:
                return self.results
            order.remove(failed)
            order.insert(0, failed)
        bad = {n: r.reason for n, r in self.results.items() if not r.ok}
        raise RouteError(f"routing failed after {tries} rounds: {bad}")

    def draw(self, cell: kdb.Cell | None = None) -> None:
        from layout import primitives as P
        cell = cell or self.cell
        for r in self.results.values():
            for layer, box in r.shapes:
                P.rect(cell, layer, box)

    def report(self) -> dict:
        return {n: {"length_um": r.length / 1000, "vias": r.vias} for n, r in self.results.items()}


def edge_pins(cell: kdb.Cell, router: Router, outline: kdb.Box, pins: list[str], right: set,
              size: int, top_clear: int) -> dict:
    """Square met2 pins (`size` DBU) on the outline's left / right edge (`right`: the names on the
    right), each at the mean height of its net's router terminals (2 um apart, kept `top_clear` below
    the top edge), drawn as pins (primitives.pin) and made router terminals.  {name: pin box}."""
    from layout import primitives as P
    out = {}
    for side in ("left", "right"):
        names = [p for p in pins if (p in right) == (side == "right")]
        want = {}
        for p in names:
            ys = [b.center().y for t in router.terms.get(p, []) for b in t.boxes]
            want[p] = sum(ys) / len(ys) if ys else outline.center().y
        order = sorted(names, key=lambda p: want[p])
        ys = []
        for p in order:
            y = int(want[p]) // 500 * 500
            if ys and y < ys[-1] + 2000:
                y = ys[-1] + 2000
            ys.append(y)
        over = ys[-1] + size - (outline.top - top_clear) if ys else 0
        if over > 0:
            ys = [y - over // 500 * 500 - 500 for y in ys]
        for p, y in zip(order, ys):
            x0 = outline.left if side == "left" else outline.right - size
            box = kdb.Box(x0, y - size // 2, x0 + size, y + size // 2)
            P.rect(cell, "met2", box)
            out[p] = P.pin(cell, "met2", box, p)
            router.terminal(p, "met2", box, f"pin.{p}")
    return out
