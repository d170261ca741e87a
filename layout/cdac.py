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
PITCH_X = 12.0
CHANNEL = 16.0  # room for the top-node spine beside each MSB block

# Unit cell, in um about the unit's centre, for a unit whose line lies above it; the bottom plate has a
# tab below for its Via4. A unit's value includes every metal over or beside its plates, so every unit
# (MSB, LSB, bridge and dummy) is this one cell, and every unit's top plate leaves it the same way, by a
# TopVia2 into the TopMetal2 line of its pair of rows.
MIM_HALF = 5.0
PLATE = (-5.6, -6.8, 5.6, 5.6)
VIA_SIZE = 0.19
VIA4_Y = -6.5
# The top plate is the least TopMetal1 that holds the TopVia2 (TV2.c), with the Vmim under it, inside
# the MIM at the edge under the line: Magic counts every TopMetal1 edge over a MIM to the substrate, so
# its perimeter is the LSB node's parasitic, and no TopMetal1 lies over the bottom plate's rim.
VMIM_SIZE = 0.42
TOP_PLATE = (-0.95, 3.1, 0.95, MIM_HALF)
TOPVIA2_Y = 4.05
TIE_HALF = 0.82

# Metal4 tracks under each column, Metal3 buses below the array
TRACK_PITCH, TRACK_WIDTH = 0.9, 0.3
BUS_TOP, BUS_PITCH, BUS_WIDTH = -8.2, 0.8, 0.4

# Rows come in pairs that face each other across one TopMetal2 line. Magic gives a TopMetal edge 31 to
# 37 aF/um to the substrate whatever lies below it, so a line shared by two rows halves the LSB node's
# parasitic against a line a row. Covering both rows' TopVia2 makes the line 5.8 um wide, over the 5 um
# of TM2.bR, and the lines keep 20 um apart.
PAIR_PITCH, TAB_PITCH = 12.0, 14.4  # rows facing across a line, rows facing tab to tab
LINE_HALF = PAIR_PITCH / 2 - (TOPVIA2_Y - 0.45 - 0.5)
LINE_REACH = PLATE[2] + 0.4
SPINE_HALF = 1.2
# The top node's spine keeps 9 um from the end of the bridge's line, beyond which Magic extracts no
# coupling, and 5 um from the MSB block.
SPINE_OFFSET = 16.2

BLOCK_ROWS = 8
P_ROWS = (0, 1, 6, 7)  # MSB block rows of side P; side N takes the middle pairs
# The bridge sits in the separator beside the LSB block's one empty place, so that its bottom plate
# (the top node) has no LSB plate beside it. The empty place holds a dummy.
BRIDGE_ROW = 5  # grid row; block rows are grid rows 1 to 8
SEPARATORS = (9, 18)


def column_x(column):
    return PITCH_X * column + CHANNEL * (column >= 10) + CHANNEL * (column >= 18)


def row_y(row):
    """Block rows (1, 2) to (7, 8) pair up across their lines; other neighbours, ring rows too, face tab to tab."""
    return PAIR_PITCH * (row // 2) + TAB_PITCH * ((row + 1) // 2)


def line_y(row):
    """Centre of the TopMetal2 line of the block pair that holds a grid row."""
    low = row - (row + 1) % 2
    return row_y(low) + PAIR_PITCH / 2


def msb_weight(row, column):
    """Weight of side P's MSB unit at a block place, 0 for its dummy. Places mirrored about the centre pair up."""
    if (row in (0, 6)) == (column % 2 == 0):
        return 16
    table = {(0, 1): 8, (0, 5): 8, (0, 7): 8, (1, 0): 8, (0, 3): 4, (1, 6): 4, (1, 2): 2, (1, 4): 1, (6, 3): 0}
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
    def flipped(self):
        """Drawn upside down: the upper row of each pair, and ring row 0, whose tabs face the block."""
        return self.row % 2 == 0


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
                twin = {2: 0, 3: 1, 4: 6, 5: 7}[row]
                weight, place, side = msb_weight(twin, column), (17 - column, 1 + row), "n"
            if weight:
                grid[place] = Site(*place, f"top{side}", f"{side}{weight}")

    for side, separator in zip("pn", SEPARATORS):
        for row in range(BLOCK_ROWS):
            for column, grid_column in enumerate(lsb_columns(side)):
                weight = lsb_weight(row, column)
                if weight:
                    grid[grid_column, 1 + row] = Site(grid_column, 1 + row, f"lsb{side}", f"{side}l{weight}")
                # the empty place keeps its dummy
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
    """One unit; a dummy's top plate is tied instead through TopMetal1 to a TopVia1 on its own tab."""
    flip = -1 if site.flipped else 1
    x, y = site.x, site.y
    left, bottom, right, top = PLATE
    drawing.box(METAL5, x + left, y + flip * bottom, x + right, y + flip * top)
    drawing.box(MIM, x - MIM_HALF, y - MIM_HALF, x + MIM_HALF, y + MIM_HALF)
    drawing.square(VMIM, x, y + flip * TOPVIA2_Y, VMIM_SIZE)
    left, bottom, right, top = TOP_PLATE
    drawing.box(TOPMETAL1, x + left, y + flip * bottom, x + right, y + flip * top)
    if site.dummy:
        # the tie reaches the middle of the tab gap, so that the ties of facing dummies join (TM1.b)
        drawing.box(TOPMETAL1, x - TIE_HALF, y - flip * (TAB_PITCH / 2 + 0.05), x + TIE_HALF, y + flip * bottom)
        drawing.square(TOPVIA1, x, y - flip * 6.39, 0.42)
    else:
        drawing.square(TOPVIA2, x, y + flip * TOPVIA2_Y, 0.9)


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


def mirrored(side, left, right):
    """x of a shape drawn for side P, taken over to side N about the array's centre line."""
    if side == "p":
        return left, right
    width = column_x(0) + column_x(COLUMNS - 1)
    return width - right, width - left


def line(drawing, side, row, left, right):
    """The line of a pair of rows, between two x of side P, drawn on the given side."""
    low_x, high_x = mirrored(side, left, right)
    drawing.box(TOPMETAL2, low_x, line_y(row) - LINE_HALF, high_x, line_y(row) + LINE_HALF)


def spine(drawing, x, bottom, top, net):
    drawing.box(TOPMETAL2, x - SPINE_HALF, bottom, x + SPINE_HALF, top)
    drawing.label(TOPMETAL2, net, x, top - 1.0)


def top_nodes(drawing, grid):
    """A line over each pair of MSB rows, joined by a spine a side in the channel beside the separator."""
    x = column_x(SEPARATORS[0]) + SPINE_OFFSET
    lows = {"p": [], "n": []}
    for row in range(1, 1 + BLOCK_ROWS, 2):
        side = next(grid[column, row].top for column in range(10, 18) if not grid[column, row].dummy)[-1]
        # side N's rows are side P's mirrored, so each line runs from its own side's spine
        line(drawing, side, row, x, column_x(17) + LINE_REACH)
        lows[side].append(line_y(row))
    for side in "pn":
        spine(drawing, mirrored(side, x, x)[0], min(lows[side]) - LINE_HALF, row_y(ROWS - 1) + 6.0, f"top{side}")


def bridges(drawing):
    """The bridge's bottom plate (the top node) leaves as every unit's does, by a Via4 on its tab, and
    its Metal4 runs under the channel to a via stack up to the top node's spine."""
    x, y = column_x(SEPARATORS[0]), row_y(BRIDGE_ROW) + VIA4_Y
    stack = x + SPINE_OFFSET
    for side in "pn":
        for layer, left, bottom, right, top in (
                (VIA4, x + 4.4, y - VIA_SIZE / 2, x + 4.4 + VIA_SIZE, y + VIA_SIZE / 2),
                (METAL4, x + 4.25, y - TRACK_WIDTH / 2, stack + 0.25, y + TRACK_WIDTH / 2),
                (VIA4, stack - VIA_SIZE / 2, y - VIA_SIZE / 2, stack + VIA_SIZE / 2, y + VIA_SIZE / 2),
                (METAL5, stack - 1.0, y - 0.6, stack + 1.0, y + 1.6),
                (TOPVIA1, stack - 0.21, y + 0.5, stack + 0.21, y + 0.92),
                (TOPMETAL1, stack - 1.0, y - 0.6, stack + 1.0, y + 4.1),
                (TOPVIA2, stack - 0.45, y + 2.6, stack + 0.45, y + 3.5)):
            low_x, high_x = mirrored(side, left, right)
            drawing.box(layer, low_x, bottom, high_x, top)


def lsb_nodes(drawing):
    """A line over each pair of LSB rows, the bridge's reaching on over the empty place, joined by a
    spine at the ring's inner edge, far from the top node."""
    x = column_x(0) + LINE_REACH - SPINE_HALF
    for side in "pn":
        for row in range(1, 1 + BLOCK_ROWS, 2):
            end = SEPARATORS[0] if line_y(row) == line_y(BRIDGE_ROW) else lsb_columns("p")[-1]
            line(drawing, side, row, x - SPINE_HALF, column_x(end) + LINE_REACH)
        spine(drawing, mirrored(side, x, x)[0], line_y(1) - LINE_HALF, line_y(BLOCK_ROWS) + LINE_HALF, f"lsb{side}")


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
