"""Layout of a CMOS row cell from its netlist: place, route, draw (gdstk).

Fabric (all lengths um; rule values from the kit JSON, row strips from
:mod:`row_rules`):

* columns at x = 0.48*(k+1): even k hold source/drain contacts, odd k hold gates;
  the cell is 0.48*(last_k+2) wide (a whole number of CoreSites);
* NMOS band: Activ y 0.48..1.22 (W=0.74), PMOS band: Activ y 2.08..3.20 (W=1.12),
  L=0.13; a gate column carries one poly line, with contact pads in the middle band
  (row 2 for an NMOS gate, row 3 for a PMOS gate, both when shared);
* routing grid: rows y = 0.60 + 0.42*i (i = 0..6) on every column; Metal1 runs
  vertically, Metal2 horizontally, Via1 at grid points.  Two different nets never
  sit on neighbouring grid points along a layer's direction (line-end spacing);
* rails, tie strips, NWell and pSD exactly as the shipped cells place them.

Placement pairs an NMOS and a PMOS with the same gate net into one column and
chains columns so neighbouring source/drain nets are shared (greedy, several
starts); routing is a grid maze router (Dijkstra) with rip-up by net reordering.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

import gdstk

from .. import tech
from ..errors import IrisError
from .netlist import Mos, Subckt
from .row_rules import measure

PITCH_UM = 0.48                 # column pitch = CoreSite width (checked in build_cell)
ROW_Y_UM = tuple(round(0.60 + 0.42 * i, 3) for i in range(7))
N_ROWS_DIFF = (0, 1)            # grid rows on NMOS source/drain strips
P_ROWS_DIFF = (4, 5, 6)
ROW_NGATE, ROW_PGATE = 2, 3
N_ACT_Y = (0.48, 1.22)        # bottom >= tie pSD + pSD.j 0.30 from the NFET gate
P_ACT_Y = (2.08, 3.20)
L_GATE_UM = 0.13
M1_W_UM = 0.21                  # Via1 (0.19) + 2 x V1_c side enclosure (0.01)
M1_PAD_HALF_UM = 0.145          # 0.19/2 + V1_c1 end enclosure 0.05
M2_W_UM = 0.20
GATE_PAD_UM = 0.30              # poly pad: Cont 0.16 + 2 x Cnt_d 0.07
GATE_M1_UM = (0.30, 0.31)       # gate-pad Metal1 (x, y): area >= M1_d 0.09 um2
RAILS = ("VSS", "VDD")


def col_x(k: int) -> float:
    return round(PITCH_UM * (k + 1), 4)


# ------------------------------------------------------------------ placement
@dataclass
class Unit:
    """One gate column: an NMOS and/or a PMOS sharing the gate net."""
    n: Mos | None
    p: Mos | None

    @property
    def gate(self):
        return (self.n or self.p).g


@dataclass
class Placement:
    n_diff: dict = field(default_factory=dict)   # even col -> net
    p_diff: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)    # odd col -> (n Mos|None, p Mos|None)
    last_col: int = 0


def make_units(devices: list[Mos]) -> list[Unit]:
    ns = [d for d in devices if d.kind == "n"]
    ps = [d for d in devices if d.kind == "p"]
    units = []
    for n in ns:
        # prefer a PMOS with the same gate and a common source/drain net (inverter-like)
        cands = [p for p in ps if p.g == n.g]
        cands.sort(key=lambda p: -len({p.d, p.s} & {n.d, n.s}))
        if cands:
            ps.remove(cands[0])
            units.append(Unit(n, cands[0]))
        else:
            units.append(Unit(n, None))
    units += [Unit(None, p) for p in ps]
    return units


def _orients(u: Unit):
    """(n_left, n_right, p_left, p_right) for each orientation of a unit."""
    nl = [(u.n.s, u.n.d), (u.n.d, u.n.s)] if u.n else [(None, None)]
    pl = [(u.p.s, u.p.d), (u.p.d, u.p.s)] if u.p else [(None, None)]
    seen = []
    for a, b in itertools.product(nl, pl):
        o = (a[0], a[1], b[0], b[1])
        if o not in seen:
            seen.append(o)
    return seen


def _fits(right, o):
    """Can orientation o share the column whose nets are right=(n, p)?  Returns #shared or None."""
    shared = 0
    for have, want in ((right[0], o[0]), (right[1], o[2])):
        if have is None or want is None:
            continue
        if have != want:
            return None
        shared += 1
    return shared


def place_chain(units: list[Unit], first: int, first_orient: int) -> tuple[list, int]:
    """Greedy chain from a start unit: list of (unit, orient, col) and the gap count."""
    left = list(range(len(units)))
    order = []
    cur = first
    o = _orients(units[cur])[first_orient % len(_orients(units[cur]))]
    col = 1
    gaps = 0
    while True:
        order.append((units[cur], o, col))
        left.remove(cur)
        if not left:
            break
        right = (o[1], o[3])
        best = None
        for i in left:
            for oo in _orients(units[i]):
                sh = _fits(right, oo)
                score = -1 if sh is None else sh
                # prefer sharing, then keeping the rails-nets outwards (VSS/VDD shared cheaply)
                if best is None or score > best[0]:
                    best = (score, i, oo)
        score, cur, o = best
        if score < 0:
            col += 4   # diffusion break: a fresh source/drain column
            gaps += 1
        else:
            col += 2
    return order, gaps


def build_placement(order) -> Placement:
    pl = Placement()
    for unit, o, col in order:
        for net, c, row in ((o[0], col - 1, "n"), (o[1], col + 1, "n"), (o[2], col - 1, "p"), (o[3], col + 1, "p")):
            if net is None:
                continue
            table = pl.n_diff if row == "n" else pl.p_diff
            if table.get(c, net) != net:
                raise IrisError(f"placement conflict at column {c}: {table[c]} vs {net}")
            table[c] = net
        pl.gates[col] = (unit.n, unit.p)
        pl.last_col = max(pl.last_col, col + 1)
    return pl


def placements(devices: list[Mos], limit: int = 12):
    """Candidate placements, narrowest first."""
    units = make_units(devices)
    found = []
    for i in range(len(units)):
        for k in range(4):
            order, gaps = place_chain(units, i, k)
            key = tuple((id(u), o, c) for u, o, c in order)
            width = order[-1][2]
            found.append((width, gaps, i, k, order))
    found.sort(key=lambda t: (t[0], t[1], t[2], t[3]))
    seen, out = set(), []
    for width, gaps, i, k, order in found:
        sig = tuple((u.gate, o, c) for u, o, c in order)
        if sig in seen:
            continue
        seen.add(sig)
        out.append(build_placement(order))
        if len(out) >= limit:
            break
    return out


# ------------------------------------------------------------------ routing
class RouteError(IrisError):
    pass


@dataclass
class Routing:
    owner: dict            # (layer, col, row) -> net
    m1_edges: set          # ((col,row),(col,row+1)) vertical Metal1 segments with net via owner
    m2_edges: set          # ((col,row),(col+1,row))
    vias: set              # (col,row)
    rail_drops: set        # (net, col): Metal1 from row 0 (VSS) / row 6 (VDD) to the rail


def _terminals(pl: Placement):
    """Pre-owned Metal1 nodes and each net's terminal groups."""
    owner = {}
    groups: dict[str, list[set]] = {}
    m1_pre = set()
    for c, net in pl.n_diff.items():
        nodes = {(1, c, r) for r in N_ROWS_DIFF}
        for a in nodes:
            owner[a] = net
        groups.setdefault(net, []).append(nodes)
        m1_pre.add(((c, 0), (c, 1)))
    for c, net in pl.p_diff.items():
        nodes = {(1, c, r) for r in P_ROWS_DIFF}
        for a in nodes:
            owner[a] = net
        groups.setdefault(net, []).append(nodes)
        m1_pre |= {((c, 4), (c, 5)), ((c, 5), (c, 6))}
    for c, (n, p) in pl.gates.items():
        rows = ([ROW_NGATE] if n else []) + ([ROW_PGATE] if p else [])
        net = (n or p).g
        if n and p and n.g != p.g:
            raise IrisError(f"column {c}: NMOS gate {n.g} and PMOS gate {p.g} differ")
        nodes = {(1, c, r) for r in rows}
        for a in nodes:
            owner[a] = net
        groups.setdefault(net, []).append(nodes)
        if len(rows) == 2:
            m1_pre.add(((c, 2), (c, 3)))
    return owner, groups, m1_pre


def _neighbours_along(node):
    layer, c, r = node
    if layer == 1:
        return [(1, c, r - 1), (1, c, r + 1)]
    return [(2, c - 1, r), (2, c + 1, r)]


def route(pl: Placement, max_tries: int = 30, isolate: frozenset = frozenset()) -> Routing:
    """Route every net.  ``isolate``: nets whose Metal2 tracks may run beside (on the
    neighbouring Metal2 row) only their own net or a rail, and no other net's Metal2 beside
    theirs -- a long parallel run is where a sensitive node picks up coupling capacitance."""
    base_owner, groups, m1_pre = _terminals(pl)
    ncols = pl.last_col + 1
    nets = [n for n, g in groups.items() if len(g) > 1 or n in RAILS]
    # rails: a diffusion on the rail net is already connected; only gates need a drop
    order = sorted(nets, key=lambda n: -_span(groups[n]))
    for attempt in range(max_tries):
        owner = dict(base_owner)
        m1e, m2e, vias, drops = set(m1_pre), set(), set(), set()
        failed = None
        for net in order:
            ok = _route_net(net, groups[net], owner, m1e, m2e, vias, drops, ncols, pl, isolate)
            if not ok:
                failed = net
                break
        if failed is None:
            return Routing(owner, m1e, m2e, vias, drops)
        order.remove(failed)
        order.insert(0, failed)
    raise RouteError(f"routing failed after {max_tries} orders (last failing net {failed})")


def _span(gs):
    cols = [c for g in gs for (_, c, _) in g]
    return max(cols) - min(cols)


def _free(node, net, owner, isolate=frozenset()):
    o = owner.get(node)
    if o is not None and o != net:
        return False
    for nb in _neighbours_along(node):
        o = owner.get(nb)
        if o is not None and o != net:
            return False
    if isolate and node[0] == 2:
        for dr in (-1, 1):
            o = owner.get((2, node[1], node[2] + dr))
            if o is None or o == net or o in RAILS:
                continue
            if net in isolate or o in isolate:
                return False
    return True


def _route_net(net, gs, owner, m1e, m2e, vias, drops, ncols, pl, isolate=frozenset()) -> bool:
    tree = set()
    if net in RAILS:
        rail_groups = [g for g in gs if _diff_on_rail(g, net, pl)]
        other = [g for g in gs if g not in rail_groups]
        # rail-connected diffusions are connected already; the rail is the tree seed
        targets = other
        rail_seed = True
    else:
        tree |= gs[0]
        targets = list(gs[1:])
        rail_seed = False
    while targets:
        tset = {n for g in targets for n in g}
        path = _dijkstra(net, tree, tset, owner, ncols, rail_seed, isolate)
        if path is None:
            return False
        # commit
        prev = None
        for node in path:
            if node == "RAIL":
                prev = node
                continue
            owner[node] = net
            if prev == "RAIL":
                drops.add((net, node[1]))
            elif prev is not None:
                _add_edge(prev, node, m1e, m2e, vias)
            prev = node
        hit = next(g for g in targets if path[-1] in g)
        targets.remove(hit)
        tree |= set(p for p in path if p != "RAIL") | hit
    return True


def _diff_on_rail(g, net, pl):
    (_, c, r) = next(iter(g))
    if net == "VSS":
        return r in N_ROWS_DIFF and pl.n_diff.get(c) == net
    return r in P_ROWS_DIFF and pl.p_diff.get(c) == net


def _add_edge(a, b, m1e, m2e, vias):
    if a[0] != b[0]:
        vias.add((a[1], a[2]))
    elif a[0] == 1:
        lo, hi = sorted([(a[1], a[2]), (b[1], b[2])], key=lambda t: t[1])
        m1e.add((lo, hi))
    else:
        lo, hi = sorted([(a[1], a[2]), (b[1], b[2])])
        m2e.add((lo, hi))


def _dijkstra(net, tree, targets, owner, ncols, from_rail, isolate=frozenset()):
    start = list(tree) + (["RAIL"] if from_rail else [])
    dist = {s: 0 for s in start}
    prev = {}
    heap = [(0, i, s) for i, s in enumerate(start)]
    heapq.heapify(heap)
    counter = len(heap)
    rail_row = 0 if net == "VSS" else 6
    while heap:
        d, _, node = heapq.heappop(heap)
        if d > dist.get(node, 1e9):
            continue
        if node != "RAIL" and node in targets:
            path = [node]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return path[::-1]
        steps = []
        if node == "RAIL":
            steps = [((1, c, rail_row), 2) for c in range(ncols)]
        else:
            layer, c, r = node
            if layer == 1:
                steps += [((1, c, r + dr), 1.0) for dr in (-1, 1) if 0 <= r + dr < len(ROW_Y_UM)]
                steps.append(((2, c, r), 3.0))
            else:
                steps += [((2, c + dc, r), 1.0) for dc in (-1, 1) if 0 <= c + dc < ncols]
                steps.append(((1, c, r), 3.0))
        for nxt, w in steps:
            if not _free(nxt, net, owner, isolate):
                continue
            nd = d + w
            if nd < dist.get(nxt, 1e9):
                dist[nxt] = nd
                prev[nxt] = node
                counter += 1
                heapq.heappush(heap, (nd, counter, nxt))
    return None


# ------------------------------------------------------------------ drawing
def _rect(cell, layer, x0, y0, x1, y1):
    l, dt = tech.layer(layer)
    cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)), layer=l, datatype=dt))


def m2_rects(rt: Routing) -> list:
    """(net, (x0, y0, x1, y1)) of every Metal2 segment the routing draws (um)."""
    hm2 = M2_W_UM / 2
    out = []
    for (a, b) in rt.m2_edges:
        y = ROW_Y_UM[a[1]]
        out.append((rt.owner[(2, a[0], a[1])],
                    (col_x(a[0]) - M1_PAD_HALF_UM, y - hm2, col_x(b[0]) + M1_PAD_HALF_UM, y + hm2)))
    return out


def draw(sub: Subckt, pl: Placement, rt: Routing, pins: list[str]) -> gdstk.Cell:
    rr = measure()
    if abs(rr.site_um - PITCH_UM) > 1e-9:
        raise IrisError(f"kit CoreSite is {rr.site_um} um, the row fabric is drawn for {PITCH_UM}")
    H = rr.height_um
    width = round(PITCH_UM * (pl.last_col + 2), 4)
    cell = gdstk.Cell(sub.name)
    c = tech.rule("Cnt_a")
    # ---- row fabric: rails, ties, wells, implants, boundary
    hw = rr.rail_w_um / 2
    _rect(cell, "Metal1", 0, -hw, width, hw)
    _rect(cell, "Metal1", 0, H - hw, width, H + hw)
    ta0, ta1 = rr.tie_activ_y_um
    _rect(cell, "Activ", 0, ta0, width, ta1)
    _rect(cell, "Activ", 0, H - ta1, width, H - ta0)
    tp0, tp1 = rr.tie_psd_y_um
    _rect(cell, "pSD", -rr.psd_x_ext_um, tp0, width + rr.psd_x_ext_um, tp1)
    _rect(cell, "pSD", -rr.psd_x_ext_um, rr.psd_p_y_um[0], width + rr.psd_x_ext_um, rr.psd_p_y_um[1])
    _rect(cell, "NWell", -rr.nwell_x_ext_um, rr.nwell_y_um[0], width + rr.nwell_x_ext_um, rr.nwell_y_um[1])
    x = rr.tie_cont_x0_um
    while x + c <= width - rr.tie_cont_x0_um + 1e-9:
        yc0 = (ta0 + ta1) / 2 - c / 2
        _rect(cell, "Cont", x, yc0, x + c, yc0 + c)
        _rect(cell, "Cont", x, H - yc0 - c, x + c, H - yc0)
        x += rr.tie_cont_pitch_um
    l, dt = tech.layer("prBoundary.boundary")
    cell.add(gdstk.rectangle((0, 0), (width, H), layer=l, datatype=dt))
    # ---- devices: active runs, gates, source/drain contacts
    for table, (ay0, ay1) in ((pl.n_diff, N_ACT_Y), (pl.p_diff, P_ACT_Y)):
        cols = sorted(table)
        runs, cur = [], [cols[0]] if cols else []
        for k in cols[1:]:
            joined = (k == cur[-1] + 2) and _gate_between(pl, cur[-1] + 1, table is pl.n_diff)
            if joined:
                cur.append(k)
            else:
                runs.append(cur)
                cur = [k]
        if cur:
            runs.append(cur)
        half = c / 2 + tech.rule("Cnt_c")
        for run in runs:
            _rect(cell, "Activ", col_x(run[0]) - half, ay0, col_x(run[-1]) + half, ay1)
        for k in cols:
            xk = col_x(k)
            y = ay0 + tech.rule("Cnt_c")
            while y + c <= ay1 - tech.rule("Cnt_c") + 1e-9:
                _rect(cell, "Cont", xk - c / 2, y, xk + c / 2, y + c)
                y += c + tech.rule("Cnt_b")
    ext = tech.rule("Gat_c")
    for k, (n, p) in pl.gates.items():
        xk = col_x(k)
        y0 = N_ACT_Y[0] - ext if n else ROW_Y_UM[ROW_PGATE] - GATE_PAD_UM / 2
        y1 = P_ACT_Y[1] + ext if p else ROW_Y_UM[ROW_NGATE] + GATE_PAD_UM / 2
        _rect(cell, "GatPoly", xk - L_GATE_UM / 2, y0, xk + L_GATE_UM / 2, y1)
        rows = ([ROW_NGATE] if n else []) + ([ROW_PGATE] if p else [])
        ylo, yhi = ROW_Y_UM[rows[0]], ROW_Y_UM[rows[-1]]   # one merged pad when both (no notch)
        _rect(cell, "GatPoly", xk - GATE_PAD_UM / 2, ylo - GATE_PAD_UM / 2, xk + GATE_PAD_UM / 2, yhi + GATE_PAD_UM / 2)
        _rect(cell, "Metal1", xk - GATE_M1_UM[0] / 2, ylo - GATE_M1_UM[1] / 2, xk + GATE_M1_UM[0] / 2, yhi + GATE_M1_UM[1] / 2)
        for r in rows:
            yr = ROW_Y_UM[r]
            _rect(cell, "Cont", xk - c / 2, yr - c / 2, xk + c / 2, yr + c / 2)
    # ---- Metal1: source/drain strips (to the rail for rail nets), routed runs, pads
    m1 = {}   # net -> list of rects
    def add_m1(net, x0, y0, x1, y1):
        m1.setdefault(net, []).append((x0, y0, x1, y1))
    hwm = M1_W_UM / 2
    end = tech.rule("M1_c1")
    for table, (ay0, ay1), rail_y in ((pl.n_diff, N_ACT_Y, hw), (pl.p_diff, P_ACT_Y, H - hw)):
        for k, net in table.items():
            xk = col_x(k)
            cy0 = ay0 + tech.rule("Cnt_c") - end
            cy1 = ay1 - tech.rule("Cnt_c") + end
            if net == "VSS" and table is pl.n_diff:
                cy0 = 0.0
            if net == "VDD" and table is pl.p_diff:
                cy1 = H
            add_m1(net, xk - hwm, cy0, xk + hwm, cy1)
    for (a, b) in rt.m1_edges:
        net = rt.owner[(1, a[0], a[1])]
        xk = col_x(a[0])
        add_m1(net, xk - hwm, ROW_Y_UM[a[1]] - M1_PAD_HALF_UM, xk + hwm, ROW_Y_UM[b[1]] + M1_PAD_HALF_UM)
    for (kc, r) in rt.vias:
        net = rt.owner[(1, kc, r)]
        xk = col_x(kc)
        add_m1(net, xk - hwm, ROW_Y_UM[r] - M1_PAD_HALF_UM, xk + hwm, ROW_Y_UM[r] + M1_PAD_HALF_UM)
        v = tech.rule("V1_a") / 2
        _rect(cell, "Via1", xk - v, ROW_Y_UM[r] - v, xk + v, ROW_Y_UM[r] + v)
    for (net, kc) in rt.rail_drops:
        xk = col_x(kc)
        if net == "VSS":
            add_m1(net, xk - hwm, 0.0, xk + hwm, ROW_Y_UM[0] + M1_PAD_HALF_UM)
        else:
            add_m1(net, xk - hwm, ROW_Y_UM[6] - M1_PAD_HALF_UM, xk + hwm, H)
    for net, rects in m1.items():
        for r in rects:
            _rect(cell, "Metal1", *r)
    for _net, r in m2_rects(rt):
        _rect(cell, "Metal2", *r)
    # ---- pins: Metal1.pin over each pin net's Metal1, a label on 8/25
    gate_m1 = {}
    for k, (n, p) in pl.gates.items():
        rows = ([ROW_NGATE] if n else []) + ([ROW_PGATE] if p else [])
        ylo, yhi = ROW_Y_UM[rows[0]], ROW_Y_UM[rows[-1]]
        gate_m1.setdefault((n or p).g, []).append(
            (col_x(k) - GATE_M1_UM[0] / 2, ylo - GATE_M1_UM[1] / 2, col_x(k) + GATE_M1_UM[0] / 2, yhi + GATE_M1_UM[1] / 2))
    lab_l, lab_dt = tech.layer("Metal1.text")
    pin_rects = {}
    for pin in pins:
        if pin in RAILS:
            y = 0.0 if pin == "VSS" else H
            _rect(cell, "Metal1.pin", 0, y - hw, width, y + hw)
            pin_rects[pin] = [(0.0, y - hw, width, y + hw)]
            cell.add(gdstk.Label(pin, (width / 2, y), layer=lab_l, texttype=lab_dt))
            continue
        rects = m1.get(pin, []) + gate_m1.get(pin, [])
        if not rects:
            raise IrisError(f"{sub.name}: pin {pin} has no Metal1 in the layout")
        for r in rects:
            _rect(cell, "Metal1.pin", *r)
        pin_rects[pin] = sorted(tuple(round(v, 4) for v in r) for r in rects)
        big = max(rects, key=lambda r: (r[3] - r[1]) * (r[2] - r[0]))
        cell.add(gdstk.Label(pin, ((big[0] + big[2]) / 2, (big[1] + big[3]) / 2), layer=lab_l, texttype=lab_dt))
    return cell, pin_rects


def _gate_between(pl, k, nrow):
    g = pl.gates.get(k)
    if g is None:
        return False
    return (g[0] if nrow else g[1]) is not None


@dataclass
class RowCell:
    cell: gdstk.Cell
    width_um: float
    placement: Placement
    routing: Routing
    pin_rects: dict       # pin -> sorted Metal1 rects (x0, y0, x1, y1) um
    pin_dirs: dict        # pin -> 'INPUT' / 'OUTPUT' / 'INOUT'


def build_cell(sub: Subckt, limit: int = 12) -> RowCell:
    """Place, route and draw a row cell from its netlist (narrowest routable placement)."""
    for d in sub.devices:
        if abs(d.l_um - L_GATE_UM) > 1e-6:
            raise IrisError(f"{sub.name}: {d.name} has L={d.l_um} um; the row fabric draws L={L_GATE_UM}")
        want = (N_ACT_Y if d.kind == "n" else P_ACT_Y)
        if abs(d.w_um - (want[1] - want[0])) > 1e-6:
            raise IrisError(f"{sub.name}: {d.name} has W={d.w_um} um; the row fabric draws "
                            f"W={want[1] - want[0]:.2f} for {'NMOS' if d.kind == 'n' else 'PMOS'}")
    errors = []
    for pl in placements(sub.devices, limit):
        try:
            rt = route(pl)
        except RouteError as exc:
            errors.append(str(exc))
            continue
        cell, pins = draw(sub, pl, rt, sub.pins)
        return RowCell(cell, round(PITCH_UM * (pl.last_col + 2), 4), pl, rt, pins, pin_directions(sub))
    raise IrisError(f"{sub.name}: no routable placement among {limit}: {errors[:3]}")


def pin_directions(sub: Subckt) -> dict:
    """Pin directions from the CDL's ``*.PININFO`` line (I/O/B)."""
    import re
    m = re.search(r"^\*\.PININFO\s+(.*)$", sub.text, re.M)
    if not m:
        raise IrisError(f"{sub.name}: the CDL has no *.PININFO line")
    table = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
    dirs = {}
    for item in m.group(1).split():
        pin, _, d = item.partition(":")
        if d not in table:
            raise IrisError(f"{sub.name}: PININFO {item!r} has no I/O/B direction")
        dirs[pin] = table[d]
    missing = set(sub.pins) - set(dirs)
    if missing:
        raise IrisError(f"{sub.name}: pins {sorted(missing)} missing from *.PININFO")
    return dirs


def write_gds(cell: gdstk.Cell, path) -> None:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
