#!/usr/bin/env python3
# LU.b substrate tie distance

import sys

import klayout.db as db
import numpy

from layout_input import ACTIV, CONT, METAL1, NWELL, PSD, region, run, say, to_dbu, um

TOOL = "latchup"
ABOUT = """LU.b: every point of N+ Activ outside NWell must lie within 20 um of a p+ substrate tie.

A tie is a p+ substrate area (Activ with pSD, outside NWell) with a contact and Metal1: it must cover a
contact that lies inside Metal1. p+ Activ without a contact, or with contacts that Metal1 does not cover,
is not a tie."""
LIMIT_UM = 20.0
# Stop refining once the bounds on a piece's worst distance are this close, in database units.
TOLERANCE = 0.5
# corner and edge distances held at once
CHUNK = 4_000_000


def segment_distances(points, edges):
    # distance of every point (N, 2) to every edge (E, 4), as (N, E)
    start = edges[None, :, 0:2]
    along = edges[None, :, 2:4] - start
    length = numpy.maximum((along ** 2).sum(axis=2), 1e-12)
    offset = points[:, None, :] - start
    share = numpy.clip((offset * along).sum(axis=2) / length, 0.0, 1.0)
    nearest = start + share[:, :, None] * along
    return numpy.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2))


def bounds(boxes, edges):
    # Distance to a segment is convex, so over a box it peaks at a corner and the corners bound the box.
    corners = numpy.stack([
        boxes[:, [0, 1]], boxes[:, [2, 1]], boxes[:, [0, 3]], boxes[:, [2, 3]],
    ], axis=1)
    lower, upper, where = [], [], []

    # take the boxes in chunks to bound the memory of the distance table
    step = max(1, CHUNK // (4 * len(edges)))
    for first in range(0, len(boxes), step):
        chunk = corners[first:first + step]
        distances = segment_distances(chunk.reshape(-1, 2), edges).reshape(len(chunk), 4, len(edges))
        nearest = distances.min(axis=2)
        lower.append(nearest.max(axis=1))
        upper.append(distances.max(axis=1).min(axis=1))
        where.append(chunk[numpy.arange(len(chunk)), nearest.argmax(axis=1)])
    return numpy.concatenate(lower), numpy.concatenate(upper), numpy.concatenate(where)


def worst_distance(polygon, edges):
    # Split into rectangles. A non-Manhattan piece is replaced by its bounding box, which can only overstate.
    boxes = numpy.array([
        [piece.bbox().left, piece.bbox().bottom, piece.bbox().right, piece.bbox().top]
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
    ], dtype=float)

    # refine the boxes whose bound still passes the best corner found
    best, best_point = -1.0, None
    while len(boxes):
        lower, upper, points = bounds(boxes, edges)
        index = int(lower.argmax())
        if lower[index] > best:
            best, best_point = float(lower[index]), points[index]
        boxes = boxes[upper > best + TOLERANCE]
        if not len(boxes):
            break

        # Halve each box across x or y, whichever leaves fewer children to refine (then the smaller bound,
        # then the longer side), because a ridge between two parallel tie edges would otherwise be refined
        # along its whole length.
        middle_x = (boxes[:, 0] + boxes[:, 2]) / 2
        middle_y = (boxes[:, 1] + boxes[:, 3]) / 2
        halves = numpy.concatenate([
            numpy.stack([boxes[:, 0], boxes[:, 1], middle_x, boxes[:, 3]], axis=1),
            numpy.stack([middle_x, boxes[:, 1], boxes[:, 2], boxes[:, 3]], axis=1),
            numpy.stack([boxes[:, 0], boxes[:, 1], boxes[:, 2], middle_y], axis=1),
            numpy.stack([boxes[:, 0], middle_y, boxes[:, 2], boxes[:, 3]], axis=1),
        ])
        _, half_upper, _ = bounds(halves, edges)
        count = len(boxes)
        open_half = (half_upper > best + TOLERANCE).reshape(4, count)
        survivors_x = open_half[0].astype(int) + open_half[1]
        survivors_y = open_half[2].astype(int) + open_half[3]
        parts = half_upper.reshape(4, count)
        across_x = numpy.maximum(parts[0], parts[1])
        across_y = numpy.maximum(parts[2], parts[3])
        wider = (boxes[:, 2] - boxes[:, 0]) >= (boxes[:, 3] - boxes[:, 1])
        split_x = (survivors_x < survivors_y) | (
            (survivors_x == survivors_y) & ((across_x < across_y) | ((across_x == across_y) & wider))
        )
        boxes = numpy.concatenate([
            halves[:count][split_x], halves[count:2 * count][split_x],
            halves[2 * count:3 * count][~split_x], halves[3 * count:][~split_x],
        ])
    return best, best_point


def check(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    metal1 = region(layout, cell, METAL1)

    # LU.b is read as every point of N+ Activ, where the kit deck flags only a shape that is wholly
    # out of reach, and a tie must carry a contact under Metal1, as a guard ring must, where the kit deck
    # takes any p+ Activ in PWell.
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).covering(cont.inside(metal1))
    say(TOOL, f"found {nplus.count()} N+ Activ shapes outside NWell and {ties.count()} contacted p+ substrate ties "
              f"(a contact under Metal1)")
    if nplus.is_empty():
        say(TOOL, "no N+ Activ outside NWell, nothing to check")
        return True
    if ties.is_empty():
        say(TOOL, f"no contacted p+ substrate tie (a contact under Metal1), so every N+ Activ shape breaks "
                  f"LU.b ({LIMIT_UM:g} um)")
        return False

    # measure every N+ shape against the tie edges
    edges = numpy.array([[edge.x1, edge.y1, edge.x2, edge.y2] for edge in ties.edges().each()], dtype=float)
    limit = to_dbu(layout, LIMIT_UM)
    results = [worst_distance(polygon, edges) + (polygon,) for polygon in nplus.each()]
    distance, point, polygon = max(results, key=lambda result: result[0])
    place = f"({um(layout, point[0])}, {um(layout, point[1])}) um"
    say(TOOL, f"worst N+ Activ point is {um(layout, distance)} um from a tie, at {place} (limit {LIMIT_UM:g} um)")

    # A point at exactly 20 um passes, because the kit deck's grown tie then touches the shape.
    beyond = [result for result in results if result[0] > limit]
    for distance, point, polygon in beyond:
        box = polygon.bbox()
        say(
            TOOL,
            f"LU.b broken: N+ Activ {um(layout, box.left)},{um(layout, box.bottom)} to "
            f"{um(layout, box.right)},{um(layout, box.top)} um reaches {um(layout, distance)} um from a tie",
        )
    return not beyond


if __name__ == "__main__":
    sys.exit(run(TOOL, check, sys.argv[1:], ABOUT))
