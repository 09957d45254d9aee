# Two kit rules the DRC deck passes over
# The kit's deck, as the sign-off runs it, reported no M5.f pair for two 13 um plates 0.3 um apart
# over 13 um, and no TV1.c for a TopVia1 with no Metal5 under it. This check reads the drawn core
# for those two rules only, on every metal and via they apply to.
import sys

import klayout.db as db

# Kit rules Mn.f and M1.f in um
WIDE, RUN, SPACE = 10.0, 10.0, 0.6
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0)}
WIDE_RULES = [(f"M{n}.f", f"Metal{n}") for n in range(1, 6)]
# Enclosure rules whose deck check skips a via outside its metal
VIA_RULES = [("V1.c", "Via1", (19, 0), "Metal1"), ("V2.c", "Via2", (29, 0), "Metal2"),
             ("V3.c", "Via3", (49, 0), "Metal3"), ("V4.c", "Via4", (66, 0), "Metal4"),
             ("TV1.c", "TopVia1", (125, 0), "Metal5"), ("TV1.d", "TopVia1", (125, 0), "TopMetal1")]


def um(value):
    return int(round(value * 1000))


def regions(layout, cell):
    """Merged shapes of each layer, read once."""
    cache = {}

    def region(layer):
        if layer not in cache:
            cache[layer] = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        return cache[layer]
    return region


def places(points):
    text = ", ".join(f"({x:g}, {y:g})" for x, y in points[:3])
    return text + (f" and {len(points) - 3} more" if len(points) > 3 else "")


def check(path):
    """Misses of each rule as (rule, text, [(x, y)]), the places in the top cell's um."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"rules: {path} has {len(tops)} top cells")
    cell = tops[0]
    region = regions(layout, cell)
    misses = []
    for rule, metal in WIDE_RULES:
        shapes = region(METALS[metal])
        wide = shapes.sized(-um(WIDE / 2)).sized(um(WIDE / 2))
        pairs = shapes.space_check(um(SPACE), False, db.Metrics.Euclidian, None, um(RUN) + 1, None)
        found = []
        for pair in pairs.each():
            if not db.Edges([pair.first, pair.second]).interacting(wide).is_empty():
                centre = pair.bbox().center()
                found.append((round(centre.x / 1000, 3), round(centre.y / 1000, 3)))
        text = f"Min. space beside a line wider than {WIDE} um, over a run of more than {RUN} um, is {SPACE} um"
        misses.append((rule, text, sorted(found)))
    for rule, via, layer, metal in VIA_RULES:
        outside = region(layer).not_inside(region(METALS[metal]))
        found = [(round(p.bbox().center().x / 1000, 3), round(p.bbox().center().y / 1000, 3)) for p in outside.each()]
        misses.append((rule, f"The whole {via} must lie inside {metal}", sorted(found)))
    return cell.name, misses


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: rules.py LAYOUT.gds")
    name, misses = check(argv[1])
    failed = 0
    for rule, text, found in misses:
        if found:
            failed += 1
            print(f"FAIL {name}/{rule}: {len(found)} of '{text}' at {places(found)}")
        else:
            print(f"pass {name}/{rule}: '{text}'")
    print(f"rules: {len(misses) - failed} of {len(misses)} rules passed on {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
