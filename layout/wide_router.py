"""A coarse grid router for the core's low-impedance nets: WIDE wires on met3 (horizontal) and met4
(vertical), via3 arrays at every layer change.

    r = WideRouter(area_box)                      # DBU box the grid covers
    r.obstacle("met3", box, net=None)             # every met3 / met4 shape already drawn
    r.terminal("in", "met3", box, name="M4.D")    # a landing pad (met3 or met4) the net must reach
    r.route(["in", "e", ...])                     # each net's terminals joined into one tree
    r.draw(cell); r.report()

Why: the signal router (layout/router.py) draws 0.26 um met1/met2 (0.48 ohm per um); on the port
and the nodes that carry the core's AC current tens of ohms add straight into Rloss (measured on the
first core layout: Rloss +89 ohm at the 60 nH code after R+C extraction).  A 1.2 um met3/met4 wire is
0.04 ohm per um.

Geometry (DBU = nm): grid pitch PITCH, wires WIRE wide centred on the grid, every other net's shape
kept SPACE away from a wire, a pad or a stub (checked on nodes and on the edges between them, so
nothing between two nodes is missed).  A terminal is reached by a stub: an L of WIRE-wide met on the
terminal's layer from a point inside it to a grid node within REACH pitches, checked like a wire.
Layer changes: a via3 array filling the WIRE x WIRE pad (cut 0.2, space 0.2, met3 enclosure 0.09,
met4 0.065 -- via3.1/.2, m3.5 / via3.4 and m4.3 of the kit).
Nets are routed one at a time in the order given; a net that fails raises RouteError (nothing is
retried: the caller's order and landing pads decide).  Nothing here knows about devices.
"""
from __future__ import annotations

import heapq
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy as np

PITCH = 2000
WIRE = 1200
SPACE = 400                      # > met3/met4 spacing 0.3 (margin: wide-metal spacing rules)
INSET = 1000
LAYERS = ("met3", "met4")
CUT = "via3"
CUT_SIZE, CUT_SPACE, CUT_ENC = 200, 200, 90
COST_STEP, COST_WRONG, COST_VIA = 1.0, 3.0, 6.0
REACH = 2                        # stub length in pitches


class RouteError(RuntimeError):
    pass


@dataclass
class Term:
    net: str
    layer: int
    box: kdb.Box
    name: str


@dataclass
class NetResult:
    net: str
    length: int = 0
    vias: int = 0
    shapes: list = field(default_factory=list)      # (layer name, box)


class WideRouter:
    def __init__(self, area: kdb.Box, pitch: int = PITCH, wire: int = WIRE, space: int = SPACE):
        self.P, self.W, self.S = pitch, wire, space
        self.x0 = -(-(area.left + INSET) // pitch) * pitch
        self.y0 = -(-(area.bottom + INSET) // pitch) * pitch
        self.nx = (area.right - INSET - self.x0) // pitch + 1
        self.ny = (area.top - INSET - self.y0) // pitch + 1
        self.shapes: list[tuple[int, kdb.Box, str | None]] = []
        self.terms: dict[str, list[Term]] = defaultdict(list)
        self.results: dict[str, NetResult] = {}

    # ------------------------------------------------------------------ set-up
    def xy(self, i: int, j: int) -> tuple[int, int]:
        return self.x0 + i * self.P, self.y0 + j * self.P

    def obstacle(self, layer: str, box: kdb.Box, net: str | None = None) -> None:
        if layer in LAYERS:
            self.shapes.append((LAYERS.index(layer), kdb.Box(box), net))

    def terminal(self, net: str, layer: str, box: kdb.Box, name: str = "") -> None:
        self.terms[net].append(Term(net, LAYERS.index(layer), kdb.Box(box), name or f"{net}#{len(self.terms[net])}"))
        self.shapes.append((LAYERS.index(layer), kdb.Box(box), net))

    # ------------------------------------------------------------------ blocking
    def _rng(self, lo: int, hi: int, origin: int, n: int) -> tuple[int, int]:
        """Indices k with lo < origin + k P < hi (open interval), clipped to [0, n)."""
        a = max(0, (lo - origin) // self.P + 1)
        b = min(n - 1, -((origin - hi) // self.P) - 1)
        return a, b

    def _masks(self, net: str):
        """(node, h-edge, v-edge) blocked masks for `net`: any shape of another net (or none) closer
        than SPACE to a wire square / segment."""
        h = self.W // 2 + self.S
        node = np.zeros((2, self.nx, self.ny), bool)
        he = np.zeros((2, self.nx, self.ny), bool)    # edge (i, j) -> (i + 1, j)
        ve = np.zeros((2, self.nx, self.ny), bool)    # edge (i, j) -> (i, j + 1)
        for l, b, n in self.shapes:
            if n == net:
                continue
            i0, i1 = self._rng(b.left - h, b.right + h, self.x0, self.nx)
            j0, j1 = self._rng(b.bottom - h, b.top + h, self.y0, self.ny)
            if i0 <= i1 and j0 <= j1:
                node[l, i0:i1 + 1, j0:j1 + 1] = True
            # a horizontal edge at row j spans x_i .. x_i+1: blocked when its band meets the box
            if j0 <= j1:
                # edges i whose span x_i .. x_i+1 comes within h of the box
                ia = max(0, (b.left - h - self.x0) // self.P)
                ib = min(self.nx - 1, (b.right + h - self.x0) // self.P)
                if ia <= ib:
                    he[l, ia:ib + 1, j0:j1 + 1] = True
            if i0 <= i1:
                ja = max(0, (b.bottom - h - self.y0) // self.P)
                jb = min(self.ny - 1, (b.top + h - self.y0) // self.P)
                if ja <= jb:
                    ve[l, i0:i1 + 1, ja:jb + 1] = True
        return node, he, ve

    def _clear(self, l: int, g: kdb.Box, net: str) -> bool:
        gg = g.enlarged(self.S - 1, self.S - 1)
        for ll, b, n in self.shapes:
            if ll == l and n != net and gg.overlaps(b):
                return False
        return True

    # ------------------------------------------------------------------ accesses
    def _seg(self, x0, y0, x1, y1) -> kdb.Box:
        h = self.W // 2
        return kdb.Box(min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    def accesses(self, t: Term, node_mask) -> list[tuple[tuple, list, float]]:
        """[(node, stub boxes, cost)] for terminal t: grid nodes within REACH pitches of it."""
        b, l, h = t.box, t.layer, self.W // 2
        out = []
        i0, i1 = self._rng(b.left - REACH * self.P, b.right + REACH * self.P, self.x0, self.nx)
        j0, j1 = self._rng(b.bottom - REACH * self.P, b.top + REACH * self.P, self.y0, self.ny)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                if node_mask[l, i, j]:
                    continue
                x, y = self.xy(i, j)
                ax = min(max(x, b.left + h), b.right - h) if b.width() >= self.W else b.center().x
                ay = min(max(y, b.bottom + h), b.top - h) if b.height() >= self.W else b.center().y
                for legs in ([self._seg(ax, ay, ax, y), self._seg(ax, y, x, y)],
                             [self._seg(ax, ay, x, ay), self._seg(x, ay, x, y)]):
                    if all(self._clear(l, g, t.net) for g in legs):
                        out.append(((l, i, j), legs, (abs(x - ax) + abs(y - ay)) / self.P))
                        break
        return out

    # ------------------------------------------------------------------ search
    def _search(self, masks, sources, targets: set):
        node, he, ve = masks
        nx, ny = self.nx, self.ny
        g = {}
        parent = {}
        heap = []
        for n, c in sources.items():
            g[n] = c
            heapq.heappush(heap, (c, n))
        while heap:
            c, n = heapq.heappop(heap)
            if c > g.get(n, np.inf):
                continue
            if n in targets:
                path = [n]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            l, i, j = n
            nb = []
            if i + 1 < nx and not he[l, i, j]:
                nb.append(((l, i + 1, j), COST_STEP if l == 0 else COST_WRONG))
            if i > 0 and not he[l, i - 1, j]:
                nb.append(((l, i - 1, j), COST_STEP if l == 0 else COST_WRONG))
            if j + 1 < ny and not ve[l, i, j]:
                nb.append(((l, i, j + 1), COST_STEP if l == 1 else COST_WRONG))
            if j > 0 and not ve[l, i, j - 1]:
                nb.append(((l, i, j - 1), COST_STEP if l == 1 else COST_WRONG))
            nb.append(((1 - l, i, j), COST_VIA))
            for m, dc in nb:
                if node[m] and m not in targets:
                    continue
                nc = c + dc
                if nc < g.get(m, np.inf):
                    g[m] = nc
                    parent[m] = n
                    heapq.heappush(heap, (nc, m))
        return None

    # ------------------------------------------------------------------ routing
    def _add(self, res: NetResult, l: int, box: kdb.Box) -> None:
        res.shapes.append((LAYERS[l], box))
        self.shapes.append((l, box, res.net))

    def _draw_path(self, res: NetResult, path: list) -> None:
        h = self.W // 2
        for a, b in zip(path, path[1:]):
            xa, ya = self.xy(a[1], a[2])
            xb, yb = self.xy(b[1], b[2])
            if a[0] == b[0]:
                self._add(res, a[0], self._seg(xa, ya, xb, yb))
                res.length += abs(xa - xb) + abs(ya - yb)
            else:
                sq = kdb.Box(xa - h, ya - h, xa + h, ya + h)
                self._add(res, 0, sq)
                self._add(res, 1, sq)
                res.shapes.append((CUT, sq))        # the cut array is drawn in draw()
                res.vias += 1

    def _route_net(self, net: str) -> NetResult:
        res = NetResult(net)
        terms = self.terms.get(net, [])
        if len(terms) < 2:
            return res
        tree: set = set()
        first = terms[0]
        masks = self._masks(net)
        acc = self.accesses(first, masks[0])
        if not acc:
            raise RouteError(f"{net}: no access to {first.name}")
        n0, legs, _ = min(acc, key=lambda a: a[2])
        for g in legs:
            self._add(res, n0[0], g)
        tree.add(n0)
        for t in terms[1:]:
            masks = self._masks(net)
            acc = self.accesses(t, masks[0])
            if not acc:
                raise RouteError(f"{net}: no access to {t.name}")
            src = {}
            stub = {}
            for n, legs, c in acc:
                if c < src.get(n, np.inf):
                    src[n], stub[n] = c, legs
            path = self._search(masks, src, tree)
            if path is None:
                raise RouteError(f"{net}: no path from {t.name} to the tree")
            for g in stub[path[0]]:
                self._add(res, path[0][0], g)
            self._draw_path(res, path)
            tree.update(path)
        return res

    def route(self, order: list[str]) -> dict[str, NetResult]:
        for net in list(order) + sorted(n for n in self.terms if n not in order):
            self.results[net] = self._route_net(net)
        return self.results

    def draw(self, cell: kdb.Cell) -> None:
        from layout import primitives as P
        for r in self.results.values():
            for layer, box in r.shapes:
                if layer == CUT:
                    reg = box.enlarged(-CUT_ENC, -CUT_ENC)
                    if not P.cut_array(cell, CUT, reg, CUT_SIZE, CUT_SPACE):
                        raise RouteError(f"{r.net}: no via3 fits in {box}")
                else:
                    P.rect(cell, layer, box)

    def report(self) -> dict:
        return {n: {"length_um": r.length / 1000, "vias": r.vias} for n, r in self.results.items()}
