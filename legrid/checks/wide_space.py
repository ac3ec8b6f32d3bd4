import pya

from legrid.checks import Result, microns, place

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# TM2.bR (space, width, run in nm) is in the kit's DRC table but not in the PyCell table that Tech reads
TOPMETAL2_WIDE = (5000, 5000, 50000)

# spaces up to this many times the rule are measured, so a passing layer still reports its smallest space
WINDOW = 4


def rules(shapes):
    """(name, layer, space, width, run) for every wide-metal rule, in nm."""
    found = []
    for level, layer in enumerate(METALS, start=1):
        prefix = "M1" if level == 1 else "Mn"
        for letter in ("e", "f"):
            found.append((f"M{level}.{letter}", layer, shapes.rule(f"{prefix}_{letter}"),
                          shapes.rule(f"{prefix}_{letter}_w"), shapes.rule(f"{prefix}_{letter}_cr")))
    found.append(("TM2.bR", "TopMetal2") + TOPMETAL2_WIDE)
    return found


def spaces(metal, space, width, run):
    """Edge pairs up to WINDOW times the rule apart between metal and the parts of it wider than width."""
    wide = metal.sized(-(width // 2)).sized(width // 2)
    if wide.is_empty():
        return None
    # Euclidian with a least projection, as the kit's deck has it: the Projection metric drops the space across
    # a notch between a wide arm and a narrow arm of one polygon. The separation check finds no pair between two
    # shapes that are both wide, so the wide part's own spaces are added.
    beside = metal.separation_check(wide, WINDOW * space, False, pya.Region.Euclidian, None, run + 1, None)
    between = wide.space_check(WINDOW * space, False, pya.Region.Euclidian, None, run + 1, None)
    return beside + between


def check(shapes):
    if shapes.unfit:
        return Result("wide-metal spacing", False, [shapes.unfit])
    lines, passed = [], True
    for name, layer, space, width, run in rules(shapes):
        pairs = spaces(shapes[layer], space, width, run)
        limit = f"(limit {microns(space)} um beside {layer} over {microns(width)} um wide, run over {microns(run)} um)"
        if pairs is None:
            lines.append(f"{name}: no {layer} over {microns(width)} um wide {limit}")
            continue
        if pairs.is_empty():
            lines.append(f"{name}: no space under {microns(WINDOW * space)} um beside wide {layer} {limit}")
            continue
        least = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
        if least.distance() < space:
            passed = False
        lines.append(f"{name}: smallest space {microns(least.distance())} um {limit} at {place(least.bbox())}")
    return Result("wide-metal spacing", passed, lines)
