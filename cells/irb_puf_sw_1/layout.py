"""Layout source of irb_puf_sw_1 (gdstk, drawn on the row fabric of iris_entropy.rowcells).

Reads top-down like the schematic in irb_puf_sw_1.cdl, but placed and routed by hand
(not by the grid router) so that the two race paths are mirror images:

devices   -- every MOS of the hand CDL, W/L as written there;
placement -- 23 columns, mirror axis at column 11 (x = 5.76 um).  Mirroring maps
             path 0 onto path 1 (A0<->A1, m0<->m1, Y0<->Y1; S, SB and the rails onto
             themselves):

               col  0  2  4  6  8 10 12 14 16 18 20 22      (source/drain columns)
               NMOS SB G  Y0 A0 m0 A1 A0 m1 A1 Y1 G  SB
               PMOS SB D  Y0 A1 m0 A0 A1 m1 A0 Y1 D  SB
               gate   S  m0  SB  S  S  SB m1 S              (cols 1 3 7 9 13 15 19 21)

             select inverter halves (MN0/MP0 left, MN0B/MP0B right), output inverter,
             diffusion break, transmission-gate mux, break, the mirrored mux, break,
             output inverter, select inverter half;
routing   -- Metal1 vertical / Metal2 horizontal on the fabric's grid (rows 0..6):
             M2 row 0 A0 (n side), row 1 A1 (n side), row 2 S, row 3 m0 | m1,
             row 4 SB, row 5 A0 (p side), row 6 A1 (p side); A0's tracks over
             columns 5..15 (n) and 5..16 (p), A1's over the mirror 7..17 and 6..17;
             A0 climbs in the free column 5, A1 in its mirror column 17.  So both
             input nets have the same Metal1 and Metal2 length, one track beside a
             rail and one inside, and one full-length neighbour on a static select net
             each (A0: SB, A1: S).  The top - bottom delay this leaves is measured by
             ``python -m iris_entropy.rowcells.puf_skew`` (tests/test_row_puf_sw.py);
pin access -- the block router runs Metal2 vertically on 0.42 um tracks (not on our
             0.48 um columns); the LEF gives each input its own Metal2 runs as pin
             shapes (A0 rows 0 and 5, A1 rows 1 and 6, S row 2), which the router reaches
             at any track phase.  Written as OBS they boxed in every Via1 spot on A0's
             Metal1 (DRT-0073 in flow/iris_block); tests/test_row_pin_access.py checks it;
pins      -- Metal1 + Metal1.pin + 8/25 label per CDL pin; rails VDD/VSS.

``grid_check`` applies the router's own rules (one net per grid node, no two nets on
neighbouring nodes along a layer) before drawing; the kit DRC and LVS check the rest.
"""
from iris_entropy.rowcells import row_layout as R
from iris_entropy.rowcells.netlist import cell_cdl

CELL = "irb_puf_sw_1"
LAST_COL = 22

# (NMOS, PMOS, n-side left net, p-side left net, gate column)
PLACEMENT = (
    ("MN0", "MP0", "SB", "SB", 1),
    ("MN3", "MP3", "VSS", "VDD", 3),
    ("MN1", "MP2", "A0", "A1", 7),
    ("MN2", "MP1", "m0", "m0", 9),
    ("MN5", "MP4", "A0", "A1", 13),
    ("MN4", "MP5", "m1", "m1", 15),
    ("MN6", "MP6", "Y1", "Y1", 19),
    ("MN0B", "MP0B", "VSS", "VDD", 21),
)


def _m1(c, r0, r1):
    return [(1, c, r) for r in range(r0, r1 + 1)]


def _m2(r, c0, c1):
    step = 1 if c1 >= c0 else -1
    return [(2, c, r) for c in range(c0, c1 + step, step)]


# each path: consecutive nodes are grid neighbours (same layer) or a via (same col/row)
PATHS = {
    "Y0": [_m1(4, 1, 4)],
    "Y1": [_m1(18, 1, 4)],
    "m0": [_m1(8, 1, 4), [(1, 8, 3)] + _m2(3, 8, 3) + [(1, 3, 3)]],
    "m1": [_m1(14, 1, 4), [(1, 14, 3)] + _m2(3, 14, 19) + [(1, 19, 3)]],
    "S": [[(1, 1, 0), (1, 1, 1), (1, 1, 2)] + _m2(2, 1, 21) + [(1, 21, 2), (1, 21, 1), (1, 21, 0)],
          [(2, 9, 2), (1, 9, 2)], [(2, 13, 2), (1, 13, 2)]],
    "SB": [_m1(0, 1, 4), _m1(22, 1, 4),
           [(1, 0, 4)] + _m2(4, 0, 22) + [(1, 22, 4)],
           [(2, 7, 4), (1, 7, 4), (1, 7, 3)], [(2, 15, 4), (1, 15, 4), (1, 15, 3)]],
    "A0": [[(1, 6, 0)] + _m2(0, 6, 5) + _m1(5, 0, 5) + _m2(5, 5, 16) + [(1, 16, 5)], _m1(5, 5, 6),
           _m2(0, 6, 15), [(2, 12, 0), (1, 12, 0)], [(2, 10, 5), (1, 10, 5)]],
    "A1": [[(1, 16, 1)] + _m2(1, 16, 17) + _m1(17, 1, 6) + _m2(6, 17, 6) + [(1, 6, 6)], _m1(17, 0, 1),
           _m2(1, 16, 7), [(2, 10, 1), (1, 10, 1)], [(2, 12, 6), (1, 12, 6)]],
}


def placement(schematic) -> R.Placement:
    dev = {d.name: d for d in schematic.devices}
    order = []
    for n, p, nl, pl, col in PLACEMENT:
        u = R.Unit(dev[n], dev[p])
        nr = ({u.n.d, u.n.s} - {nl}).pop()
        pr = ({u.p.d, u.p.s} - {pl}).pop()
        order.append((u, (nl, nr, pl, pr), col))
    used = {n for n, *_ in PLACEMENT} | {p for _, p, *_ in PLACEMENT}
    if used != set(dev):
        raise R.IrisError(f"{CELL}: placement and CDL devices differ: {sorted(used ^ set(dev))}")
    pl = R.build_placement(order)
    if pl.last_col != LAST_COL:
        raise R.IrisError(f"{CELL}: placement ends at column {pl.last_col}, not {LAST_COL}")
    return pl


def routing(pl: R.Placement) -> R.Routing:
    owner, groups, m1e = R._terminals(pl)
    m2e, vias = set(), set()
    for net, paths in PATHS.items():
        for path in paths:
            for node in path:
                if owner.get(node, net) != net:
                    raise R.RouteError(f"{CELL}: {net} runs over {owner[node]} at {node}")
                owner[node] = net
            for a, b in zip(path, path[1:]):
                if a[0] != b[0] and a[1:] != b[1:] or a[0] == b[0] and abs(a[1] - b[1]) + abs(a[2] - b[2]) != 1:
                    raise R.RouteError(f"{CELL}: {net} path step {a} -> {b} is not a grid step")
                R._add_edge(a, b, m1e, m2e, vias)
    rt = R.Routing(owner, m1e, m2e, vias, set())
    grid_check(rt, groups)
    return rt


def grid_check(rt: R.Routing, groups) -> None:
    """The router's rules: no two nets on neighbouring nodes along a layer, and each
    net's terminal groups joined by its wires."""
    for node, net in rt.owner.items():
        for nb in R._neighbours_along(node):
            o = rt.owner.get(nb)
            if o is not None and o != net:
                raise R.RouteError(f"{CELL}: {net} at {node} next to {o} at {nb}")
    adj = {}
    def link(a, b):
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    for a, b in rt.m1_edges:
        link((1,) + a, (1,) + b)
    for a, b in rt.m2_edges:
        link((2,) + a, (2,) + b)
    for c, r in rt.vias:
        link((1, c, r), (2, c, r))
    for net, gs in groups.items():
        if net in R.RAILS:
            continue
        seen, todo = set(), [next(iter(gs[0]))]
        while todo:
            n = todo.pop()
            if n in seen:
                continue
            seen.add(n)
            todo += list(adj.get(n, ()))
            # nodes of one terminal group are one piece of metal
            todo += [m for g in gs if n in g for m in g]
        missing = [g for g in gs if not g & seen]
        if missing:
            raise R.RouteError(f"{CELL}: net {net} is not connected ({len(missing)} terminal groups left)")


def layout() -> R.RowCell:
    schematic = cell_cdl(CELL)                         # devices
    pl = placement(schematic)                          # placement (mirrored)
    rt = routing(pl)                                   # routing (mirrored, by hand)
    cell, pin_rects = R.draw(schematic, pl, rt, schematic.pins)   # pins
    return R.RowCell(cell, round(R.PITCH_UM * (pl.last_col + 2), 4), pl, rt, pin_rects,
                     R.pin_directions(schematic))
