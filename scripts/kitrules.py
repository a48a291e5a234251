#!/usr/bin/env python3
"""Measures two of the IHP SG13G2 layout rules on a drawn GDS.

    python3 scripts/kitrules.py LAYOUT.gds --cell TOP

flattens TOP and prints on stdout

    lu_b_violations = N
    lu_b_worst_um = X
    wide_space_violations = N

with one line per violation on stderr. It exits 0 after a measurement, whatever the counts,
and non-zero with a message when the file is missing, is not a readable GDS or lacks the cell.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.
Wide-line spacing (M1.e, M1.f, Mn.e, Mn.f for Metal2 to Metal5, TM2.bR): the space beside a
line wider than a threshold, over a parallel run above a threshold, is at least a value.

Layer numbers come from the kit's layer map (libs.tech/klayout/tech/sg13g2.lyp, sg13g2.map) and
from rule_decks/layers_def.drc; the derived layers follow drc/ihp-sg13g2.drc; the rule values
from rule_decks/sg13g2_tech_default.json as used by feol/7_2_latchup.drc,
beol/5_16_metal1.drc, beol/5_17_metaln.drc and beol/5_25_topmetal2.drc.
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk
import numpy as np


# KIT LAYERS (layer, datatype)

ACTIV = (1, 0)            # Activ.drawing
PSD = (14, 0)             # pSD.drawing
NSD_BLOCK = (7, 21)       # nSD.block: the kit's nactiv is Activ not (pSD or nSD.block)
NWELL = (31, 0)           # NWell.drawing
PWELL_BLOCK = (46, 21)    # PWell.block: the kit's pwell is the chip not PWell.block, not NWell

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


# KIT RULES (um)

LU_B_MAX_UM = 20.0        # LU_b

# (rule, width above, parallel run above, minimum space)
M1_WIDE = [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]
MN_WIDE = [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6)]
TM2_WIDE = [("TM2.bR", 5.0, 50.0, 5.0)]

WIDE_RULES = [("Metal1", METAL1, M1_WIDE)]
for _number, _layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    WIDE_RULES.append((f"Metal{_number}", _layer,
                       [(f"M{_number}.{suffix}", width, run, space)
                        for suffix, width, run, space in MN_WIDE]))
WIDE_RULES.append(("TopMetal2", TOPMETAL2, TM2_WIDE))


# NUMERICS

GRID_UM = 1e-3            # boolean and offset precision: the GDS database unit
EPS_UM = 1e-4             # comparisons of distances and runs, well below the 5 nm drawing grid
ROUND_POINTS = 2000       # points per full circle of gdstk's round offset joins
LU_B_MARGIN_UM = 5e-4     # covers the round join's chords, which lie inside the true circle
WORST_TOL_UM = 2e-3       # the worst LU.b distance is found to within this, from below

GDS_HEADER = b"\x00\x06\x00\x02"   # first record of every GDSII stream: HEADER, 2-byte int


class CheckError(Exception):
    """A check that cannot run."""


# INPUT

def load_cell(path, cell_name):
    """Reads PATH in micrometres and returns the cell named CELL_NAME (or the only top cell)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such GDS file: {path}")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise CheckError(f"not a GDSII stream (no HEADER record): {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise CheckError(f"cannot read GDS {path}: {error}") from error
    if cell_name is None:
        tops = library.top_level()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise CheckError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        return tops[0]
    for cell in library.cells:
        if cell.name == cell_name:
            return cell
    raise CheckError(f"cell {cell_name!r} not found in {path}")


def shapes(cell, layer):
    """All shapes of LAYER in the cell, flattened through every reference level."""
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID_UM)


def minus(polygons, others):
    if not others:
        return merge(polygons)
    return gdstk.boolean(polygons, others, "not", precision=GRID_UM)


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


# GEOMETRY HELPERS

def ccw_points(polygon):
    """Vertices in counter-clockwise order (outer boundary), so outward normals lie right of edges."""
    points = np.asarray(polygon.points, dtype=float)
    x, y = points[:, 0], points[:, 1]
    signed = 0.5 * np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y)
    return points if signed >= 0 else points[::-1]


def edges_of(polygon):
    """Edges (start, end) of a polygon, counter-clockwise, without the zero-width cut lines that
    gdstk draws from an outer boundary to each hole (each cut appears once in each direction)."""
    start = ccw_points(polygon)
    end = np.roll(start, -1, axis=0)
    keys_fwd = [tuple(k) for k in np.rint(np.hstack([start, end]) / GRID_UM).astype(np.int64)]
    keys_set = set(keys_fwd)
    keep = np.array([(k[2], k[3], k[0], k[1]) not in keys_set and (k[0], k[1]) != (k[2], k[3])
                     for k in keys_fwd], dtype=bool)
    return start[keep], end[keep]


def point_segment_distance(points, seg_a, seg_b, chunk=2_000_000):
    """Smallest distance from each point to a set of segments (numpy, in chunks)."""
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    result = np.full(len(points), np.inf)
    if len(seg_a) == 0 or len(points) == 0:
        return result
    d = seg_b - seg_a
    length2 = np.maximum(np.einsum("ij,ij->i", d, d), 1e-30)
    step = max(1, chunk // len(seg_a))
    for first in range(0, len(points), step):
        p = points[first:first + step, None, :]
        t = np.clip(np.einsum("pmk,mk->pm", p - seg_a[None], d) / length2, 0.0, 1.0)
        nearest = seg_a[None] + t[..., None] * d[None]
        result[first:first + step] = np.sqrt(np.min(np.sum((p - nearest) ** 2, axis=2), axis=1))
    return result


def nearest_point_on_segments(points, seg_a, seg_b):
    """For each point, the nearest point on the segments (used for few points only)."""
    d = seg_b - seg_a
    length2 = np.maximum(np.einsum("ij,ij->i", d, d), 1e-30)
    p = points[:, None, :]
    t = np.clip(np.einsum("pmk,mk->pm", p - seg_a[None], d) / length2, 0.0, 1.0)
    nearest = seg_a[None] + t[..., None] * d[None]
    index = np.argmin(np.sum((p - nearest) ** 2, axis=2), axis=1)
    return nearest[np.arange(len(points)), index]


def bbox_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return np.array([x0, y0, x1, y1])


# LU.b

class TieDistance:
    """Distance from points to the edges of the ties. On N+ (never inside a tie, as N+ and ties
    are disjoint by definition) that is the distance to the ties; elsewhere it is still the
    distance to a fixed set, hence 1-Lipschitz, which is all the search below relies on."""

    def __init__(self, seg_a, seg_b):
        self.seg_a, self.seg_b = seg_a, seg_b

    @classmethod
    def of(cls, ties):
        pairs = [edges_of(tie) for tie in ties]
        if not pairs:
            return cls(np.zeros((0, 2)), np.zeros((0, 2)))
        return cls(np.vstack([a for a, _ in pairs]), np.vstack([b for _, b in pairs]))

    def near(self, box, reach):
        """The same distance restricted to the tie edges that can be nearest to a point of BOX."""
        x0, y0, x1, y1 = box
        lo = np.minimum(self.seg_a, self.seg_b)
        hi = np.maximum(self.seg_a, self.seg_b)
        keep = ((lo[:, 0] <= x1 + reach) & (hi[:, 0] >= x0 - reach)
                & (lo[:, 1] <= y1 + reach) & (hi[:, 1] >= y0 - reach))
        return TieDistance(self.seg_a[keep], self.seg_b[keep])

    def __call__(self, points):
        return point_segment_distance(points, self.seg_a, self.seg_b)


def farthest_point(piece, tie_distance, tol=WORST_TOL_UM):
    """Largest distance to the ties over every point of PIECE, and where it is.

    The distance to a fixed set is 1-Lipschitz, so over a box of half-diagonal r centred on c it
    never exceeds f(c) + r. A branch and bound on boxes covering the piece uses that bound:
    boxes whose bound cannot beat the best point found (+ tol) are dropped, and boxes that do not
    reach the piece (centre outside it and farther than r from its edges) too. The best value
    is always taken at a true point of the piece (a vertex, a box centre inside it, or the
    nearest edge point of a final box), so the result never exceeds the true maximum and lies
    within tol of it.
    """
    vertices = np.asarray(piece.points, dtype=float)
    values = tie_distance(vertices)
    best_index = int(np.argmax(values))
    best, best_point = float(values[best_index]), vertices[best_index]
    if not np.isfinite(best):
        return best, best_point
    box = bbox_of(piece)
    diagonal = math.hypot(box[2] - box[0], box[3] - box[1])
    near = tie_distance.near(box, best + diagonal)
    edge_a, edge_b = edges_of(piece)
    if len(edge_a) == 0:
        edge_a = vertices
        edge_b = np.roll(vertices, -1, axis=0)
    centres = np.array([[(box[0] + box[2]) / 2, (box[1] + box[3]) / 2]])
    half = np.array([(box[2] - box[0]) / 2, (box[3] - box[1]) / 2])
    while len(centres):
        radius = math.hypot(*half)
        values = near(centres)
        inside = np.array(gdstk.inside(centres, [piece]), dtype=bool)
        if inside.any():
            index = int(np.argmax(np.where(inside, values, -np.inf)))
            if values[index] > best:
                best, best_point = float(values[index]), centres[index]
        reach = inside | (point_segment_distance(centres, edge_a, edge_b) <= radius)
        keep = reach & (values + radius > best + tol)
        centres = centres[keep]
        if radius <= tol / 2:
            outside = centres[~inside[keep]]
            if len(outside):
                snapped = nearest_point_on_segments(outside, edge_a, edge_b)
                values = near(snapped)
                index = int(np.argmax(values))
                if values[index] > best:
                    best, best_point = float(values[index]), snapped[index]
            break
        half = half / 2
        offsets = np.array([[-1, -1], [-1, 1], [1, -1], [1, 1]]) * half
        centres = (centres[:, None, :] + offsets[None]).reshape(-1, 2)
    return best, best_point


def measure_lu_b(cell):
    """LU.b violations (list of dicts) and the worst N+ to tie distance in um."""
    activ = shapes(cell, ACTIV)
    wells = shapes(cell, NWELL) + shapes(cell, PWELL_BLOCK)
    nplus = minus(minus(activ, shapes(cell, PSD) + shapes(cell, NSD_BLOCK)), wells)
    ties = minus(gdstk.boolean(activ, shapes(cell, PSD), "and", precision=GRID_UM), wells)
    if not nplus:
        return [], 0.0
    # The round joins are chords inside the true circle: growing by a hair more than 20 um keeps
    # every point within 20 um inside, and flags only points beyond 20.0005 um.
    grown = gdstk.offset(ties, LU_B_MAX_UM + LU_B_MARGIN_UM, join="round",
                         tolerance=ROUND_POINTS, precision=GRID_UM / 10, use_union=True)
    tie_distance = TieDistance.of(ties)
    violations, worst = [], 0.0
    for piece in nplus:
        distance, point = farthest_point(piece, tie_distance)
        worst = max(worst, distance)
        uncovered = gdstk.boolean([piece], grown, "not", precision=GRID_UM / 10) if grown else [piece]
        if area(uncovered) > 1e-9:
            violations.append({"rule": "LU.b", "layer": "N+Activ", "x": float(point[0]),
                               "y": float(point[1]), "value": distance})
    return violations, worst


# WIDE-LINE SPACING

def wide_parts(polygon, width):
    """The parts of POLYGON wider than WIDTH: shrink by half of it and grow back (miter joins
    restore right-angled corners). A line exactly WIDTH wide vanishes, as it is not wider."""
    box = bbox_of(polygon)
    if min(box[2] - box[0], box[3] - box[1]) <= width + EPS_UM:
        return []
    core = gdstk.offset([polygon], -width / 2, join="miter", precision=GRID_UM)
    if not core:
        return []
    return gdstk.offset(core, width / 2, join="miter", precision=GRID_UM, use_union=True)


def merged_intervals(intervals):
    """Unions intervals (start, end, item) that touch; returns (start, end, [items])."""
    merged = []
    for start, end, item in sorted(intervals, key=lambda row: row[0]):
        if merged and start <= merged[-1][1] + EPS_UM:
            merged[-1][1] = max(merged[-1][1], end)
            merged[-1][2].append(item)
        else:
            merged.append([start, end, [item]])
    return merged


def facing_markers(wide, other_a, other_b, run, space):
    """Markers where an edge of the wide part WIDE faces edges of one other shape closer than
    SPACE over a parallel run above RUN.

    Two edges face when they are antiparallel (both polygons counter-clockwise) and the other
    edge lies in front of the wide edge, at perpendicular distance s with 0 < s < space. The
    run is the length of the wide edge covered by the projections of all facing edges of that
    shape closer than SPACE, joined where they touch."""
    markers = []
    wide_a, wide_b = edges_of(wide)
    for a1, b1 in zip(wide_a, wide_b):
        direction = b1 - a1
        length = math.hypot(*direction)
        if length <= run + EPS_UM:
            continue
        unit = direction / length
        normal = np.array([unit[1], -unit[0]])          # outward for a counter-clockwise edge
        d2 = other_b - other_a
        dot = unit[0] * d2[:, 0] + unit[1] * d2[:, 1]
        s_a = (other_a - a1) @ normal
        s_b = (other_b - a1) @ normal
        t_a = (other_a - a1) @ unit
        t_b = (other_b - a1) @ unit
        t0 = np.maximum(np.minimum(t_a, t_b), 0.0)
        t1 = np.minimum(np.maximum(t_a, t_b), length)
        facing = ((dot < 0) & (np.abs(s_a - s_b) < EPS_UM)
                  & (s_a > EPS_UM) & (s_a < space - EPS_UM) & (t1 - t0 > EPS_UM))
        rows = [(t0[i], t1[i], i) for i in np.nonzero(facing)[0]]
        for start, end, members in merged_intervals(rows):
            if end - start <= run + EPS_UM:
                continue
            for i in members:
                p0, p1, gap = a1 + t0[i] * unit, a1 + t1[i] * unit, s_a[i]
                markers.append((gdstk.Polygon([p0, p1, p1 + gap * normal, p0 + gap * normal]),
                                float(gap)))
    return markers


def measure_wide_space(cell):
    """Wide-line spacing violations (list of dicts).

    Shapes of one layer that touch or overlap are merged first (one net), and a wide part is
    only checked against the other merged shapes, so a shape is never too close to itself.
    Corner cases, and how they fall: the parallel run is measured along the wide part's edge as
    the joined projections of every facing edge of the other shape within the space, so a
    neighbour with jogs still counts its whole run (conservative); where a wide part ends
    inside a shape (the shape narrows), the cut edge counts as a facing edge (conservative); a
    width exactly at the threshold or a run exactly at the threshold is not above it; edges that
    are not parallel (e.g. a 45-degree edge facing a Manhattan one) and corner-to-corner spaces
    have no parallel run and are not checked here, that being left to the kit's own deck.
    """
    violations = []
    for layer_name, layer, rules in WIDE_RULES:
        merged = merge(shapes(cell, layer))
        if len(merged) < 2:
            continue
        boxes = np.array([bbox_of(polygon) for polygon in merged])
        edges = [edges_of(polygon) for polygon in merged]
        for rule, width, run, space in rules:
            markers = []
            for index, polygon in enumerate(merged):
                for wide in wide_parts(polygon, width):
                    box = bbox_of(wide)
                    near = ((boxes[:, 0] < box[2] + space) & (boxes[:, 2] > box[0] - space)
                            & (boxes[:, 1] < box[3] + space) & (boxes[:, 3] > box[1] - space))
                    near[index] = False
                    for other in np.nonzero(near)[0]:
                        markers += facing_markers(wide, edges[other][0], edges[other][1],
                                                  run, space)
            if not markers:
                continue
            # Facing pairs seen from both sides (two wide lines) or in pieces join into one.
            for region in merge([marker for marker, _ in markers]):
                gaps = [gap for marker, gap in markers
                        if gdstk.inside([marker.points.mean(axis=0)], [region])[0]]
                (x0, y0), (x1, y1) = region.bounding_box()
                violations.append({"rule": rule, "layer": layer_name, "x": (x0 + x1) / 2,
                                   "y": (y0 + y1) / 2, "value": min(gaps) if gaps else math.nan})
    return violations


# COMMAND LINE

def measure(path, cell_name):
    cell = load_cell(path, cell_name)
    lu_b, worst = measure_lu_b(cell)
    wide = measure_wide_space(cell)
    return {"lu_b": lu_b, "lu_b_worst_um": worst, "wide": wide}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("layout", help="GDSII file")
    parser.add_argument("--cell", help="cell to flatten and check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        result = measure(args.layout, args.cell)
    except CheckError as error:
        print(f"kitrules: error: {error}", file=sys.stderr)
        return 2
    print(f"lu_b_violations = {len(result['lu_b'])}")
    print(f"lu_b_worst_um = {result['lu_b_worst_um']:.4f}")
    print(f"wide_space_violations = {len(result['wide'])}")
    for item in result["lu_b"]:
        print(f"violation LU.b N+Activ at ({item['x']:.3f}, {item['y']:.3f}) um: "
              f"{item['value']:.3f} um from the nearest tie, above {LU_B_MAX_UM:g} um",
              file=sys.stderr)
    for item in result["wide"]:
        print(f"violation {item['rule']} {item['layer']} at ({item['x']:.3f}, {item['y']:.3f}) um: "
              f"space {item['value']:.3f} um", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
