import math

import pya

from legrid.checks import Result, microns, place

# the disc is inscribed to within 0.5 nm of the circle, so a distance is exact to about 1 nm
SAGITTA = 0.5


def disc(radius):
    count = max(8, math.ceil(math.pi / math.acos(1 - SAGITTA / radius))) if radius > SAGITTA else 8
    points = [pya.Point(round(radius * math.cos(2 * math.pi * step / count)),
                        round(radius * math.sin(2 * math.pi * step / count)))
              for step in range(count)]
    return pya.Polygon(points)


def uncovered(active, ties, radius):
    if radius == 0:
        return active - ties

    # summing convex pieces one at a time is about ten times faster than Region.minkowski_sum
    grown = pya.Region()
    shape = disc(radius)
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            grown.insert(pya.Polygon(piece).minkowski_sum(shape, False))
    return active - grown


def farthest(active, ties):
    """Largest distance in nm from any point of active to the ties, and the part that is that far."""
    box = (active + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    if uncovered(active, ties, low).is_empty():
        return 0, active.bbox()
    while not uncovered(active, ties, high).is_empty():
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(active, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    parts = uncovered(active, ties, low).each()
    return high, min(parts, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)).bbox()


def check(shapes):
    if shapes.unfit:
        return Result("LU.b", False, [shapes.unfit])
    limit = shapes.rule("LU_b")
    activ, psd, nwell = shapes["Activ"], shapes["pSD"], shapes["NWell"]
    active = ((activ - psd) - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    if active.is_empty():
        return Result("LU.b", True, ["no N+ active outside NWell, so no distance applies"])
    if ties.is_empty():
        return Result("LU.b", False, [f"no substrate tie for the N+ active at {place(active.bbox())}"])
    distance, where = farthest(active, ties)
    passed = distance <= limit
    return Result("LU.b", passed, [f"worst distance from N+ active to a substrate tie {microns(distance)} um "
                                   f"(limit {microns(limit)} um) at {place(where)}"])
