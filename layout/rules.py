#!/usr/bin/env python3
"""LU.b and the spacing beside wide lines, measured on a GDS."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy as np

# GDS layer/datatype, from the kit's sg13g2.lyp and rule_decks/layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# layers without which a check cannot be trusted: no N+ or no metal to check,
# and without NWell every P+ active (PMOS too) would count as a substrate tie
REQUIRED = ("Activ", "pSD", "NWell", "Metal1")

LU_B_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float  # a line wider than this is wide
    run_um: float  # parallel run more than this counts
    space_um: float  # minimum space beside the wide line
    exclude: str = None  # layer whose area does not make a line wide


WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *(rule for n in range(2, 6) for rule in (
        WideRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        WideRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60),
    )),
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exclude="IND"),
)


class RuleError(Exception):
    """A check that cannot run."""


@dataclass
class LatchupResult:
    limit_um: float
    worst_um: float  # math.inf when there is no tie at all
    where_um: tuple  # (x, y) of the worst point, None without ties
    nplus_areas: int
    ties: int
    ties_without_cont: int
    beyond: list = field(default_factory=list)  # boxes (um) of N+ parts beyond the limit

    @property
    def ok(self):
        return not self.beyond and self.worst_um <= self.limit_um


@dataclass
class SpaceResult:
    rule: WideRule
    drawn: bool  # the layer has shapes
    wide_lines: int  # wide polygons found
    smallest_um: float  # smallest space beside a wide line found within search_um, else None
    where_um: tuple  # centre of that space
    search_um: float
    violations: list = field(default_factory=list)  # (space um, (x1, y1, x2, y2) um)

    @property
    def ok(self):
        return not self.violations


# reading

def load(path, cell=None):
    """Layout and top cell of a GDS, or RuleError."""
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise RuleError(f"cannot read {path}: {err}") from None
    return layout, top_cell(layout, cell)


def top_cell(layout, cell=None):
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise RuleError(f"no cell named {cell!r} in the layout")
        return found
    tops = layout.top_cells()
    if not tops:
        raise RuleError("the layout has no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise RuleError(f"several top cells ({names}): choose one with --cell")
    return tops[0]


def region(layout, top, name):
    """Flat, merged region of a kit layer under top (empty when absent)."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def require(layout, top, names):
    missing = [n for n in names if region(layout, top, n).is_empty()]
    if missing:
        listed = ", ".join(f"{n} ({LAYERS[n][0]}/{LAYERS[n][1]})" for n in missing)
        raise RuleError(f"layer absent or empty in cell {top.name}: {listed}")


def _top(layout, top):
    return top if top is not None else top_cell(layout)


def _um(value, dbu):
    return value * dbu


def _box_um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# LU.b

def latchup_layers(layout, top=None):
    """(N+ active outside NWell, substrate ties) as the kit's rule deck derives them."""
    top = _top(layout, top)
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    digisub = region(layout, top, "DigiSub")
    not_pwell = (region(layout, top, "NWell") + region(layout, top, "PWell.block")
                 + (digisub - digisub.sized(-1))).merged()
    nplus = activ - (psd + region(layout, top, "nSD.block"))
    nact = nplus - not_pwell
    ties = (activ & psd) - not_pwell
    return nact.merged(), ties.merged()


COARSE = 16  # sides of the pen that narrows the search
COARSE_COS = math.cos(math.pi / COARSE)


def _pen_sides(radius):
    """Sides of a regular polygon inscribed in a circle of radius (dbu) that stays within half a dbu of it."""
    if radius <= 1:
        return COARSE
    return min(max(math.ceil(math.pi / math.acos(1.0 - 0.5 / radius)), COARSE), 1024)


def _pen(radius, sides):
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                  round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def _grown(reg, radius, sides):
    """reg grown by a regular polygon inscribed in the circle of radius (dbu)."""
    return reg.minkowski_sum(_pen(radius, sides)).merged() if radius > 0 else reg


# A pen of n sides inscribed in radius r holds the disc of radius r cos(pi / n) (less
# a dbu for its rounded corners) and lies in the disc of radius r (plus a dbu).

def _uncovered_coarse(nact, ties, radius):
    return nact - _grown(ties, radius, COARSE)


def _uncovered(nact, ties, radius):
    """Part of nact outside ties grown by a fine round pen of radius (dbu); never smaller than the part
    farther than radius from every tie, never larger than the part farther than radius - 1.5 dbu."""
    if radius <= 0:
        return nact - ties
    sides = _pen_sides(radius)
    # a coarse growth that fits inside the fine one narrows down nact and the ties that can reach it
    inner = math.floor(radius * math.cos(math.pi / sides)) - 3
    candidates = _uncovered_coarse(nact, ties, inner)
    if candidates.is_empty():
        return candidates
    near = ties.interacting(_grown(candidates, math.ceil(radius / COARSE_COS) + 3, COARSE))
    return candidates - _grown(near, radius, sides)


def _first_covered(covered, lo, hi):
    """Smallest radius in (lo, hi] with covered(radius), given not covered(lo) and covered(hi)."""
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if covered(mid):
            hi = mid
        else:
            lo = mid
    return hi


def _segments(reg):
    edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in reg.edges().each()]
    return np.array(edges, dtype=float).reshape(-1, 4)


def nearest_distance(points, segments):
    """Euclidean distance (same unit) from each point to the nearest segment."""
    p = np.asarray(points, dtype=float).reshape(-1, 1, 2)
    a, b = segments[None, :, 0:2], segments[None, :, 2:4]
    ab = b - a
    length2 = np.maximum((ab**2).sum(axis=2), 1e-30)
    t = np.clip(((p - a) * ab).sum(axis=2) / length2, 0.0, 1.0)
    closest = a + t[..., None] * ab
    return np.sqrt(((p - closest) ** 2).sum(axis=2)).min(axis=1)


def measure_latchup(layout, top=None, limit_um=LU_B_UM):
    """LU.b on a layout: worst distance from N+ active outside NWell to the nearest tie.

    The farthest point of every N+ area counts, where the kit's deck flags
    only an area that lies wholly beyond 20 um. The worst distance is found
    by bisection on the N+ left outside the ties grown by a round pen, then
    measured exactly at the corners, edge midpoints and centre of what is left.
    """
    top = _top(layout, top)
    dbu = layout.dbu
    nact, ties = latchup_layers(layout, top)
    if nact.is_empty():
        raise RuleError("LU.b: no N+ active outside NWell (Activ not pSD, in PWell): nothing to measure")
    cont = region(layout, top, "Cont")
    n_bare = ties.count() - ties.interacting(cont).count()
    if ties.is_empty():
        box = _box_um(nact.bbox(), dbu)
        return LatchupResult(limit_um, math.inf, None, nact.count(), 0, 0, [box])

    limit = round(limit_um / dbu)
    beyond = [_box_um(p.bbox(), dbu) for p in _uncovered(nact, ties, limit).each()]

    # the coarse pen's first covering radius d puts the worst distance within [d cos(pi / 16), d]
    span = nact.bbox() + ties.bbox()
    far = math.ceil(math.hypot(span.width(), span.height())) + 4
    d = _first_covered(lambda r: _uncovered_coarse(nact, ties, r).is_empty(), 0, far)
    lo, hi = max(0, math.floor((d - 1) * COARSE_COS) - 4), d + 4
    while not _uncovered(nact, ties, hi).is_empty():
        lo, hi = hi, 2 * hi
    while lo > 0 and _uncovered(nact, ties, lo).is_empty():
        lo, hi = lo // 2, lo
    lo = _first_covered(lambda r: _uncovered(nact, ties, r).is_empty(), lo, hi) - 1
    left = _uncovered(nact, ties, lo)
    points = []
    for poly in left.each():
        hull = list(poly.each_point_hull())
        points += [(pt.x, pt.y) for pt in hull]
        points += [((a.x + b.x) / 2.0, (a.y + b.y) / 2.0) for a, b in zip(hull, hull[1:] + hull[:1])]
        centre = poly.bbox().center()
        if poly.inside(centre):
            points.append((centre.x, centre.y))
    distances = nearest_distance(points, _segments(ties))
    k = int(np.argmax(distances))
    return LatchupResult(
        limit_um=limit_um,
        worst_um=_um(float(distances[k]), dbu),
        where_um=(_um(points[k][0], dbu), _um(points[k][1], dbu)),
        nplus_areas=nact.count(),
        ties=ties.count(),
        ties_without_cont=n_bare,
        beyond=beyond,
    )


# wide-line spacing

def _space_pairs(metal, wide, distance, min_projection):
    # unshielded, because the kit's shielded check misses the space between two lines that are both wide
    pairs = metal.separation_check(wide, distance, min_projection=min_projection, shielded=False)
    seen = {}
    for pair in pairs.each():
        key = tuple(sorted((e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in (pair.first, pair.second)))
        seen.setdefault(key, pair)
    return list(seen.values())


def measure_wide_space(layout, top, rule, search_um=None):
    """One wide-line spacing rule on a layout (top None: its only top cell)."""
    top = _top(layout, top)
    dbu = layout.dbu
    if search_um is None:
        search_um = rule.space_um + max(rule.space_um, 1.0)
    metal = region(layout, top, rule.layer)
    if metal.is_empty():
        return SpaceResult(rule, False, 0, None, None, search_um)
    base = metal - region(layout, top, rule.exclude) if rule.exclude else metal
    half = round(rule.width_um / 2.0 / dbu)
    wide = base.sized(-half).sized(half).merged()
    min_projection = round(rule.run_um / dbu) + 1
    violations = [
        (_um(p.distance(), dbu), _box_um(p.bbox(), dbu))
        for p in _space_pairs(metal, wide, round(rule.space_um / dbu), min_projection)
    ]
    violations.sort()
    found = _space_pairs(metal, wide, round(search_um / dbu), min_projection)
    candidates = [(_um(p.distance(), dbu), _box_um(p.bbox(), dbu)) for p in found] + violations
    smallest, where = None, None
    if candidates:
        smallest, box = min(candidates)
        where = ((box[0] + box[2]) / 2.0, (box[1] + box[3]) / 2.0)
    return SpaceResult(rule, True, wide.count(), smallest, where, search_um, violations)


# report

def _xy(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def _box(box):
    return f"({box[0]:.3f}, {box[1]:.3f})-({box[2]:.3f}, {box[3]:.3f})"


def report_latchup(res):
    lines = [
        f"LU.b  N+ active outside NWell to substrate tie: {res.nplus_areas} N+ areas, "
        f"{res.ties} ties ({res.ties_without_cont} without Cont)"
    ]
    if res.ties == 0:
        lines.append(f"  no substrate tie (Activ and pSD outside NWell), limit {res.limit_um:.3f} um: FAIL")
    else:
        verdict = "PASS" if res.ok else "FAIL"
        lines.append(f"  worst distance {res.worst_um:.3f} um at {_xy(res.where_um)}, "
                     f"limit {res.limit_um:.3f} um: {verdict}")
    for box in res.beyond:
        lines.append(f"  beyond {res.limit_um:.3f} um of a tie: N+ part {_box(box)}")
    if res.ties_without_cont:
        lines.append(f"  warning: {res.ties_without_cont} tie(s) without Cont, counted as the kit counts them")
    return lines


def report_space(res):
    r = res.rule
    head = (f"{r.layer:<9} {r.name:<6} wider than {r.width_um:.2f} um, run over {r.run_um:.2f} um, "
            f"space at least {r.space_um:.2f} um:")
    if not res.drawn:
        return [f"{head} layer not drawn, not checked"]
    if res.wide_lines == 0:
        return [f"{head} no wide line, nothing to check: PASS"]
    if res.smallest_um is None:
        measured = f"{res.wide_lines} wide, no space under {res.search_um:.2f} um beside them"
    else:
        measured = f"{res.wide_lines} wide, smallest space {res.smallest_um:.3f} um at {_xy(res.where_um)}"
    lines = [f"{head} {measured}: {'PASS' if res.ok else 'FAIL'}"]
    for space, box in res.violations:
        lines.append(f"  {r.name} violation: space {space:.3f} um at {_box(box)}")
    return lines


def check(layout, top=None, required=REQUIRED):
    """(ok, report lines); RuleError when a check cannot run."""
    top = _top(layout, top)
    require(layout, top, required)
    lu = measure_latchup(layout, top)
    spaces = [measure_wide_space(layout, top, rule) for rule in WIDE_RULES]
    lines = report_latchup(lu)
    for res in spaces:
        lines.extend(report_space(res))
    failed = ([] if lu.ok else ["LU.b"]) + [res.rule.name for res in spaces if not res.ok]
    lines.append("rules: PASS" if not failed else f"rules: FAIL ({', '.join(failed)})")
    return not failed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file to measure")
    parser.add_argument("--cell", help="top cell (default: the layout's only top cell)")
    parser.add_argument("--require", action="append", default=[], choices=sorted(LAYERS), metavar="LAYER",
                        help=f"a layer that must be drawn besides {', '.join(REQUIRED)} (repeatable)")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.cell)
        print(f"layout rules: {args.gds}, cell {top.name}, dbu {layout.dbu:g} um")
        ok, lines = check(layout, top, REQUIRED + tuple(n for n in args.require if n not in REQUIRED))
    except RuleError as err:
        print(f"rules: CANNOT CHECK: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
