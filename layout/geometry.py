import math

import klayout.db as db

SAMPLE = 100  # nm


def latchup_distance(activ, psd, nwell):
    """Worst distance in nm from any point of an N+ area outside NWell to a substrate tie (P+ outside NWell).
    Points are sampled on a 100 nm grid inside each N+ area and at its corners.
    Regions are in nm. Raises ValueError when there is N+ but no tie."""
    n_plus = ((activ - psd) - nwell).merged()
    ties = [(polygon, polygon.bbox(), list(polygon.each_edge())) for polygon in ((activ & psd) - nwell).merged().each()]
    if n_plus.is_empty():
        return 0
    if not ties:
        raise ValueError("there is N+ outside NWell but no substrate tie")
    worst = 0
    for polygon in n_plus.each():
        box = polygon.bbox()
        points = list(polygon.each_point_hull())
        points += [db.Point(x, y) for x in range(box.left, box.right + 1, SAMPLE)
                   for y in range(box.bottom, box.top + 1, SAMPLE) if polygon.inside(db.Point(x, y))]
        for point in points:
            best = math.inf
            for tie, tie_box, edges in ties:
                reach = max(tie_box.left - point.x, point.x - tie_box.right, tie_box.bottom - point.y, point.y - tie_box.top, 0)
                if reach >= best:
                    continue
                if tie.inside(point):
                    best = 0
                    break
                best = min(best, min(edge.euclidian_distance(point) for edge in edges))
            worst = max(worst, best)
    return worst


def wide_space(metal, width, run, reach=2000):
    """Smallest space in nm beside a line wider than width, over a parallel run above run, within reach; None if none.
    A two-layer separation check misses two wide lines that face each other, so every space with
    enough run is found first and kept when either of its edges bounds a wide part."""
    metal = metal.merged()
    wide = metal.sized(-(width // 2)).sized(width // 2) & metal
    if wide.is_empty():
        return None
    smallest = None
    for pair in metal.space_check(reach, False, db.Region.Euclidian, None, run + 1, None).each():
        if smallest is not None and pair.distance() >= smallest:
            continue
        for edge in (pair.first, pair.second):
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            if not wide.interacting(db.Region(db.Box(middle, middle).enlarged(2, 2))).is_empty():
                smallest = pair.distance()
                break
    return smallest
