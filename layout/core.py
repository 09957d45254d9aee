# Core layout writer
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Layers
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
LABEL = 25

# Wire and device sizes in um
WIRE = 0.3
PITCH = 0.6
VIA = 0.19
PAD = 0.4
SEGMENT = {"w": "0.5u", "l": "8.48u", "b": "0"}
CELL = 11.8
TRIM_CELL = 3.64  # spans 16.5% each way of code 16 despite the wiring on Csc
DUMMY = 3.0
CELL_GAP = 2.2
ROW_GAP = 0.6  # M5 between plate rows, M5.f beside plates over 10 um wide
RESISTOR_PITCH = 0.7

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ellwake_core")
half = layout.create_cell("ellwake_core_half")
variants = {}


def nm(value):
    return int(round(value * 200)) * 5


def layer(name, purpose=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if purpose is None else purpose)


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, metal, y, x0, x1, width=WIRE):
    rect(cell, METAL[metal], min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(cell, metal, x, y0, y1, width=WIRE):
    rect(cell, METAL[metal], x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def stack(cell, x, y, low, high, bare=()):
    """Vias from one metal up to another, with a pad on each metal they pass but those a wire already covers."""
    for metal in range(low, high):
        square(cell, f"Via{metal}", x, y, VIA)
    for metal in range(low, high + 1):
        if metal not in bare:
            square(cell, METAL[metal], x, y, PAD)


def place(cell, device, params, x, y):
    """One kit PCell variant for each set of parameters, placed with its origin at x, y."""
    key = (device, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(device, "SG13_dev", dict(params))
    cell.insert(db.CellInstArray(variants[key].cell_index(), db.Trans(db.Point(nm(x), nm(y)))))
    return variants[key]


def spread(counts):
    """Order of groups that keeps each group's share even along the sequence."""
    total = sum(counts.values())
    placed, order = {key: 0 for key in counts}, []
    for index in range(total):
        key = max(counts, key=lambda k: (counts[k] * (index + 1) / total - placed[k], -list(counts).index(k)))
        placed[key] += 1
        order.append(key)
    return order


class Block:
    """A subcell with the pins it leaves for the spine: (net, x, y, layer that arrives)."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []


# Capacitor arrays
def capacitor_array(name, size, grid, groups, pitch_x, pitch_y, row_tracks, order):
    """Cells of one size on a grid, a ring of dummies, tracks along each row and M4 collectors on the right.
    grid[row][column] names a group, groups[group] gives its top plate net and its bottom plate net.
    row_tracks(groups) gives {net: (y, metal, width)}."""
    block = Block(name)
    cell = block.cell
    rows, columns = len(grid), len(grid[0])
    tracks = {}
    for row in range(rows):
        used = [groups[key] for key in grid[row] if key != "dummy"]
        for net, (y, metal, width) in row_tracks(used).items():
            tracks[row, net] = (row * pitch_y + y, metal, width)

    # Active cells
    for row in range(rows):
        for column in range(columns):
            key = grid[row][column]
            x, y = column * pitch_x, row * pitch_y
            place(cell, "cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
            top_net, bottom = groups[key] if key != "dummy" else ("vss", "vss")
            stack(cell, x + size / 2, tracks[row, bottom][0], 3, 5)
            # top plate out to the gap, then down to its track, or for a dummy onto its own bottom plate
            yt = tracks[row, top_net][0] if key != "dummy" else y + size / 2
            xc = x + size + 0.6 + 0.3 + 0.31
            rect(cell, "TopMetal1", x + size - 1.0, yt - 0.82, xc + 0.63, yt + 0.82)
            square(cell, "TopVia1", xc, yt, 0.42)
            square(cell, "Metal5", xc, yt, 0.62)
            if key == "dummy":
                rect(cell, "Metal5", x + size, yt - 0.31, xc, yt + 0.31)
            else:
                stack(cell, xc, yt, 3, 5, bare=(3,))

    # Ring of dummies, both plates on vss, each tied through its own top via outside the MIM
    left, right = -1.8 - DUMMY / 2, columns * pitch_x + DUMMY / 2
    bottom, top_y = -1.8 - DUMMY / 2, (rows - 1) * pitch_y + size + 1.8 + DUMMY / 2
    ring = []
    for row in range(rows):
        y = row * pitch_y + size / 2
        ring += [(left, y, DUMMY, size, -1, 0, tracks[row, "vss"][0]), (right, y, DUMMY, size, 1, 0, tracks[row, "vss"][0])]
    for y, direction in ((bottom, -1), (top_y, 1)):
        for column in range(columns):
            ring.append((column * pitch_x + size / 2, y, size, DUMMY, 0, direction, y))
        ring += [(left, y, DUMMY, DUMMY, -1, 0, y), (right, y, DUMMY, DUMMY, 1, 0, y)]
        tracks["ring", y] = (y, 3, WIRE)
    for x, y, width, height, dx, dy, yv in ring:
        place(cell, "cmim", {"w": f"{width:g}u", "l": f"{height:g}u"}, x - width / 2, y - height / 2)
        ex, ey = x + dx * (width / 2 + 1.3), y + dy * (height / 2 + 1.3)
        rect(cell, "Metal5", x - 0.31 * (dx == 0), y - 0.31 * (dy == 0), ex + 0.31 * (dx or 1), ey + 0.31 * (dy or 1))
        rect(cell, "TopMetal1", x - 0.82 * (dx == 0), y - 0.82 * (dy == 0), ex + 0.82 * (dx or 1), ey + 0.82 * (dy or 1))
        square(cell, "TopVia1", ex, ey, 0.42)
        stack(cell, x, yv, 3, 5)

    # Collectors beyond the right ring, one M4 line per net in the order given, vss shields between
    # sensitive nets. Each track starts at the first cell that uses it.
    net_of = lambda row, name: "vss" if row == "ring" else name.split("/")[0]
    nets = [net for net in order if any(net_of(row, name) == net for row, name in tracks)]
    x0 = right + DUMMY / 2 + 1.3 + 0.82 + 1.0
    places = [(net, x0 + PITCH * k) for k, net in enumerate(nets)]
    collector = dict(places)
    shields = [x for net, x in places if net == "vss"]
    ytop = top_y + DUMMY / 2 + 2.2
    for (row, name), (y, metal, width) in tracks.items():
        net = net_of(row, name)
        users = [column * pitch_x for column in range(columns) if row != "ring" and name in groups.get(grid[row][column], ())]
        start = left - DUMMY / 2 if net == "vss" or not users else min(users)
        hwire(cell, metal, y, start, collector[net] + 0.15, width)
        for x in ([collector[net]] if net != "vss" else shields):
            stack(cell, x, y, metal, 4, bare=(metal, 4))
    for net, x in places:
        low = min(y for (row, name), (y, metal, width) in tracks.items() if net_of(row, name) == net)
        vwire(cell, 4, x, low, ytop)
        block.pins.append((net, x, ytop, 4))
    block.left, block.right = left - DUMMY / 2 - 2.2, x0 + PITCH * len(places)
    block.bottom, block.top = bottom - DUMMY / 2 - 2.2, ytop
    return block


def integrator_tracks(used):
    """Tracks in a fixed order through each integrator's plates, vss on the outside of each virtual ground.
    Top plate nets land in the slots the top metal tab reaches."""
    present = {net for pair in used for net in pair}
    sequence = [net for net in ["vss", "vg1p", "out1p", "out2p", "vg2p", "vss/2"] if net.startswith("vss") or net in present]
    return {net: (0.6 + PITCH * k, 3, WIRE) for k, net in enumerate(sequence)}


def centroid_grid(rows, columns, singles, pairs):
    """Point-symmetric map: singles are (group, partner) pairs of lone cells nearest the centre,
    pairs holds the number of mirrored pairs of each group, handed out evenly from the centre outwards.
    A cell that is its own mirror, the centre of an odd grid, stays a dummy."""
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    mirror = lambda rc: (rows - 1 - rc[0], columns - 1 - rc[1])
    seen, halves = set(), []
    for rc in sorted(cells, key=lambda rc: ((rc[0] - (rows - 1) / 2) ** 2 + (rc[1] - (columns - 1) / 2) ** 2, rc)):
        if rc not in seen and rc != mirror(rc):
            seen |= {rc, mirror(rc)}
            halves.append(rc)
    grid = [[None] * columns for _ in range(rows)]
    for (first, second), rc in zip(singles, halves):
        grid[rc[0]][rc[1]], grid[mirror(rc)[0]][mirror(rc)[1]] = first, second
    for key, rc in zip(spread(pairs), halves[len(singles):]):
        grid[rc[0]][rc[1]] = grid[mirror(rc)[0]][mirror(rc)[1]] = key
    return [[key or "dummy" for key in row] for row in grid]


# Csc array
# The fixed cells' bottom plates abut, all on vss. Rows of trim cells sit 1.8 um apart, since the coupling
# between two bottom plates of different bits changes the step with the code.
BIG_PITCH = CELL + 1.4
SMALL_PITCH_X = BIG_PITCH / 2
SMALL_PITCH_Y = TRIM_CELL + 3.0
SMALL_OFFSET = (CELL - SMALL_PITCH_X - TRIM_CELL) / 2
STRAP = 1.64
MIDDLE = TRIM_CELL / 2
ISLAND_X, ISLAND_Y = TRIM_CELL + 1.18, 1.28


def trim_switches(cell, x, y, y_trim, y_short, y_vss):
    """The switch pair under one trim cell: Mtrim from the bottom plate to vss, Mshort from it to the top plate.
    Their shared drain rises in one via stack to the cell's bottom plate, and Mshort's source runs in M1 to
    the cell's own stack down from the top plate."""
    xa, xb, yd = x + 0.3, x + 1.7, y + 1.0
    for device, gate_y in ((xa, y_trim), (xb, y_short)):
        place(cell, "nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}, device, yd)
        gx = device + 0.435
        rect(cell, "GatPoly", gx - 0.065, y + 0.65, gx + 0.065, yd - 0.1)
        rect(cell, "GatPoly", gx - 0.15, y + 0.35, gx + 0.15, y + 0.65)
        square(cell, "Cont", gx, y + 0.5, 0.16)
        square(cell, "Metal1", gx, y + 0.5, 0.3)
        vwire(cell, 1, gx, y + 0.5, gate_y, 0.2)
        stack(cell, gx, gate_y, 1, 2, bare=(2,))
    # shared drain up to the bottom plate
    rect(cell, "Metal1", xa + 0.64, yd + 0.02, xb + 0.23, yd + 0.28)
    middle = (xa + 0.72 + xb + 0.15) / 2
    vwire(cell, 1, middle, yd + 0.15, y + 3.0, 0.2)
    stack(cell, middle, y + 3.0, 1, 5)
    # sources to vss and to the top plate's stack
    vwire(cell, 1, xa + 0.15, yd + 0.15, y_vss, 0.2)
    hwire(cell, 1, yd + 0.15, xb + 0.72, x + ISLAND_X, 0.2)


def plate_drop(cell, x, y, low):
    """Top plate of the cell at x, y down from its strap: a TopMetal1 tab over a top via beside the cell,
    then vias to the given metal."""
    xi, yi = x + ISLAND_X, y + ISLAND_Y
    rect(cell, "TopMetal1", x + MIDDLE, y + 0.46, xi + 0.63, y + 0.46 + STRAP)
    square(cell, "TopVia1", xi, yi, 0.42)
    square(cell, "Metal5", xi, yi, 0.62)
    if low < 5:
        stack(cell, xi, yi, low, 5)


def csc_array(name):
    """One side's Csc. Two big columns hold the fixed cells, and under them four columns of trim-size cells
    sit in rows of one bit (bits 0 and 1 share the bottom row). Every column's top plates share a TopMetal1
    strap, and the phase switches sit above the array. Each trim cell drops from its strap to its own switch
    pair in one short via stack beside the cell. The gate lines and vss rows run on to the centre line,
    where the other side's mirror image joins them."""
    block = Block(name)
    cell = block.cell
    block.labels = []
    # Keep the bit 4 rows together. A lower bit's cell beside a bit 4 cell takes twice their coupling
    # from the span above code 16.
    bits = [2, 3, 3, 4, 4, 4, 4]
    small = [[1, 0, None, 1]] + [[bit] * 4 for bit in bits] + [["fixed", "spare", "spare", "fixed"]]
    rows = len(small)
    big_x = [0.0, BIG_PITCH]
    column_x = [big_x[k // 2] + SMALL_OFFSET + k % 2 * SMALL_PITCH_X for k in range(4)]
    edge = big_x[1] + CELL
    big_y = [(rows - 1) * SMALL_PITCH_Y + TRIM_CELL + 2.24 + BIG_PITCH * row for row in range(3)]
    top_mim = big_y[-1] + CELL
    lines = {0: (-0.35, 0.25), 1: (-0.95, -1.55)}
    collectors = {net: edge + 3.2 + PITCH * k for k, net in enumerate(f"{name}{bit}" for bit in range(5) for name in ("trim", "trimn"))}
    left_x, centre = -3.3, edge + 10.1
    block.centre = centre

    # Trim-size cells, their switches, gate lines and vss rows
    reach = {}
    for row, keys in enumerate(small):
        y = row * SMALL_PITCH_Y
        y_vss = y + TRIM_CELL + 0.26
        users = {}
        for k, key in enumerate(keys):
            x = column_x[k]
            place(cell, "cmim", {"w": f"{TRIM_CELL}u", "l": f"{TRIM_CELL}u"}, x, y)
            if isinstance(key, int):
                y_trim, y_short = (y + offset for offset in lines.get(key, lines[0]))
                trim_switches(cell, x, y, y_trim, y_short, y_vss)
                plate_drop(cell, x, y, 1)
                users.setdefault(key, []).append(x)
            elif key == "spare":
                # spare cell, both plates on the column's strap
                plate_drop(cell, x, y, 5)
                rect(cell, "Metal5", x + TRIM_CELL, y + ISLAND_Y - 0.31, x + ISLAND_X, y + ISLAND_Y + 0.31)
            else:
                stack(cell, x + MIDDLE, y_vss, 1, 5, bare=(1,))
            if key is None:
                # dummy, top plate onto its own bottom plate
                plate_drop(cell, x, y, 5)
                rect(cell, "Metal5", x + TRIM_CELL, y + ISLAND_Y - 0.31, x + ISLAND_X, y + ISLAND_Y + 0.31)
        for bit, xs in users.items():
            for net, offset in zip((f"trim{bit}", f"trimn{bit}"), lines.get(bit, lines[0])):
                hwire(cell, 2, y + offset, min(xs) + 0.3, centre - WIRE / 2)
                reach.setdefault(net, []).append(y + offset)
        # vss in M1, whose fringe to the bottom plates above is less than M3's
        hwire(cell, 1, y_vss, left_x, centre - WIRE / 2)
        stack(cell, left_x, y_vss, 1, 5, bare=(1,))
        # substrate ties under both side dummies and between the big columns
        for x in (left_x, column_x[1] + ISLAND_X, edge + 3.5):
            place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, y_vss - 1.4)
            vwire(cell, 1, x, y_vss - 1.01, y_vss)

    # Collectors join the rows of each bit under the inner dummy
    for net, ys in reach.items():
        block.labels.append((net, centre - 0.3, min(ys), 2))
        if len(ys) > 1:
            vwire(cell, 4, collectors[net], min(ys), max(ys))
            for y in ys:
                stack(cell, collectors[net], y, 2, 4, bare=(2, 4))

    # Straps over each trim-size column, up to a bar under its big column
    for k in range(4):
        active = [row for row in range(rows) if small[row][k] is not None]
        rect(cell, "TopMetal1", column_x[k] + MIDDLE - STRAP / 2, active[0] * SMALL_PITCH_Y + 0.46,
             column_x[k] + MIDDLE + STRAP / 2, big_y[0] + 0.5)
    for column in range(2):
        rect(cell, "TopMetal1", column_x[2 * column] + MIDDLE - STRAP / 2, big_y[0] - 1.06,
             column_x[2 * column + 1] + MIDDLE + STRAP / 2, big_y[0] - 1.06 + STRAP)

    # Fixed cells, their bottom plates one vss sheet with the side dummies
    for x in big_x:
        for y in big_y:
            place(cell, "cmim", {"w": f"{CELL}u", "l": f"{CELL}u"}, x, y)
        rect(cell, "TopMetal1", x + CELL / 2 - STRAP / 2, big_y[0] + 1.0, x + CELL / 2 + STRAP / 2, big_y[-1] + CELL - 1.0)
    for y in big_y:
        rect(cell, "TopMetal1", big_x[0] + CELL - 0.5, y + CELL / 2 - STRAP / 2, big_x[1] + 0.5, y + CELL / 2 + STRAP / 2)
    rect(cell, "Metal5", -1.8, big_y[0] - 0.6, edge + 2.6, top_mim + 0.6)

    # Phase switches above the fixed cells, the drains on a TopMetal1 run from the first column
    y_switch = top_mim + 0.8
    devices = [("Msamplep", "cscp", "phi1r", "samplep", 1, 1), ("Mdumpp", "cscp", "phi2r", "vgmp", 1, 1)]
    row = switch_row("csc_switches", devices, [])
    cell.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(db.Point(0, nm(y_switch)))))
    drains = [x for net, x, y, metal in row.pins if net == "cscp"]
    y_drain = y_switch + [y for net, x, y, metal in row.pins if net == "cscp"][0]
    exit_x = CELL / 2
    for x in drains:
        stack(cell, x, y_drain, 4, 5, bare=(4,))
        square(cell, "Metal5", x, y_drain, 0.62)
        square(cell, "TopVia1", x, y_drain, 0.42)
    rect(cell, "TopMetal1", min(drains + [exit_x]) - 0.82, y_drain - 0.82, max(drains + [exit_x]) + 0.82, y_drain + 0.82)
    rect(cell, "TopMetal1", exit_x - STRAP / 2, top_mim - 1.0, exit_x + STRAP / 2, y_drain)
    block.pins += [(net, x, y + y_switch, metal) for net, x, y, metal in row.pins if net != "cscp"]
    top_ring = y_drain + 0.82 + 2.0

    # Ring of dummies, both plates on vss: long strips, each tied through one top via outside its MIM.
    # The inner strip covers the collectors.
    bottom_ring = -2.9 - 4.6 - 3.0
    strips = [(-4.8, bottom_ring, -1.8, top_ring + 3.0, -1), (edge + 2.6, bottom_ring, edge + 9.2, top_ring + 3.0, -1),
              (0.3, bottom_ring, edge - 0.3, bottom_ring + 3.0, -1), (0.3, top_ring, edge - 0.3, top_ring + 3.0, 1)]
    for x0, y0, x1, y1, dy in strips:
        place(cell, "cmim", {"w": f"{x1 - x0:.2f}u", "l": f"{y1 - y0:.2f}u"}, x0, y0)
        edge_y = y0 if dy < 0 else y1
        x, y = (x0 + x1) / 2, edge_y + dy * 1.3
        rect(cell, "Metal5", x - 0.31, edge_y, x + 0.31, y + 0.31 * dy)
        rect(cell, "TopMetal1", x - 0.82, y + 0.82 * dy, x + 0.82, edge_y - dy * 1.0)
        square(cell, "TopVia1", x, y, 0.42)
    for x0, x1 in ((-1.2, 0.9), (edge - 0.9, edge + 3.2)):
        for y0 in (bottom_ring, top_ring):
            rect(cell, "Metal5", x0, y0 - 0.6, x1, y0 + 3.6)

    # vss from the outer dummy, pins above the top dummy
    y_top = top_ring + 3.0 + 2.4
    stack(cell, left_x, top_ring + 1.5, 4, 5)
    vwire(cell, 4, left_x, top_ring + 1.5, y_top)
    block.pins.append(("vss", left_x, y_top, 4))
    block.left, block.right = -5.6, centre
    block.bottom, block.top = bottom_ring - 2.4, y_top
    return block


# Resistor arrays
def resistor_array(name, strings, order):
    """Unit segments side by side in the given order, two shorted dummies at each end.
    Each string runs through its segments left to right, linked alternately at the top and the bottom
    on an M2 track of its own, and its ends leave downwards in M1 for the spine."""
    block = Block(name)
    cell = block.cell
    order = ["dummy"] * 2 + list(order) + ["dummy"] * 2
    index = {key: k for k, key in enumerate(strings)}
    up, down = 9.09 + 0.4, -0.61 - 0.4
    top_vss = up + PITCH * len(strings)
    columns = {key: [k for k, name in enumerate(order) if name == key] for key in strings}
    for k, key in enumerate(order):
        x = k * RESISTOR_PITCH
        place(cell, "rppd", SEGMENT, x, 0)
        if key == "dummy":
            rect(cell, "Metal1", x + 0.02, -0.43, x + 0.48, 8.91)
            block.pins.append(("vss", x + 0.25, -0.28, 1))
    for key, (start, end, count) in strings.items():
        spots = columns[key]
        assert len(spots) == count, key
        for link in range(count - 1):
            xa, xb = spots[link] * RESISTOR_PITCH + 0.25, spots[link + 1] * RESISTOR_PITCH + 0.25
            if link % 2 == 0:
                y, head = up + PITCH * index[key], 8.76
            else:
                y, head = down - PITCH * index[key], -0.28
            for x in (xa, xb):
                vwire(cell, 1, x, head, y)
                stack(cell, x, y, 1, 2)
            hwire(cell, 2, y, xa, xb)
        first, last = spots[0] * RESISTOR_PITCH + 0.25, spots[-1] * RESISTOR_PITCH + 0.25
        block.pins.append((start, first, -0.28, 1))
        if count % 2 == 0:
            block.pins.append((end, last, -0.28, 1))
        else:
            vwire(cell, 1, last, 8.76, top_vss)
            stack(cell, last, top_vss, 1, 2)
            block.ends_on_top = end
    if hasattr(block, "ends_on_top"):
        # ends at the top share one M2 track, taken down in M4 past the last dummy
        xs = [columns[key][-1] * RESISTOR_PITCH + 0.25 for key, (s, e, count) in strings.items() if count % 2]
        xdown = len(order) * RESISTOR_PITCH + 0.6
        hwire(cell, 2, top_vss, min(xs), xdown)
        stack(cell, xdown, top_vss, 2, 4)
        block.pins.append((block.ends_on_top, xdown, top_vss, 4))
    block.width = len(order) * RESISTOR_PITCH + 1.2
    block.bottom = down - PITCH * len(strings)
    return block


# Switches
def switch_row(name, devices, reserved):
    """nMOS switches in one row. Each gets a gate bar under its fingers, its source strap over the middle
    of the fingers and its drain strap above, and an M4 lane from each up to the spine. Lanes keep clear
    of the reserved x ranges, where the arrays' collectors pass."""
    block = Block(name)
    cell = block.cell
    x = 1.6
    for label, drain, gate, source, width, fingers in devices:
        small = width / fingers < 0.3
        height, pitch = (0.3, 0.57) if small else (width / fingers, 0.51)
        span = max(fingers * pitch + 0.3, 1.6)
        while any(a - 0.6 < x + span + 0.6 and x - 0.6 < b for a, b in reserved):
            x += 0.2
        place(cell, "nmos", {"w": f"{width:g}u", "l": "0.13u", "ng": str(fingers)}, x, 0)
        strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        gates = [x + (0.435 if small else 0.405) + k * pitch for k in range(fingers)]
        # gate bar under the fingers, contact near its left end
        low = -0.105 if small else -0.18
        for gx in gates:
            rect(cell, "GatPoly", gx - 0.065, -0.3, gx + 0.065, low)
        rect(cell, "GatPoly", gates[0] - 0.065, -0.7, max(gates[-1] + 0.065, x + 1.0), -0.3)
        gx, gy = gates[0] + 0.1, -0.5
        square(cell, "Cont", gx, gy, 0.16)
        rect(cell, "Metal1", gx - 0.2, gy - 0.15, gx + 0.2, gy + 0.15)
        stack(cell, gx, gy, 1, 4)
        # source strap over the middle, drain strap above
        ys, yd = height / 2, height + 0.7
        xs, xd = gx + PITCH, gx + 2 * PITCH
        last_source = strips[-1 if fingers % 2 == 0 else -2]
        last_drain = strips[-1 if fingers % 2 else -2]
        hwire(cell, 2, ys, strips[0], max(last_source, xs))
        hwire(cell, 2, yd, strips[1], max(last_drain, xd))
        for k, sx in enumerate(strips):
            if k % 2 == 0:
                rect(cell, "Metal1", sx - 0.145, ys - 0.195, sx + 0.145, ys + 0.195)
                square(cell, "Via1", sx, ys, VIA)
            else:
                rect(cell, "Metal1", sx - 0.08, height - 0.1, sx + 0.08, yd)
                rect(cell, "Metal1", sx - 0.145, yd - 0.195, sx + 0.145, yd + 0.195)
                square(cell, "Via1", sx, yd, VIA)
        stack(cell, xs, ys, 2, 4)
        stack(cell, xd, yd, 2, 4)
        for net, lx, ly in ((gate, gx, gy), (source, xs, ys), (drain, xd, yd)):
            block.pins.append((net, lx, ly, 4))
        x = max(strips[-1], xd) + 0.8
    # substrate ties under the row on one M1 rail, taken to the spine once
    rail = -1.6
    hwire(cell, 1, rail, 0, x, 0.5)
    count = int(x // 20) + 1
    for k in range(count + 1):
        place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, k * (x - 0.78) / count, rail - 0.39)
    lane = 0.39
    stack(cell, lane, rail, 1, 4)
    block.pins.append(("vss", lane, rail, 4))
    block.bottom, block.top = -2.2, 3.5
    return block


# Spine
# Fixed track plan, bottom up. vss runs beside each switch node and virtual ground unless a net of the same
# stage does, and the master's tracks sit apart from the biquad's. Nets shared by both sides run on to the
# centre line.
PLAN = ("vss phi phib phi1r phi2r vss samplep vgmp xmp vmp vss "
        "vg2p x2p out2p out1p x1p vg1p vss inp fbp vss").split()
SHARED = {"vss", "phi", "phib", "phi1r", "phi2r"}


def spine(pins, y0, x_left, centre):
    """One M3 track for each net of the plan between the blocks below and the resistor arrays above.
    Pins arrive in M4 from below and in M1 or M4 from above, vss on the lowest or the highest shield."""
    rows = {net: y0 + PITCH * k for k, net in enumerate(PLAN) if net != "vss"}
    shields = [y0 + PITCH * k for k, net in enumerate(PLAN) if net == "vss"]
    spans, lanes = {}, []
    for net, x, y, metal in pins:
        yt = rows[net] if net != "vss" else shields[0] if y < y0 else shields[-1]
        if metal == 4:
            for other, low, high in lanes:
                assert abs(other - x) >= PITCH - 1e-6 or high < min(y, yt) - 0.5 or low > max(y, yt) + 0.5, (net, x, y, other, low, high)
            lanes.append((x, min(y, yt), max(y, yt)))
        vwire(half, metal, x, y, yt)
        stack(half, x, yt, min(metal, 3), max(metal, 3), bare=(3, 4))
        a, b = spans.get(net, (x, x))
        spans[net] = (min(a, x), max(b, x))
    for net, (a, b) in spans.items():
        if net in SHARED - {"vss"}:
            hwire(half, 3, rows[net], a, centre - WIRE / 2)
        elif net != "vss":
            hwire(half, 3, rows[net], a, max(b, a + 0.6))
    # shields across the whole side, joined at their outer end
    for y in shields:
        hwire(half, 3, y, x_left, centre - WIRE / 2)
        stack(half, x_left, y, 3, 4, bare=(3,))
    vwire(half, 4, x_left, shields[0], shields[-1])
    labels = [(net, a, rows[net], 3) for net, (a, b) in spans.items() if net in PORTS and net != "vss"]
    return labels + [("vss", x_left, shields[0], 3)]


def shifted(block, dx, dy):
    half.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(db.Point(nm(dx), nm(dy)))))
    block.pins = [(net, x + dx, y + dy, metal) for net, x, y, metal in block.pins]


# Ports in the schematic's order
PORTS = ("inp inn vg1p vg1n out1p out1n vg2p vg2n out2p out2n fbp fbn vmp vmn samplep samplen vgmp vgmn "
         "phi phib phi1r phi2r trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 vss").split()


def draw_half():
    """The p side, its centre line on the right. Returns the port labels and the centre line."""
    # Integrating capacitors, 11.8 um cells, C1 and C2 point-symmetric about the array's centre
    big = {"C1p": ("vg1p", "out1p"), "C2p": ("vg2p", "out2p")}
    grid = centroid_grid(8, 5, [("C1p", "C2p")], {"C1p": 9, "C2p": 9})
    caps = capacitor_array("capacitors", CELL, grid, big, CELL + 1.2 + CELL_GAP, CELL + 1.2 + ROW_GAP, integrator_tracks,
                           ["vss", "vg1p", "out1p", "out2p", "vg2p", "vss"])

    # Csc array between them and the centre line, tops aligned
    cscs = csc_array("csc_capacitors")
    shifted(caps, -caps.left, -caps.bottom)
    height = caps.top - caps.bottom
    csc_x = caps.right - caps.left + 1.0 - cscs.left
    shifted(cscs, csc_x, height - cscs.top)
    centre = csc_x + cscs.centre
    labels = [(net, x + csc_x, y + height - cscs.top, metal) for net, x, y, metal in cscs.labels]

    # Branch switches above the capacitors, the master's above the Csc array clear of its pins
    devices = [("M1x1p", "vg1p", "phi", "x1p", 28, 14), ("M2x1p", "x1p", "phib", "vss", 14, 7),
               ("M1x2p", "vg2p", "phi", "x2p", 8, 4), ("M2x2p", "x2p", "phib", "vss", 4, 2)]
    switches = switch_row("switches", devices, [(x - 0.5, x + 0.5) for net, x, y, metal in caps.pins])
    devices = [("M1xmp", "vgmp", "phi", "xmp", 8, 4), ("M2xmp", "xmp", "phib", "vss", 4, 2)]
    master_x = csc_x + cscs.left
    master = switch_row("master_switches", devices, [(x - master_x - 0.5, x - master_x + 0.5) for net, x, y, metal in cscs.pins])
    y_row = height + 3.5 - switches.bottom
    shifted(switches, 0, y_row)
    shifted(master, master_x, y_row)

    # Branch and master resistors interleaved, mirrored about the array's centre; bias strings outside them
    strings = {"in": ("inp", "x1p", 18), "q": ("out1p", "x1p", 12), "fb": ("fbp", "x1p", 18),
               "r2": ("out1p", "x2p", 18), "m": ("vmp", "xmp", 18)}
    order = spread({key: count // 2 for key, (a, b, count) in strings.items()})
    branches = resistor_array("branch_resistors", strings, order + order[::-1])
    bias = {"b1": ("vg1p", "vss", 11), "b2": ("vg2p", "vss", 37)}
    biases = resistor_array("bias_resistors", bias, spread({key: count for key, (a, b, count) in bias.items()}))

    # Spine, then the resistor arrays above it
    y0 = y_row + switches.top + 1.0
    y1 = y0 + PITCH * len(PLAN)
    shifted(biases, 1.0, y1 + 1.0 - biases.bottom)
    shifted(branches, 2.0 + biases.width, y1 + 1.0 - branches.bottom)
    pins = [pin for block in (caps, cscs, switches, master, branches, biases) for pin in block.pins]
    return labels + spine(pins, y0, min(x for net, x, y, metal in pins) - 1.0, centre), centre


def build(path):
    # Draw the p side, mirror it about the centre line for the n side
    labels, centre = draw_half()
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Point(-nm(centre), 0))))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, nm(centre), 0)))

    # Port labels in the top cell, each on a pad of its own metal
    named = set()
    for net, x, y, metal in labels:
        twin = net if net in SHARED or net.startswith("trim") else net[:-1] + "n"
        for name, xt in ((net, x - centre), (twin, centre - x)):
            if name not in named:
                named.add(name)
                square(top, METAL[metal], xt, y, WIRE)
                top.shapes(layout.layer(LAYERS[METAL[metal]][0], LABEL)).insert(db.Text(name, db.Trans(db.Point(nm(xt), nm(y)))))
    assert named == set(PORTS), set(PORTS) ^ named
    print(f"box {top.dbbox()}, {top.dbbox().area():.0f} um2")
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/core/ellwake_core.gds")
