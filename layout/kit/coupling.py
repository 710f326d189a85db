# ---------------------------------------------------------------------------
# coupling.py   own and mutual inductance of the drawn coils
# ---------------------------------------------------------------------------

# $PYTHON_EXE layout/kit/coupling.py build/gds/elvon_lna.gds elvon_lna

import sys
from collections import namedtuple

import numpy as np

MU0 = 4e-7 * np.pi

TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
PIN_TEXT  = (126, 25)

# mid height of each metal in um
TOPMETAL2_Z = 11.23 + 3.0 / 2
TOPMETAL1_Z = 6.43 + 2.0 / 2
TOPMETAL2_THICKNESS = 3.0
TOPMETAL1_THICKNESS = 2.0

# terminal order of each coil's model, first to second
TERMINALS = {
    "coil_ls": ("RFIN", "VSS"),
    "coil_l1": ("VDD", "LD1"),
    "coil_l2": ("VDD", "LD2"),
}

# Rings are cut on lines parallel to a flat's normal, off its axis by this
# part of the inner ring's half flat, so the cut misses the crossings and the
# lead gap that sit on the axis.
CUT_OFFSET = 0.75

# two cuts of one flat and the lead checks agree to this, um
MATCH_TOLERANCE = 0.05

# Gauss-Legendre order on each piece, and the deepest halving of a piece
# that still lies closer to the other filament than its own length
GAUSS_ORDER = 8
DEEPEST_SPLIT = 30

Path = namedtuple("Path", "points width thickness")


class CouplingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Filaments
# ---------------------------------------------------------------------------

def line_integral(point, start, end):
    """Integral of 1/R along the straight filament start-end seen from point, per row."""
    along = end - start
    length = np.linalg.norm(along, axis=-1)
    unit = along / length[..., None]
    to_start, to_end = start - point, end - point
    near = np.einsum("...i,...i->...", to_start, unit)
    far = near + length
    near_distance = np.linalg.norm(to_start, axis=-1)
    far_distance = np.linalg.norm(to_end, axis=-1)
    across = np.einsum("...i,...i->...", *(2 * [to_start - near[..., None] * unit]))

    # R + e loses every digit behind the filament, so that end takes the
    # form rho^2 / (R - e) or the whole log is taken from behind
    with np.errstate(divide="ignore", invalid="ignore"):
        ahead = np.log((far_distance + far) / (near_distance + near))
        behind = np.log((near_distance - near) / (far_distance - far))
        beside = np.log((far_distance + far) * (near_distance - near) / across)
    return np.where(near >= 0, ahead, np.where(far <= 0, behind, beside))


def segment_distance(point, start, end):
    along = end - start
    fraction = np.einsum("...i,...i->...", point - start, along) / np.einsum("...i,...i->...", along, along)
    fraction = np.clip(fraction, 0.0, 1.0)
    return np.linalg.norm(point - start - fraction[..., None] * along, axis=-1)


def filament_mutual(start_a, end_a, start_b, end_b):
    """Mutual inductance (H) of straight filaments a and b, row by row, by the Neumann integral.

    The integral along b is closed, the one along a is Gauss-Legendre on
    pieces of a, each halved until it is shorter than its distance to b.
    """
    start_a, end_a, start_b, end_b = (np.atleast_2d(np.asarray(array, dtype=float)) for array in (start_a, end_a, start_b, end_b))
    start_a, end_a, start_b, end_b = np.broadcast_arrays(start_a, end_a, start_b, end_b)
    along_a, along_b = end_a - start_a, end_b - start_b
    length_a, length_b = np.linalg.norm(along_a, axis=1), np.linalg.norm(along_b, axis=1)
    cosine = np.einsum("ij,ij->i", along_a, along_b) / (length_a * length_b)

    # subdivide a
    row = np.arange(len(start_a))
    low, high = np.zeros(len(row)), np.ones(len(row))
    done_row, done_low, done_high = [], [], []
    for depth in range(DEEPEST_SPLIT + 1):
        middle = start_a[row] + ((low + high) / 2)[:, None] * along_a[row]
        size = (high - low) * length_a[row]
        split = size > segment_distance(middle, start_b[row], end_b[row]) - size / 2
        if depth == DEEPEST_SPLIT:
            split[:] = False
        done_row.append(row[~split])
        done_low.append(low[~split])
        done_high.append(high[~split])
        if not split.any():
            break
        row, low, high = row[split], low[split], high[split]
        centre = (low + high) / 2
        row, low, high = np.concatenate([row, row]), np.concatenate([low, centre]), np.concatenate([centre, high])
    row, low, high = np.concatenate(done_row), np.concatenate(done_low), np.concatenate(done_high)

    # Gauss-Legendre on the pieces
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS_ORDER)
    fraction = low[:, None] + (high - low)[:, None] * (nodes + 1) / 2
    points = start_a[row][:, None, :] + fraction[..., None] * along_a[row][:, None, :]
    inner = line_integral(points, start_b[row][:, None, :], end_b[row][:, None, :])
    pieces = (inner * weights).sum(axis=1) * (high - low) / 2 * length_a[row]
    integral = np.bincount(row, weights=pieces, minlength=len(start_a))
    return MU0 / (4 * np.pi) * cosine * integral


def segments(points, closed=False):
    points = np.asarray(points, dtype=float)
    if closed:
        points = np.vstack([points, points[:1]])
    return points[:-1], points[1:]


def path_mutual(first, second, closed=False):
    """Mutual inductance (H) of two piecewise linear current paths, lists of 3D points in m."""
    start_a, end_a = segments(first, closed)
    start_b, end_b = segments(second, closed)
    index_a, index_b = np.meshgrid(np.arange(len(start_a)), np.arange(len(start_b)), indexing="ij")
    index_a, index_b = index_a.ravel(), index_b.ravel()
    return pair_sum(start_a[index_a], end_a[index_a], start_b[index_b], end_b[index_b])


def pair_sum(start_a, end_a, start_b, end_b):
    # square pairs add nothing, so they are left out before the integral
    along_a, along_b = end_a - start_a, end_b - start_b
    keep = np.abs(np.einsum("ij,ij->i", along_a, along_b)) > 1e-9 * np.linalg.norm(along_a, axis=1) * np.linalg.norm(along_b, axis=1)
    if not keep.any():
        return 0.0
    return float(filament_mutual(start_a[keep], end_a[keep], start_b[keep], end_b[keep]).sum())


# ---------------------------------------------------------------------------
# Bars and wires
# ---------------------------------------------------------------------------

def parallel_mutual(length, distance):
    """Two parallel equal filaments side by side (Grover)."""
    ratio = length / distance
    return MU0 * length / (2 * np.pi) * (np.arcsinh(ratio) - np.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def bar_inductance(length, width, thickness):
    """Partial self-inductance (H) of a straight rectangular bar, sizes in m.

    Grover's geometric mean distance of a rectangle, 0.2235 (w + t), put into
    the exact formula of two parallel filaments. It tends to
    ln(2l/(w+t)) + 1/2 for long bars and stays finite for short ones.
    """
    return parallel_mutual(np.asarray(length, dtype=float), 0.2235 * (np.asarray(width, dtype=float) + np.asarray(thickness, dtype=float)))


def path_inductance(points, width, thickness, closed=False):
    """Self-inductance (H) of a wire along points (m) of the given width and thickness (m, scalar or per segment)."""
    start, end = segments(points, closed)
    length = np.linalg.norm(end - start, axis=1)
    width = np.broadcast_to(np.asarray(width, dtype=float), length.shape)
    thickness = np.broadcast_to(np.asarray(thickness, dtype=float), length.shape)
    if (length <= 0).any():
        raise CouplingError("the path has a segment of zero length")
    own = float(bar_inductance(length, width, thickness).sum())
    first, second = np.triu_indices(len(start), 1)
    return own + 2 * pair_sum(start[first], end[first], start[second], end[second])


# ---------------------------------------------------------------------------
# Drawn coils from GDS
# ---------------------------------------------------------------------------

def read_placements(gds, top_name, names):
    """Metal, vias and pin texts of every placed coil cell in names, in um of the top cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(top_name)
    if top is None:
        raise CouplingError(f"{gds} has no cell {top_name}")
    dbu = layout.dbu

    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            for step in instance.cell_inst.each_cplx_trans():
                total = trans * step
                if child.name in names:
                    found.append((child, total))
                else:
                    walk(child, total)

    if top.name in names:
        found.append((top, db.ICplxTrans()))
    else:
        walk(top, db.ICplxTrans())

    placements = []
    for cell, trans in found:
        if trans.mag != 1 or round(trans.angle) % 90 or abs(trans.angle - round(trans.angle)) > 1e-9:
            raise CouplingError(f"{cell.name} is placed at {trans}, not at a right angle and unit size")

        texts, own_texts = {}, {}
        shapes = cell.begin_shapes_rec(layout.layer(*PIN_TEXT))
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text
                spot = (shapes.trans() * text.trans).disp
                moved = trans * db.Point(spot.x, spot.y)
                own_texts.setdefault(text.string, []).append((spot.x * dbu, spot.y * dbu))
                texts.setdefault(text.string, []).append((moved.x * dbu, moved.y * dbu))
            shapes.next()

        own_box = db.Region(cell.begin_shapes_rec(layout.layer(*TOPMETAL2))).bbox()
        placements.append({
            "cell": cell.name,
            "mirror": bool(trans.is_mirror()),
            "own_centre": (own_box.center().x * dbu, own_box.center().y * dbu),
            "own_texts": own_texts,
            "texts": texts,
            "metal": contours(layout, cell, trans, TOPMETAL2),
            "leads": contours(layout, cell, trans, TOPMETAL1),
            "vias": contours(layout, cell, trans, TOPVIA2),
        })
    return placements


def contours(layout, cell, trans, layer):
    """Hulls and holes (um) of the merged layer of cell, placed by trans."""
    import klayout.db as db

    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged().transformed(trans)
    found = []
    for polygon in region.each():
        found.append([(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()])
        for hole in range(polygon.holes()):
            found.append([(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hole(hole)])
    return found


# ---------------------------------------------------------------------------
# Plane geometry on contours
# ---------------------------------------------------------------------------

def edges(contours):
    starts = np.vstack([np.asarray(contour, dtype=float) for contour in contours])
    ends = np.vstack([np.roll(np.asarray(contour, dtype=float), -1, axis=0) for contour in contours])
    return starts, ends


def ray_crossings(contours, origin, direction):
    starts, ends = edges(contours)
    along = ends - starts
    offset = starts - origin
    cross = direction[0] * along[:, 1] - direction[1] * along[:, 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        distance = (offset[:, 0] * along[:, 1] - offset[:, 1] * along[:, 0]) / cross
        fraction = (offset[:, 0] * direction[1] - offset[:, 1] * direction[0]) / cross
    hit = (cross != 0) & (fraction >= 0) & (fraction < 1) & (distance > 0)
    return np.sort(distance[hit])


def ray_intervals(contours, origin, direction):
    """(enter, leave) distances along a ray from origin through the polygons."""
    crossings = ray_crossings(contours, origin, direction)
    if len(crossings) % 2:
        raise CouplingError(f"a cut from {tuple(origin)} leaves the metal an odd number of times")
    return crossings.reshape(-1, 2)


def inside(contours, point):
    # slanted, so the ray misses the vertices on the drawing grid
    return len(ray_crossings(contours, np.asarray(point, dtype=float), np.array([1.0, 0.2345]))) % 2 == 1


# ---------------------------------------------------------------------------
# Coil path
# ---------------------------------------------------------------------------

def lead_frame(centre, texts, cell):
    """Unit vectors right and up of the coil, with its lead ends below the centre."""
    middle = (np.asarray(texts[0]) + np.asarray(texts[1])) / 2
    down = middle - centre
    size = np.linalg.norm(down)
    if size == 0:
        raise CouplingError(f"the lead ends of {cell} sit on its centre")
    snapped = np.round(down / size)
    if np.abs(snapped).sum() != 1 or np.linalg.norm(down / size - snapped) > 1e-3:
        raise CouplingError(f"the lead ends of {cell} are not straight below, above or beside its centre")
    up = -snapped
    return np.array([up[1], -up[0]]), up


def pin_spots(texts, terminals, cell):
    spots = []
    for name in terminals:
        found = texts.get(name, [])
        if len(found) != 1:
            raise CouplingError(f"{cell} carries {len(found)} pin texts {name} on TopMetal1, not one")
        spots.append(np.asarray(found[0], dtype=float))
    return spots


def measure_rings(metal, centre, right, up, cell):
    """Centre-line distance (um) of every ring along its eight flats (ring, flat), and the ring width."""
    flats = [np.cos(angle) * right + np.sin(angle) * up for angle in np.arange(8) * np.pi / 4]

    # inner edge from the diagonal flats, clear of leads and crossings
    inner = min(ray_intervals(metal, centre + 1.234e-4 * np.array([1, 1]), flats[flat])[0, 0] for flat in (1, 3, 5, 7))
    offset = CUT_OFFSET * inner * np.tan(np.pi / 8) + 1.234e-4

    distances, widths, counts = [], [], []
    for flat, normal in enumerate(flats):
        beside = np.array([-normal[1], normal[0]])
        cuts = [ray_intervals(metal, centre + side * offset * beside, normal) for side in (-1, 1)]
        counts.append((len(cuts[0]), len(cuts[1])))
        if len(cuts[0]) != len(cuts[1]):
            raise CouplingError(f"the flat of {cell} at {45 * flat} degrees from its right crosses {len(cuts[0])} "
                                f"rings on one side and {len(cuts[1])} on the other")
        middles = [cut.mean(axis=1) for cut in cuts]
        if np.abs(middles[0] - middles[1]).max() > MATCH_TOLERANCE:
            raise CouplingError(f"the flat of {cell} at {45 * flat} degrees is not straight across its rings")
        distances.append((middles[0] + middles[1]) / 2)
        widths.append(np.concatenate([cut[:, 1] - cut[:, 0] for cut in cuts]))
    if len({count[0] for count in counts}) != 1:
        raise CouplingError(f"the eight flats of {cell} cross {', '.join(str(count[0]) for count in counts)} rings")
    turns = counts[0][0]
    if turns < 2:
        raise CouplingError(f"{cell} has {turns} TopMetal2 rings, and its leads are drawn for two or more")
    return np.array(distances).T, float(np.concatenate(widths).mean())


def octagon_corner(rings, flat):
    """Corner between a flat and the next one counterclockwise, in coil coordinates."""
    angles = np.array([flat, flat + 1]) * np.pi / 4
    matrix = np.column_stack([np.cos(angles), np.sin(angles)])
    return np.linalg.solve(matrix, rings[[flat % 8, (flat + 1) % 8]])


def half_ring(rings, side, bottom_x, top_x, upward):
    """One side of a ring between its bottom and top flats, in coil coordinates."""
    flats = [6, 7, 0, 1] if side > 0 else [5, 4, 3, 2]
    points = [np.array([bottom_x, -rings[6]])] + [octagon_corner(rings, flat) for flat in flats] + [np.array([top_x, rings[2]])]
    return points if upward else points[::-1]


def check_lead(placement, spot, other, rings, width, centre, right, up, cell, name):
    """Stop unless the lead at spot runs on TopMetal1 to the inner ring and the ring leaves it away from the gap."""
    local = lambda point: np.array([(point - centre) @ right, (point - centre) @ up])
    here, there = local(spot), local(other)
    if here[0] * there[0] >= 0 or abs(here[0] + there[0]) > MATCH_TOLERANCE:
        raise CouplingError(f"the lead ends of {cell} are not placed evenly either side of its axis")

    lead = [contour for contour in placement["leads"] if inside([contour], spot)]
    if len(lead) != 1:
        raise CouplingError(f"the pin text {name} of {cell} is on no single TopMetal1 lead")
    corners = np.array([local(np.asarray(point)) for point in lead[0]])
    lead_width = corners[:, 0].max() - corners[:, 0].min()
    reach = corners[:, 1].max()
    bottom = -rings[0, 6]
    if not bottom - width / 2 - MATCH_TOLERANCE <= reach <= bottom + width / 2 + MATCH_TOLERANCE:
        raise CouplingError(f"the lead {name} of {cell} ends at {reach:.2f} um from the centre, not on the inner ring")

    joint = [contour for contour in placement["vias"]
             if abs(local(np.mean(contour, axis=0))[0] - here[0]) < lead_width / 2
             and abs(local(np.mean(contour, axis=0))[1] - bottom) < width / 2]
    if not joint:
        raise CouplingError(f"the lead {name} of {cell} has no TopVia2 onto the inner ring")

    outside = centre + (here[0] + np.sign(here[0]) * (lead_width / 2 + width)) * right + bottom * up
    if not inside(placement["metal"], outside) or inside(placement["metal"], centre + bottom * up):
        raise CouplingError(f"the inner ring of {cell} does not leave the lead {name} away from the lead gap")
    return lead_width


def coil_path(placement, terminals):
    """Filament path (m) of a placed coil from its first terminal to its second, and its sense (+1 counterclockwise)."""
    cell = placement["cell"]
    metal = placement["metal"]
    if not metal:
        raise CouplingError(f"{cell} has no TopMetal2")
    corners = np.vstack([np.asarray(contour) for contour in metal])
    low, high = corners.min(axis=0), corners.max(axis=0)
    if abs((high - low)[0] - (high - low)[1]) > MATCH_TOLERANCE:
        raise CouplingError(f"the TopMetal2 of {cell} is {high[0] - low[0]:.2f} by {high[1] - low[1]:.2f} um, not an octagon")
    centre = (low + high) / 2

    first, second = pin_spots(placement["texts"], terminals, cell)
    right, up = lead_frame(centre, (first, second), cell)
    rings, width = measure_rings(metal, centre, right, up, cell)
    turns = len(rings)
    lead_width = [check_lead(placement, *pair, rings, width, centre, right, up, cell, name)
                  for pair, name in zip(((first, second), (second, first)), terminals)]

    # winding sense, drawn and from the placement
    side = 1 if (first - centre) @ right > 0 else -1
    own_first, own_second = pin_spots(placement["own_texts"], terminals, cell)
    own_centre = np.asarray(placement["own_centre"])
    own_right, _ = lead_frame(own_centre, (own_first, own_second), cell)
    placed = (1 if (own_first - own_centre) @ own_right > 0 else -1) * (-1 if placement["mirror"] else 1)
    if placed != side:
        raise CouplingError(f"the drawn leads of {cell} wind it the other way from its placement")

    # The path runs out from the first lead along one half of every ring and
    # back in along the other halves. A crossing is a straight 45 degree jump
    # between the ring ends, the outward one on TopMetal2 and the return one
    # on TopMetal1, whichever the kit draws where.
    first_x, second_x = (first - centre) @ right, (second - centre) @ right
    flat = lambda ring: 2 if ring % 2 == 0 else 6
    gap = lambda ring: (rings[ring + 1, flat(ring)] - rings[ring, flat(ring)]) / 2
    sides = [side * (-1) ** ring for ring in range(turns)]
    ring_bar = (width, TOPMETAL2_THICKNESS)
    via_bar = (width, width)

    points, bars = [(first_x, (first - centre) @ up, TOPMETAL1_Z)], []

    def go(plane, z, bar):
        for x, y in plane:
            points.append((x, y, z))
            bars.append(bar)

    # first lead and its via
    go([(first_x, -rings[0, 6])], TOPMETAL1_Z, (lead_width[0], TOPMETAL1_THICKNESS))
    go([(first_x, -rings[0, 6])], TOPMETAL2_Z, (lead_width[0], lead_width[0]))

    # outward halves, even rings upward
    for ring in range(turns - 1):
        entry = first_x if ring == 0 else sides[ring] * gap(ring - 1)
        leave = sides[ring] * gap(ring)
        if ring % 2 == 0:
            plane = half_ring(rings[ring], sides[ring], entry, leave, True)
        else:
            plane = half_ring(rings[ring], sides[ring], leave, entry, False)
        go(plane[1:] if ring == 0 else plane, TOPMETAL2_Z, ring_bar)

    # outer ring whole, from beside the last outward crossing
    last = turns - 1
    entry = sides[last] * gap(last - 1)
    if last % 2 == 0:
        go(half_ring(rings[last], sides[last], entry, 0.0, True), TOPMETAL2_Z, ring_bar)
        go(half_ring(rings[last], -sides[last], -entry, 0.0, False)[1:], TOPMETAL2_Z, ring_bar)
    else:
        go(half_ring(rings[last], sides[last], 0.0, entry, False), TOPMETAL2_Z, ring_bar)
        go(half_ring(rings[last], -sides[last], 0.0, -entry, True)[1:], TOPMETAL2_Z, ring_bar)

    # inward halves, each reached through a crossing on TopMetal1
    for ring in range(turns - 2, -1, -1):
        entry = -sides[ring] * gap(ring)
        leave = second_x if ring == 0 else -sides[ring] * gap(ring - 1)
        if ring % 2 == 0:
            plane = half_ring(rings[ring], -sides[ring], leave, entry, False)
        else:
            plane = half_ring(rings[ring], -sides[ring], entry, leave, True)
        go([points[-1][:2]], TOPMETAL1_Z, via_bar)
        go(plane[:1], TOPMETAL1_Z, (width, TOPMETAL1_THICKNESS))
        go(plane[:1], TOPMETAL2_Z, via_bar)
        go(plane[1:], TOPMETAL2_Z, ring_bar)

    # second lead
    go([(second_x, -rings[0, 6])], TOPMETAL1_Z, (lead_width[1], lead_width[1]))
    go([(second_x, (second - centre) @ up)], TOPMETAL1_Z, (lead_width[1], TOPMETAL1_THICKNESS))

    # coil to top cell coordinates
    local = np.array(points)
    plane = centre + local[:, :1] * right + local[:, 1:2] * up
    placed_points = np.column_stack([plane, local[:, 2]]) * 1e-6
    bars = np.array(bars) * 1e-6
    keep = np.linalg.norm(np.diff(placed_points, axis=0), axis=1) > 1e-12
    placed_points = placed_points[np.concatenate([[True], keep])]
    bars = bars[keep]
    return Path(placed_points, bars[:, 0], bars[:, 1]), side


# ---------------------------------------------------------------------------
# Whole GDS
# ---------------------------------------------------------------------------

def couplings(gds, top, terminals=TERMINALS):
    """Own inductance (H) of every coil in terminals and M (H) of every pair, signed for first to second terminal."""
    placements = read_placements(gds, top, set(terminals))
    names = [placement["cell"] for placement in placements]
    for name in terminals:
        if names.count(name) != 1:
            raise CouplingError(f"{top} in {gds} places {name} {names.count(name)} times, not once")

    paths = {placement["cell"]: coil_path(placement, terminals[placement["cell"]])[0] for placement in placements}
    order = list(terminals)
    own = {name: path_inductance(*paths[name]) for name in order}
    mutual = {(order[one], order[two]): path_mutual(paths[order[one]].points, paths[order[two]].points)
              for one in range(len(order)) for two in range(one + 1, len(order))}
    return own, mutual


def main(gds, top):
    own, mutual = couplings(gds, top)
    for name, value in own.items():
        print(f"{name:<10}         L = {value * 1e9:9.4f} nH")
    for (one, two), value in mutual.items():
        factor = value / np.sqrt(own[one] * own[two])
        print(f"{one:<8} {two:<8}  M = {value * 1e12:9.3f} pH   k = {factor:+.5f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: coupling.py GDS TOPCELL")
    try:
        main(*sys.argv[1:])
    except CouplingError as error:
        sys.exit(f"coupling.py: {error}")
