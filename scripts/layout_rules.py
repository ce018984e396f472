#!/usr/bin/env python3
"""MIYOR layout rule measurement"""

import argparse
import math
import os
import sys
import time

try:
    import klayout.db as db
except ImportError:  # pragma: no cover - depends on the machine
    sys.stderr.write("layout_rules: error: the klayout Python module is missing "
                     "(pip install klayout)\n")
    sys.exit(2)

# Layers (layer, datatype), as the kit's deck reads them
# (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc) and as sg13g2.lyp names them.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)     # nSD.block: the deck's N+ derivation uses this, not nSD 7/0
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0          # LU.b: max. space from any N+ point outside NWell to a substrate tie
LU_B_STEP_UM = 0.001    # bisection resolution of the least margin

# Wide-metal spacing: name, layers, width (a line must be strictly wider),
# run (the parallel run must be strictly longer), required space.  From the
# specification, whose 0.6 um clause is read as holding on Metal1 too; the
# kit's deck has the same values as M1.e, M1.f, Mn.e, Mn.f and the
# recommended TM2.bR.
SPACING_RULES = [
    ("m1_wide", ["Metal1"], 0.30, 1.0, 0.22),
    ("m1_huge", ["Metal1"], 10.0, 10.0, 0.60),
    ("mn_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("mn_huge", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("tm2_wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]
SEARCH_EXTRA_UM = 2.0   # margins are sought within the required space plus this


class RuleError(Exception):
    """A condition under which the checks cannot run."""


def progress(msg):
    print(f"layout_rules: {msg}", flush=True)


def to_dbu(value_um, dbu, what):
    """Convert um to database units, refusing values the grid cannot hold."""
    n = value_um / dbu
    if abs(n - round(n)) > 1e-6:
        raise RuleError(f"the database unit {dbu} um cannot represent {what} ({value_um} um)")
    return int(round(n))


def fmt(x):
    return f"{x:.3f}"


def pt_um(p, dbu):
    return f"({fmt(p.x * dbu)}, {fmt(p.y * dbu)})"


def box_um(b, dbu):
    return f"({fmt(b.left * dbu)}, {fmt(b.bottom * dbu)}) to ({fmt(b.right * dbu)}, {fmt(b.top * dbu)})"


def edge_um(e, dbu):
    return f"{pt_um(e.p1, dbu)}-{pt_um(e.p2, dbu)}"


# ----------------------------------------------------------------------------
# Reading

def load(path, cell_name):
    if not os.path.exists(path):
        raise RuleError(f"no such file: {path}")
    if not os.path.isfile(path):
        raise RuleError(f"not a file: {path}")
    if not os.access(path, os.R_OK):
        raise RuleError(f"cannot read {path}")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # klayout raises RuntimeError on a garbled stream
        raise RuleError(f"cannot read {path} as a layout: {str(exc).splitlines()[0]}")
    if layout.cells() == 0:
        raise RuleError(f"{path} holds no cells")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell named {cell_name}")
    else:
        tops = [layout.cell(ci) for ci in layout.each_top_cell()]
        if not tops:
            raise RuleError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(c.name for c in tops))
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, ld):
    """The merged, flattened shapes of one layer under the cell."""
    li = layout.find_layer(ld[0], ld[1])
    r = db.Region()
    if li is not None:
        r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


# ----------------------------------------------------------------------------
# LU.b
#
# Derivation, as in the kit's deck (libs.tech/klayout/tech/drc/ihp-sg13g2.drc,
# "COMMON DERIVATIONS", used by rule LU.b in rule_decks/feol/7_2_latchup.drc):
#   pwell    = extent - PWell.block 46/21 - NWell 31/0 - digisub_gap
#              (digisub_gap: the 1 nm rim inside the DigiSub 60/0 outline)
#   nactiv   = Activ 1/0 - (pSD 14/0 + nSD.block 7/21)
#   pactiv   = Activ 1/0 & pSD 14/0
#   ptap     = pactiv & pwell                      -> the substrate tie
#   nact_fet = nactiv & pwell                      -> the N+ active checked
# The deck has no exception for npn13G2 or other devices in LU.b: an npn13G2
# collector contact (Activ without pSD or nSD.block) counts as N+, and the
# PCell's own pSD ring counts as a tie.  The deck flags
# nact_fet.not_interacting(ptap sized 20 um), i.e. only an N+ area that lies
# wholly beyond 20 um; here an N+ area is flagged when any part of it lies
# beyond 20 um (Euclidean) of a tie.  Like the deck, no contact is required on
# the tie.

def disc(r_dbu, sagitta_dbu=1.0):
    """A polygon inscribed in the circle of radius r, its sagitta at most about sagitta_dbu.

    It lies inside the circle of radius r and contains the circle of radius r - sagitta.
    """
    r = max(int(r_dbu), 1)
    s = max(float(sagitta_dbu), 1.0)
    n = math.ceil(math.pi / math.acos(1.0 - s / r)) if s < r else 8
    n = min(max(8 * math.ceil(n / 8), 8), 2048)
    pts = [db.Point(int(round(r * math.cos(2 * math.pi * i / n))),
                    int(round(r * math.sin(2 * math.pi * i / n)))) for i in range(n)]
    return db.Polygon(pts)


def sagitta(r_dbu, pen):
    """How far the pen falls inside the circle of radius r (dbu): r less its least apothem."""
    apothem = min(abs(e.p1.x * e.p2.y - e.p1.y * e.p2.x) / math.hypot(e.dx(), e.dy())
                  for e in pen.each_edge())
    return r_dbu - apothem


def grow(ties, r_dbu, pen):
    """Ties grown by the pen: the union of the ties and the pen swept along every tie edge.

    Equal to the Minkowski sum ties + pen (for a convex pen around the origin),
    but far cheaper than Region.minkowski_sum for a pen with many points.
    """
    if r_dbu <= 0:
        return ties.dup()
    swept = db.Region()
    for poly in ties.each():
        for e in poly.each_edge():
            swept.insert(pen.minkowski_sum(e, False))
    swept += ties
    return swept.merged()


def lu_b(layout, cell, dbu, out):
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ (1/0) shapes under the top cell: LU.b cannot run")
    psd = region(layout, cell, PSD)
    nsd_block = region(layout, cell, NSD_BLOCK)
    nwell = region(layout, cell, NWELL)
    pwell_block = region(layout, cell, PWELL_BLOCK)
    digisub = region(layout, cell, DIGISUB)

    chip = db.Region(cell.bbox())
    rim = max(1, int(round(0.001 / dbu)))
    digisub_gap = digisub - digisub.sized(-rim)
    pwell = chip - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    ties = (pactiv & pwell).merged()
    nplus = (nactiv & pwell).merged()
    progress(f"LU.b: {activ.count()} Activ areas, {nplus.count()} N+ areas outside NWell, "
             f"{ties.count()} substrate ties")

    if nplus.is_empty():
        out.append(("lu_b_count", "0"))
        out.append((None, "lu_b_margin_um: nothing qualified (no N+ active outside NWell)"))
        return

    limit = to_dbu(LU_B_UM, dbu, "the LU.b distance")
    if ties.is_empty():
        for p in nplus.each():
            print(f"LU.b violation: N+ area {box_um(p.bbox(), dbu)} um, "
                  f"no substrate tie in the layout", flush=True)
        out.append(("lu_b_count", str(nplus.count())))
        out.append((None, "lu_b_margin_um: nothing qualified (no substrate tie in the layout; "
                          "every N+ area is beyond reach)"))
        return

    def beyond(r, slack):
        """N+ parts left uncovered by the ties grown by an inscribed r-gon of sagitta ~slack."""
        pen = disc(r, slack)
        return nplus - grow(ties, r, pen), sagitta(r, pen)

    t0 = time.time()
    far, s_limit = beyond(limit, 1.0)
    bad = nplus.interacting(far)
    for p in bad.each():
        part = (far & db.Region(p)).bbox()
        print(f"LU.b violation: N+ area {box_um(p.bbox(), dbu)} um has parts beyond "
              f"{fmt(LU_B_UM)} um of a substrate tie, within {box_um(part, dbu)} um", flush=True)

    # Bisection on the largest distance D of any N+ point from its nearest tie.
    # Growing the ties by a polygon inscribed in the circle of radius r, of
    # sagitta s: all N+ covered => D <= r; some N+ left => D > r - s.  The pen
    # is coarse while the interval is wide and fine (s ~ 1 dbu) at the end.
    if far.is_empty():
        lo, hi = 0, limit
    else:
        lo = limit - s_limit
        bb = nplus.bbox() + ties.bbox()
        hi = int(math.ceil(math.hypot(bb.width(), bb.height()))) + 1
    step = max(1, to_dbu(LU_B_STEP_UM, dbu, "the LU.b step"))
    n_iter = 0
    while hi - lo > 2 * step:
        mid = int(math.floor((lo + hi) / 2))
        left, s = beyond(mid, max(1.0, (hi - lo) / 8.0))
        n_iter += 1
        if left.is_empty():
            hi = mid
        else:
            if mid - s <= lo:
                break  # the pen cannot resolve a narrower interval
            lo = mid - s
    # D lies in (lo, hi]; hi is the conservative figure
    largest = hi * dbu
    progress(f"LU.b: largest distance of an N+ point from a tie {fmt(largest)} um "
             f"({n_iter} bisection steps, {time.time() - t0:.2f} s)")
    out.append(("lu_b_count", str(bad.count())))
    out.append(("lu_b_margin_um", fmt(LU_B_UM - largest)))


# ----------------------------------------------------------------------------
# Wide-metal spacing
#
# The wide part W of a layer L is its opening by the width: L sized down by
# w/2 and up again (as the kit's deck derives it for M1.e), so a line exactly
# w wide vanishes and only strictly wider parts remain.  The spaces are taken
# from a shielded space check of L (between polygons and notches of one
# polygon alike), by projection over the parallel run, within the required
# space plus SEARCH_EXTRA_UM.  A pair counts where one of its edges runs along
# the boundary of W and the part of it that does projects onto the other edge
# over more than the run.

def _line_key(e):
    """Canonical (direction, offset) of the line through an edge, and its parameter axis."""
    dx, dy = e.p2.x - e.p1.x, e.p2.y - e.p1.y
    g = math.gcd(abs(dx), abs(dy)) or 1
    dx, dy = dx // g, dy // g
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    offset = dx * e.p1.y - dy * e.p1.x
    return (dx, dy, offset)


def _param(p, key):
    return p.x * key[0] + p.y * key[1]


class BoundaryIndex:
    """Wide-boundary edges grouped by their line, for clipping pair edges."""

    def __init__(self, edges):
        lines = {}
        for e in edges.each():
            if e.is_degenerate():
                continue
            k = _line_key(e)
            a, b = sorted((_param(e.p1, k), _param(e.p2, k)))
            lines.setdefault(k, []).append((a, b))
        self.lines = {}
        for k, ivs in lines.items():
            ivs.sort()
            merged = []
            for a, b in ivs:
                if merged and a <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], b)
                else:
                    merged.append([a, b])
            self.lines[k] = merged

    def clip(self, e):
        """The parts of edge e that lie on the wide boundary, as edges."""
        if e.is_degenerate():
            return []
        k = _line_key(e)
        ivs = self.lines.get(k)
        if not ivs:
            return []
        ta, tb = _param(e.p1, k), _param(e.p2, k)
        lo, hi = min(ta, tb), max(ta, tb)
        parts = []
        for a, b in ivs:
            s, t = max(a, lo), min(b, hi)
            if t > s:
                # map parameters back onto the edge
                f1 = (s - ta) / (tb - ta)
                f2 = (t - ta) / (tb - ta)
                p1 = db.DPoint(e.p1.x + f1 * (e.p2.x - e.p1.x), e.p1.y + f1 * (e.p2.y - e.p1.y))
                p2 = db.DPoint(e.p1.x + f2 * (e.p2.x - e.p1.x), e.p1.y + f2 * (e.p2.y - e.p1.y))
                parts.append((p1, p2))
        return parts


def _projected_run(p1, p2, other):
    """Length of the projection of segment p1-p2 onto edge other, clipped to it."""
    ox, oy = other.p2.x - other.p1.x, other.p2.y - other.p1.y
    olen = math.hypot(ox, oy)
    if olen == 0:
        return 0.0
    ux, uy = ox / olen, oy / olen
    t1 = (p1.x - other.p1.x) * ux + (p1.y - other.p1.y) * uy
    t2 = (p2.x - other.p1.x) * ux + (p2.y - other.p1.y) * uy
    a, b = min(t1, t2), max(t1, t2)
    return max(0.0, min(b, olen) - max(a, 0.0))


def _seg_distance(p1, p2, other):
    """Smallest distance between segment p1-p2 and edge other (dbu); the two do not cross."""
    return min(_point_seg(p1, other.p1, other.p2), _point_seg(p2, other.p1, other.p2),
               _point_seg(other.p1, p1, p2), _point_seg(other.p2, p1, p2))


def _point_seg(p, a, b):
    """Distance from point p to segment a-b."""
    dx, dy = b.x - a.x, b.y - a.y
    l2 = dx * dx + dy * dy
    if l2 == 0:
        return math.hypot(p.x - a.x, p.y - a.y)
    t = max(0.0, min(1.0, ((p.x - a.x) * dx + (p.y - a.y) * dy) / l2))
    return math.hypot(p.x - (a.x + t * dx), p.y - (a.y + t * dy))


def _edge_key(e):
    """An edge as an unordered pair of points, so that a pair and its mirror compare equal."""
    return tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y))))


def wide_pairs(L, width_dbu, run_dbu, window_dbu):
    """Qualifying pairs on one merged layer: (distance_dbu, run_dbu, wide_edge_pts, other_edge)."""
    half = width_dbu // 2
    wide = L.sized(-half).sized(half)
    if wide.is_empty():
        return []
    boundary = BoundaryIndex(wide.edges() & L.edges())
    pairs = L.space_check(window_dbu, False, db.Metrics.Projection, None, run_dbu + 1, None, True,
                          db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                          db.Region.IgnoreProperties, db.ZeroDistanceMode.NeverIncludeZeroDistance)
    pairs = pairs.interacting(wide)
    found = {}
    for ep in pairs.each():
        best = None
        for a, b in ((ep.first, ep.second), (ep.second, ep.first)):
            for p1, p2 in boundary.clip(a):
                run = _projected_run(p1, p2, b)
                if run <= run_dbu:
                    continue
                d = _seg_distance(p1, p2, b)
                if best is None or d < best[0]:
                    best = (d, run, (p1, p2), b)
        if best is None:
            continue
        key = frozenset((_edge_key(ep.first), _edge_key(ep.second)))
        if key not in found or best[0] < found[key][0]:
            found[key] = best
    return list(found.values())


def spacing(layout, cell, dbu, metal_regions, out):
    for name, layers, width, run, space in SPACING_RULES:
        width_dbu = to_dbu(width, dbu, f"the {name} width")
        if width_dbu % 2:
            raise RuleError(f"the database unit {dbu} um cannot represent half the {name} width")
        run_dbu = to_dbu(run, dbu, f"the {name} run")
        space_dbu = to_dbu(space, dbu, f"the {name} space")
        window_dbu = to_dbu(space + SEARCH_EXTRA_UM, dbu, f"the {name} search window")
        count = 0
        margin = None
        t0 = time.time()
        for lname in layers:
            L = metal_regions[lname]
            if L.is_empty():
                progress(f"{name}: {lname} has no shapes")
                continue
            found = wide_pairs(L, width_dbu, run_dbu, window_dbu)
            n_bad = 0
            for d, r, (p1, p2), other in sorted(found, key=lambda f: f[0]):
                m = d - space_dbu
                if margin is None or m < margin:
                    margin = m
                if d < space_dbu:
                    n_bad += 1
                    wide_edge = db.DEdge(p1, p2)
                    print(f"{name} violation on {lname}: space {fmt(d * dbu)} um (needs {fmt(space)}) "
                          f"over a run of {fmt(r * dbu)} um, wide edge "
                          f"({fmt(wide_edge.p1.x * dbu)}, {fmt(wide_edge.p1.y * dbu)})-"
                          f"({fmt(wide_edge.p2.x * dbu)}, {fmt(wide_edge.p2.y * dbu)}) um, "
                          f"facing {edge_um(other, dbu)} um", flush=True)
            count += n_bad
            progress(f"{name}: {lname}: {len(found)} qualifying pairs within "
                     f"{fmt(window_dbu * dbu)} um, {n_bad} below {fmt(space)} um")
        progress(f"{name}: done in {time.time() - t0:.2f} s")
        out.append((f"{name}_count", str(count)))
        if margin is None:
            out.append((None, f"{name}_margin_um: nothing qualified (no {'/'.join(layers)} wider than "
                              f"{fmt(width)} um faces another shape within {fmt(window_dbu * dbu)} um "
                              f"over a run above {fmt(run)} um)"))
        else:
            out.append((f"{name}_margin_um", fmt(margin * dbu)))


def check_ports(netlist, layout, cell):
    """Refuse a layout whose top cell lacks a label for a port of the extracted subcircuit."""
    if not os.path.isfile(netlist):
        raise RuleError(f"cannot read the netlist {netlist}")
    ports = None
    with open(netlist) as stream:
        for line in stream:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.name.lower():
                ports = [word.lower() for word in words[2:] if "=" not in word]
                break
    if not ports:
        raise RuleError(f"{netlist} defines no subcircuit {cell.name} with ports")
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string.lower())
    missing = [port for port in ports if port not in labels]
    if missing:
        raise RuleError(f"the layout's {cell.name} has no label for the ports {', '.join(missing)} "
                        f"of {netlist}, so it is not the layout that was extracted")
    progress(f"every port of {cell.name} in {netlist} is labelled in the layout")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS.")
    ap.add_argument("gds", help="layout file (GDS)")
    ap.add_argument("--cell", help="top cell to check (default: the single top cell)")
    ap.add_argument("--netlist", help="extracted netlist whose subcircuit must match the cell's ports")
    args = ap.parse_args(argv)

    t0 = time.time()
    try:
        progress(f"reading {args.gds}")
        layout, cell = load(args.gds, args.cell)
        dbu = layout.dbu
        if args.netlist:
            check_ports(args.netlist, layout, cell)
        progress(f"top cell {cell.name}, database unit {dbu} um, "
                 f"bounding box {box_um(cell.bbox(), dbu)} um")
        metal_regions = {}
        for lname, ld in METALS.items():
            metal_regions[lname] = region(layout, cell, ld)
            progress(f"{lname} {ld[0]}/{ld[1]}: {metal_regions[lname].count()} merged shapes")
        if all(r.is_empty() for r in metal_regions.values()):
            raise RuleError("no shapes on any of Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, "
                            "Metal5 67/0, TopMetal2 134/0: the spacing checks cannot run")
        out = []
        progress("LU.b: deriving N+ active and substrate ties")
        lu_b(layout, cell, dbu, out)
        progress("wide-metal spacing")
        spacing(layout, cell, dbu, metal_regions, out)
    except RuleError as exc:
        sys.stderr.write(f"layout_rules: error: {exc}\n")
        return 1
    progress(f"done in {time.time() - t0:.2f} s")
    for name, value in out:
        print(value if name is None else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
