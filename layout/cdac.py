#!/usr/bin/env python3
"""Draw the split capacitor array of both sides as one common-centroid block with a ring of dummies."""

import sys
from pathlib import Path

import klayout.db as db

METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)
LABEL = 25

MSB = (16, 8, 4, 2, 1)
LSB = (32, 16, 8, 4, 2, 1)

# grid: 28 columns (ring, P LSB block, separator, MSB block, separator, N LSB block, ring) by 10 rows
COLUMNS, ROWS = 28, 10
PITCH_X, PITCH_Y = 12.0, 13.2
CHANNEL = 5.4  # room for the top-node spine between each separator and the MSB block

# unit cell, in um about the unit's centre; the bottom plate has a tab below for its Via4
MIM_HALF = 5.0
PLATE = (-5.6, -6.8, 5.6, 5.6)
VIA_SIZE = 0.19
VIA4_Y = -6.5
VMIM_SIZE, VMIM_PITCH = 0.42, 1.26
TOP_PLATE_HALF = 1.68  # small TopMetal1 plates keep the top plates' mutual coupling low

# Metal4 tracks under each column, Metal3 buses below the array
TRACK_PITCH, TRACK_WIDTH = 0.9, 0.3
BUS_TOP, BUS_PITCH, BUS_WIDTH = -8.2, 0.8, 0.4

# TopMetal2 for the top nodes, kept narrower than 5 um to stay clear of the wide-line rule
LINE_WIDTH = 3.0
SPINE_OFFSET = 8.1  # top-node spine centre from the separator's centre
MSB_LINE_REACH = 5.6

# LSB-node TopMetal1 strips, two rows each, under 30 um so that they need no slits. Magic gives every
# TopMetal edge 20 to 35 aF/um to the substrate whatever lies below it, so the LSB node is drawn as a
# few strips with little edge rather than a plate a unit joined by lines.
STRIP_OUTER, STRIP_INNER = 0.04, 0.75

BLOCK_ROWS = 8
P_ROWS = (0, 3, 4, 7)  # MSB block rows of side P; side N takes the others
# The bridge sits in the separator beside the LSB block's one empty place, so that its bottom
# plate (the top node) has no LSB plate beside it.
BRIDGE_ROW = 5  # grid row; block rows are grid rows 1 to 8
SEPARATORS = (9, 18)


def column_x(column):
    return PITCH_X * column + CHANNEL * (column >= 10) + CHANNEL * (column >= 18)


def row_y(row):
    return PITCH_Y * row


def msb_weight(row, column):
    """Weight of side P's MSB unit at a block place, 0 for its dummy. Places mirrored about the centre pair up."""
    if (row in (0, 4)) == (column % 2 == 0):
        return 16
    table = {(0, 1): 8, (0, 5): 8, (0, 7): 8, (3, 0): 8, (0, 3): 4, (3, 6): 4, (3, 2): 2, (3, 4): 1, (4, 3): 0}
    return table.get((row, column), table.get((7 - row, 7 - column)))


def lsb_weight(row, column):
    """Weight of an LSB unit at a block place (column 7 beside the separator), 0 for the empty place."""
    if (1 + row, column) == (BRIDGE_ROW, 7):
        return 0
    if (row + column) % 2 == 0:
        return 32
    if row % 2 == 1:
        return 16
    if column in (1, 5):
        return 8
    if row in (0, 2):
        return 4
    return {(4, 3): 2, (6, 7): 2, (6, 3): 1}[row, column]


class Site:
    def __init__(self, column, row, top=None, bottom="vssa"):
        self.column, self.row = column, row
        self.top, self.bottom = top, bottom  # a dummy has no top net: both its plates are on vssa
        self.x, self.y = column_x(column), row_y(row)

    @property
    def dummy(self):
        return self.top is None

    @property
    def bridge(self):
        return not self.dummy and self.bottom.startswith("top")

    @property
    def lsb(self):
        return not self.dummy and self.top.startswith("lsb")

    @property
    def flipped(self):
        """Drawn upside down: the top ring row, and the separator above the bridge, so that their straps
        face away from the LSB node's TopMetal1."""
        return self.row == ROWS - 1 or self.column in SEPARATORS and self.row > BRIDGE_ROW


def lsb_columns(side):
    """Grid columns of a side's LSB block, from the ring inwards."""
    return list(range(1, 9)) if side == "p" else list(range(26, 18, -1))


def sites():
    grid = {(column, row): Site(column, row) for column in range(COLUMNS) for row in range(ROWS)}

    for row in range(BLOCK_ROWS):
        for column in range(8):
            if row in P_ROWS:
                weight, place, side = msb_weight(row, column), (10 + column, 1 + row), "p"
            else:
                # side N repeats side P's pattern on its own rows, mirrored left to right
                twin = {1: 0, 2: 3, 5: 4, 6: 7}[row]
                weight, place, side = msb_weight(twin, column), (17 - column, 1 + row), "n"
            if weight:
                grid[place] = Site(*place, f"top{side}", f"{side}{weight}")

    for side, separator in zip("pn", SEPARATORS):
        for row in range(BLOCK_ROWS):
            for column, grid_column in enumerate(lsb_columns(side)):
                weight = lsb_weight(row, column)
                if weight:
                    grid[grid_column, 1 + row] = Site(grid_column, 1 + row, f"lsb{side}", f"{side}l{weight}")
                else:
                    del grid[grid_column, 1 + row]
        grid[separator, BRIDGE_ROW] = Site(separator, BRIDGE_ROW, f"lsb{side}", f"top{side}")
    return grid


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("cdac")

    def box(self, layer, left, bottom, right, top):
        shapes = self.cell.shapes(self.layout.layer(*layer))
        shapes.insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        shapes = self.cell.shapes(self.layout.layer(layer[0], LABEL))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def unit(drawing, site):
    flip = -1 if site.flipped else 1
    x, y = site.x, site.y
    left, bottom, right, top = PLATE
    drawing.box(METAL5, x + left, y + flip * bottom, x + right, y + flip * top)
    drawing.box(MIM, x - MIM_HALF, y - MIM_HALF, x + MIM_HALF, y + MIM_HALF)

    # Vmim: a full array under the LSB node's TopMetal1, four vias under each small plate
    count = 8 if site.lsb else 2
    first = -(count - 1) * VMIM_PITCH / 2
    for i in range(count):
        for j in range(count):
            drawing.square(VMIM, x + first + i * VMIM_PITCH, y + first + j * VMIM_PITCH, VMIM_SIZE)
    if site.bridge:
        drawing.square(TOPMETAL1, x, y, 2 * (MIM_HALF + STRIP_OUTER))
    if site.lsb:
        return

    drawing.square(TOPMETAL1, x, y, 2 * TOP_PLATE_HALF)
    if site.dummy:
        drawing.box(TOPMETAL1, x - 0.82, y - flip * 7.1, x + 0.82, y - flip * TOP_PLATE_HALF)
        drawing.square(TOPVIA1, x, y - flip * 6.39, 0.42)
    else:
        drawing.square(TOPVIA2, x, y, 0.9)


def track_index(net):
    if net == "vssa":
        return 0
    side, rest = net[0], net[1:]
    if rest.startswith("l"):
        return 1 + LSB.index(int(rest[1:]))
    return 1 + MSB.index(int(rest)) + 5 * (side == "n")


def track_x(site, index):
    direction = -1 if site.column >= 18 else 1  # side N's own columns mirror side P's
    return site.x + direction * (index - 5) * TRACK_PITCH


def bus_y(net):
    return BUS_TOP - BUS_PITCH * track_index(net)


def bottom_plates(drawing, grid):
    """A Via4 from each bottom plate onto its net's Metal4 track, and each track down to its net's Metal3 bus."""
    tracks, spans = {}, {}
    for site in grid.values():
        if site.bridge or site.row == ROWS - 1 and site.column not in (0, COLUMNS - 1):
            continue
        x = track_x(site, track_index(site.bottom))
        y = site.y + (-1 if site.flipped else 1) * VIA4_Y
        drawing.square(VIA4, x, y, VIA_SIZE)
        tracks[x, site.bottom] = max(tracks.get((x, site.bottom), y), y)

    for (x, net), top in tracks.items():
        y = bus_y(net)
        drawing.box(METAL4, x - TRACK_WIDTH / 2, y - 0.15, x + TRACK_WIDTH / 2, top + 0.15)
        drawing.square(VIA3, x, y, VIA_SIZE)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    for net, (low, high) in spans.items():
        y = bus_y(net)
        drawing.box(METAL3, low - 0.3, y - BUS_WIDTH / 2, high + 0.3, y + BUS_WIDTH / 2)
        drawing.label(METAL3, net, low, y)

    # the top ring row joins the ring columns through Metal5 across the gaps
    y = row_y(ROWS - 1)
    drawing.box(METAL5, column_x(0), y - 1.0, column_x(COLUMNS - 1), y + 1.0)


def top_nodes(drawing, grid):
    """TopMetal2 lines over each MSB row, joined by a spine a side in the channel beside the separator."""
    reach = MSB_LINE_REACH
    for row in range(1, 1 + BLOCK_ROWS):
        side = next(grid[column, row].top for column in range(10, 18) if not grid[column, row].dummy)
        if side == "topp":
            left, right = column_x(9) + SPINE_OFFSET, column_x(17) + reach
        else:
            left, right = column_x(10) - reach, column_x(18) - SPINE_OFFSET
        drawing.box(TOPMETAL2, left, row_y(row) - LINE_WIDTH / 2, right, row_y(row) + LINE_WIDTH / 2)

    for side, x in (("p", column_x(9) + SPINE_OFFSET), ("n", column_x(18) - SPINE_OFFSET)):
        top = row_y(ROWS - 1) + 6.0
        drawing.box(TOPMETAL2, x - LINE_WIDTH / 2, row_y(1) - LINE_WIDTH / 2, x + LINE_WIDTH / 2, top)
        drawing.label(TOPMETAL2, f"top{side}", x, top - 1.0)


def mirrored(side, left, right):
    """x of a shape drawn for side P, taken over to side N about the array's centre line."""
    if side == "p":
        return left, right
    width = column_x(0) + column_x(COLUMNS - 1)
    return width - right, width - left


def bridges(drawing):
    """A tab on the bridge's bottom plate carries the top node up to its spine in the channel."""
    x, y = column_x(SEPARATORS[0]), row_y(BRIDGE_ROW)
    for side in "pn":
        for layer, left, bottom, right, top in (
                (METAL5, x + 5.6, y - 2.4, x + 8.6, y + 2.4),
                (TOPVIA1, x + 7.99, y - 2.0, x + 8.41, y - 1.58),
                (TOPMETAL1, x + 7.2, y - 2.5, x + 9.2, y + 2.5),
                (TOPVIA2, x + 7.75, y + 0.6, x + 8.65, y + 1.5)):
            low_x, high_x = mirrored(side, left, right)
            drawing.box(layer, low_x, bottom, high_x, top)


def lsb_nodes(drawing):
    """Each LSB node is a comb of TopMetal1 strips over its own block, two rows a strip, reaching
    across the empty place to the bridge."""
    columns = lsb_columns("p")
    left = column_x(columns[0]) - MIM_HALF - STRIP_OUTER
    right = column_x(columns[-1]) + MIM_HALF + STRIP_OUTER
    boxes = []
    for low in range(1, 1 + BLOCK_ROWS, 2):
        high = low + 1
        bottom = row_y(low) - MIM_HALF - (STRIP_OUTER if low == 1 else STRIP_INNER)
        top = row_y(high) + MIM_HALF + (STRIP_OUTER if high == BLOCK_ROWS else STRIP_INNER)
        boxes.append((left, bottom, right, top))
    bridge = row_y(BRIDGE_ROW)
    boxes.append((right, bridge - MIM_HALF, column_x(SEPARATORS[0]), bridge + MIM_HALF))

    # the strips joined over one column, labelled there
    middle = column_x(columns[3])
    boxes.append((middle - 0.82, row_y(2), middle + 0.82, row_y(BLOCK_ROWS - 1)))

    for side in "pn":
        for left_x, bottom, right_x, top in boxes:
            low_x, high_x = mirrored(side, left_x, right_x)
            drawing.box(TOPMETAL1, low_x, bottom, high_x, top)
        drawing.label(TOPMETAL1, f"lsb{side}", mirrored(side, middle, middle)[0], row_y(BLOCK_ROWS))


def draw():
    drawing = Drawing()
    grid = sites()
    for site in grid.values():
        unit(drawing, site)
    bottom_plates(drawing, grid)
    top_nodes(drawing, grid)
    bridges(drawing)
    lsb_nodes(drawing)
    return drawing


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/cdac.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    draw().layout.write(str(target))
