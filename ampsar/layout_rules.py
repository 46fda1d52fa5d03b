"""LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS file with gdstk."""
import argparse
import pathlib
import sys

import gdstk
import numpy as np

# drawing layers, datatype 0 only (pins and labels sit on 2 and 25)
LAYERS = {
    "activ": 1, "cont": 6, "psd": 14, "nwell": 31,
    "metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67,
    "topmetal2": 134,
}

LUB_DISTANCE = 20.0
TIE_REACH = 6.0
LUB_RESOLUTION = 0.01

# Round joins are drawn with 360 points a circle, so a grown tie lies about
# 1 nm inside the true circle at 20 um and distances err on the safe side.
ROUND_POINTS = 360

# name, layer, least space, width above which a line is wide, run above which it counts
WIDE_RULES = [("metal1_wide", "metal1", 0.22, 0.30, 1.0),
              ("metal1_wide10", "metal1", 0.60, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [(f"metal{number}_wide", f"metal{number}", 0.24, 0.39, 1.0),
                   (f"metal{number}_wide10", f"metal{number}", 0.60, 10.0, 10.0)]
WIDE_RULES.append(("topmetal2_wide", "topmetal2", 5.0, 5.0, 50.0))

# half the 1 nm grid of the boolean operations
SLACK = 5e-4


class LayoutError(RuntimeError):
    pass


def read_layout(path):
    """The top cell's name and its merged drawing shapes, layer by layer."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), exactly one expected")
    top = tops[0]
    shapes = {}
    for name, layer in LAYERS.items():
        polygons = top.get_polygons(layer=layer, datatype=0)
        shapes[name] = gdstk.boolean(polygons, [], "or")
    return top.name, shapes


# LU.b

def grow(polygons, distance):
    return gdstk.offset(polygons, distance, join="round", tolerance=ROUND_POINTS,
                        use_union=True)


def tie_regions(shapes):
    """The substrate ties, each cut to its Activ within 6 um of its own contacts.

    The kit's LU.b deck takes all p+ Activ in PWell as a tie, contacted or not,
    and checks the 6 um reach on its own (LU.c1, LU.d1). Here a tie must hold a
    contact and counts only within 6 um of it.
    """
    pieces = gdstk.boolean(gdstk.boolean(shapes["activ"], shapes["psd"], "and"),
                           shapes["nwell"], "not")
    regions, count = [], 0
    for piece in pieces:
        contacts = gdstk.boolean(piece, shapes["cont"], "and")
        if not contacts:
            continue
        count += 1
        regions += gdstk.boolean(piece, grow(contacts, TIE_REACH), "and")
    return regions, count


def farthest_from(nplus, ties):
    """Bisection on the grown ties for the farthest N+ point, to 0.01 um."""
    corners = np.array([polygon.bounding_box() for polygon in nplus + ties])
    low, high = 0.0, float(np.hypot(*(corners[:, 1].max(axis=0) - corners[:, 0].min(axis=0))))
    while high - low > LUB_RESOLUTION / 2:
        middle = (low + high) / 2
        if gdstk.boolean(nplus, grow(ties, middle), "not"):
            low = middle
        else:
            high = middle
    return high


def latchup(shapes):
    """Report items of LU.b (notes, and figures as name and value) and the N+ too far out.

    N+ is Activ outside pSD and outside NWell. The kit's deck also takes out
    the nSD block and PWell block layers, which are not drawn here, and flags
    an N+ shape only when no part of it comes within 20 um of a tie. Here
    every part of it must.
    """
    nplus = gdstk.boolean(shapes["activ"], shapes["psd"] + shapes["nwell"], "not")
    ties, count = tie_regions(shapes)
    items = [("lub_nplus_pieces", len(nplus)), ("lub_ties", count)]
    if not nplus:
        return items + ["no N+ active outside NWell, LU.b does not apply",
                        ("lub_violations", 0)], []
    if not ties:
        return items + ["N+ active but no substrate tie with a contact",
                        ("lub_violations", len(nplus))], nplus

    reach = grow(ties, LUB_DISTANCE)
    far = [piece for piece in nplus if gdstk.boolean(piece, reach, "not")]
    items += [("lub_farthest_um", round(farthest_from(nplus, ties), 2)),
              ("lub_violations", len(far))]
    return items, far


# wide metal

def signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float(np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y))


def edge_table(polygons, owners):
    """Axis-parallel edges as columns (owner, vertical, position, low, high, side).

    Side is +1 where the outside of the polygon lies towards larger x or y.
    Cut lines, which gdstk draws to join a hole to its outline, are dropped.
    Returns the table and the count of edges that are not axis-parallel.
    """
    rows, skew = [], 0
    for owner, polygon in zip(owners, polygons):
        points = polygon.points
        if signed_area(points) < 0:
            points = points[::-1]
        ends = np.roll(points, -1, axis=0)
        keys = {(tuple(a), tuple(b)) for a, b in zip(np.round(points, 4), np.round(ends, 4))}
        for start, end in zip(points, ends):
            dx, dy = end - start
            if (tuple(np.round(end, 4)), tuple(np.round(start, 4))) in keys:
                continue
            if abs(dx) < SLACK and abs(dy) > SLACK:
                low, high = sorted((start[1], end[1]))
                rows.append((owner, 1, start[0], low, high, np.sign(dy)))
            elif abs(dy) < SLACK and abs(dx) > SLACK:
                low, high = sorted((start[0], end[0]))
                rows.append((owner, 0, start[1], low, high, -np.sign(dx)))
            elif abs(dx) > SLACK and abs(dy) > SLACK:
                skew += 1
    return np.array(rows, dtype=float).reshape(-1, 6), skew


def wide_parts(polygons, width):
    """The parts of each polygon wider than `width` (an opening), with their owners."""
    parts, owners = [], []
    for owner, polygon in enumerate(polygons):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if min(x1 - x0, y1 - y0) <= width:
            continue
        core = gdstk.offset(polygon, -width / 2, join="miter", use_union=True)
        opened = gdstk.offset(core, width / 2, join="miter", use_union=True)
        parts += opened
        owners += [owner] * len(opened)
    return parts, owners


def facing_gaps(wide, edges, run, space):
    """Least gap between a wide edge and an edge of another shape facing it over more than `run`.

    Also returns the gaps below `space` as rows (gap, vertical, near, far, low,
    high), where near and far are the positions of the two edges and low to
    high is the run they share. The least gap is None where nothing faces.
    """
    least, short = None, []
    for owner, vertical, position, low, high, side in wide:
        shared = np.minimum(edges[:, 4], high) - np.maximum(edges[:, 3], low)
        gap = (edges[:, 2] - position) * side
        match = ((edges[:, 0] != owner) & (edges[:, 1] == vertical) & (edges[:, 5] == -side)
                 & (gap > SLACK) & (shared > run + SLACK))
        if not match.any():
            continue
        nearest = float(gap[match].min())
        least = nearest if least is None else min(least, nearest)
        for index in np.flatnonzero(match & (gap < space - SLACK)):
            other = edges[index, 2]
            short.append((gap[index], vertical, min(position, other), max(position, other),
                          max(low, edges[index, 3]), min(high, edges[index, 4])))
    return least, short


def wide_metal(shapes):
    """Report items of the wide-metal spacing rules and the spaces that break them.

    A neighbour is an edge of another merged shape of the same layer, so notches
    within one shape are not checked. Runs are taken edge pair by edge pair, as
    the kit's projection limits do, and a neighbour behind a nearer one still
    counts. The kit leaves inductor areas out of the TopMetal2 rule, and we
    do not. Only axis-parallel edges are measured. Edges at other angles are
    counted and make the check fail, because their spaces are not measured.
    """
    items, spaces, tables = [], [], {}
    for layer in dict.fromkeys(rule[1] for rule in WIDE_RULES):
        polygons = shapes[layer]
        tables[layer] = edge_table(polygons, range(len(polygons)))
        if not polygons:
            items.append(f"{layer}: no shapes")
        if tables[layer][1]:
            items.append((f"{layer}_non_manhattan_edges", tables[layer][1]))

    for name, layer, space, width, run in WIDE_RULES:
        edges = tables[layer][0]
        parts, owners = wide_parts(shapes[layer], width)
        wide, _ = edge_table(parts, owners)
        least, short = facing_gaps(wide, edges, run, space)
        # both lines of a pair may be wide, so the same space can be found twice
        unique = {tuple(np.round(row[1:], 3)): row[0] for row in short}
        items.append((f"{name}_space_violations", len(unique)))
        if least is not None:
            items.append((f"{name}_least_space_um", round(least, 3)))
        elif shapes[layer]:
            items.append(f"{name}: no line wider than {width:g} um faces a neighbour"
                         f" over more than {run:g} um")
        spaces += [(name, gap) + key for key, gap in unique.items()]
    return items, spaces


# report

def where(box):
    (x0, y0), (x1, y1) = box
    return f"x {x0:.3f} to {x1:.3f}, y {y0:.3f} to {y1:.3f}"


def check(path):
    """Report lines of one file and whether it breaks a rule."""
    cell, shapes = read_layout(path)
    lub, far = latchup(shapes)
    metal, spaces = wide_metal(shapes)
    lines = []
    for item in lub + metal:
        text = item if isinstance(item, str) else f"{item[0]} = {item[1]}"
        lines.append(f"{cell}: {text}")
    lines += [f"{cell}: LU.b violation, N+ at {where(piece.bounding_box())}" for piece in far]
    for name, gap, vertical, near, other, low, high in spaces:
        box = ((near, low), (other, high)) if vertical else ((low, near), (high, other))
        lines.append(f"{cell}: {name} violation, space {gap:.3f} um at {where(box)}")
    failed = any(item[1] for item in lub + metal if not isinstance(item, str)
                 and item[0].endswith(("_violations", "_non_manhattan_edges")))
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)
    status = 0
    for path in args.layouts:
        try:
            lines, failed = check(path)
        except LayoutError as error:
            print(error, file=sys.stderr)
            status = 2
            continue
        print("\n".join(lines))
        if failed and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
