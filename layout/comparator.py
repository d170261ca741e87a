"""Draw the StrongARM comparator from the kit's PCells, symmetric about x = 0 up to its output latch."""

# Run in KLayout with the kit's PCell library, e.g.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py -rd output=build/gds/comparator.gds

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "active": (1, 0), "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0),
}
LABEL = 25

# least spacing between unrelated shapes, for the script's own short check
SPACING = {"metal1": 0.18, "metal2": 0.21, "metal3": 0.21, "metal4": 0.21, "metal5": 0.21}

VIA = 0.19
CONTACT = 0.16
STUB = 0.2  # Metal2 stubs, vertical
TRACK = 0.3  # Metal3 tracks, horizontal
JUMPER = 0.3  # Metal4 lines, vertical
TRACK_PITCH = 0.6
TRACK_MARGIN = 0.6  # from a channel's pin lines to its outer tracks

GATE_PIN = 0.38  # contact centre beyond the active edge, clear of the drain and source strips
DIFFUSION_PIN = 0.45


def fail(message):
    # KLayout drops the text of sys.exit and returns 0 for it, so print and give a number.
    print(f"comparator: {message}", file=sys.stderr)
    sys.exit(1)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("comparator")
        self.nets = {}  # (layer, net) -> region, for the short check

    def box(self, layer, left, bottom, right, top, net=None):
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        if net is not None and layer in SPACING:
            region = self.nets.setdefault((layer, net), db.Region())
            region.insert(shape.to_itype(self.layout.dbu))

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, layer, text, x, y):
        shapes = self.cell.shapes(self.layout.layer(LAYERS[layer][0], LABEL))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            fail(f"the kit's PCell library gives no {name}; run in KLayout with KLAYOUT_PATH set")
        return cell

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def shapes_of(self, cell, layer):
        return sorted((shape.dbbox() for shape in cell.each_shape(self.layout.layer(*LAYERS[layer]))
                       if not shape.is_text()), key=lambda box: (box.left, box.bottom))

    def short_check(self):
        """Unrelated nets on one metal closer than its spacing; the kit's deck and LVS have the last word."""
        found = []
        for (layer, net), region in self.nets.items():
            space = round(SPACING[layer] / self.layout.dbu)
            for (other_layer, other), other_region in self.nets.items():
                if other_layer != layer or other <= net:
                    continue
                if not (region & other_region).is_empty():
                    found.append(f"{layer}: {net} overlaps {other}")
                elif not region.separation_check(other_region, space).is_empty():
                    found.append(f"{layer}: {net} within {SPACING[layer]} um of {other}")
        return found


class Device:
    """One PCell, its diffusion nets left to right and its gate nets, with the gate contacted on one side."""

    def __init__(self, name, kind, w, l, diffusions, gates, x):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.diffusions, self.gates = diffusions, gates
        self.x = x  # the active's centre
        self.gate_side = None  # set by its row

    @property
    def fingers(self):
        return len(self.gates)


class Row:
    def __init__(self, name, devices, gate_side):
        self.name, self.devices, self.gate_side = name, devices, gate_side
        for device in devices:
            device.gate_side = gate_side

    @property
    def height(self):
        return max(device.w / device.fingers for device in self.devices)


def place_device(drawing, device, gate_edge, far_edge, gate_channel, diffusion_channel, pins):
    """Draw a device with its active edge on gate_edge, its gate pads on that side and its
    drain and source strips carried to the row's pin line on the other side (far_edge)."""
    finger = device.w / device.fingers
    up = 1 if device.gate_side == "bottom" else -1  # from the gate edge into the active
    bottom = gate_edge if up == 1 else gate_edge - finger
    cell = drawing.pcell(device.kind, w=f"{device.w}u", l=f"{device.l}u", ng=device.fingers)
    width = max(box.right for box in drawing.shapes_of(cell, "active"))
    left = device.x - width / 2
    drawing.place(cell, left, bottom)

    # the PMOS PCell draws some shapes twice
    gates = sorted({box.moved(left, bottom) for box in drawing.shapes_of(cell, "poly")}, key=lambda box: box.left)
    strips = [box.moved(left, bottom) for box in drawing.shapes_of(cell, "metal1")]
    strips = sorted({(round(box.left, 3), round(box.right, 3)) for box in strips})
    assert len(gates) == device.fingers and len(strips) == device.fingers + 1, device.name

    # gate pads: poly carried out past the end cap to a contact, then Via1 up
    for gate, net in zip(gates, device.gates):
        x = gate.center().x
        edge = gate_edge - 0.18 * up  # far end of the kit's end cap
        pin = gate_edge - GATE_PIN * up
        half = max(0.15, gate.width() / 2)
        drawing.box("poly", gate.left, edge, gate.right, pin - 0.15 * up)
        drawing.box("poly", x - half, pin - 0.15, x + half, pin + 0.15)
        drawing.square("contact", x, pin, CONTACT)
        drawing.box("metal1", x - 0.13, pin - 0.18, x + 0.13, pin + 0.18, net)
        drawing.square("via1", x, pin, VIA)
        pins.append((gate_channel, net, x, pin))

    # drain and source strips out to the pin line of the far side
    for (strip_left, strip_right), net in zip(strips, device.diffusions):
        x = (strip_left + strip_right) / 2
        active_edge = gate_edge + up * finger
        drawing.box("metal1", strip_left, bottom, strip_right, active_edge, net)
        drawing.box("metal1", strip_left, active_edge, strip_right, far_edge, net)
        drawing.box("metal1", x - 0.105, far_edge - 0.145, x + 0.105, far_edge + 0.145, net)
        drawing.square("via1", x, far_edge, VIA)
        pins.append((diffusion_channel, net, x, far_edge))


def mirrored(devices):
    """The devices and their mirror images about x = 0, with the p-side nets changed to the n side."""
    swap = {"drain_p": "drain_n", "drain_n": "drain_p", "latch_p": "latch_n", "latch_n": "latch_p",
            "inp": "inn", "inn": "inp"}
    both = list(devices)
    for device in devices:
        twin = Device(device.name.replace("_p_", "_n_").replace("_p", "_n"), device.kind, device.w, device.l,
                      [swap.get(net, net) for net in reversed(device.diffusions)],
                      [swap.get(net, net) for net in reversed(device.gates)], -device.x)
        both.append(twin)
    return both


def nmos(name, w, l, diffusions, gates, x):
    return Device(name, "nmos", w, l, diffusions, gates, x)


def pmos(name, w, l, diffusions, gates, x):
    return Device(name, "pmos", w, l, diffusions, gates, x)


# Logic columns at this pitch, each PMOS over its NMOS on one gate track. The set and reset inverters
# take the two end columns, mirrored, so that both latch nodes carry the same load; the clock buffer
# takes the middle two, beside the clock's line.
COLUMN = 1.8


def column_x(index):
    return (index - 4.5) * COLUMN


def stack():
    """Taps, rows and channels from the bottom up. Each channel lists its Metal3 tracks from the bottom."""
    return [
        ("tap", "substrate_low", "ptap1", "vssa"),
        ("channel", "clock_low", ["vssa", "clock"]),
        # Tail at the bottom, so the clock's track and gate pads lie two rows away from the input gates.
        ("row", Row("tail", [nmos("xm_tail", 2, 0.13, ["vssa", "tail", "vssa"], ["clock", "clock"], 0)], "bottom")),
        # Each differential pair of tracks lies between two tracks of one quiet net, so that both of its
        # nets see the same neighbours.
        ("channel", "input", ["tail", "vssa", "inp", "inn", "vssa"]),
        # Input pair: four 1 um fingers a side in the order A A B B B B A A, so both drains have two inner
        # diffusions of the same size and the pair shares one centroid; a dummy finger at each end is shorted
        # to the tail.
        ("row", Row("pair", [nmos("xm_input", 10, 0.4,
                                  ["tail", "tail", "drain_p", "tail", "drain_n", "tail", "drain_n", "tail",
                                   "drain_p", "tail", "tail"],
                                  ["vssa", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "vssa"], 0)],
                        "bottom")),
        ("channel", "drain", ["tail", "vssa", "drain_p", "drain_n", "vssa", "latch_p", "latch_n", "vssa"]),
        # Latch NMOS under the latch PMOS of the same side, so that both gates of a side land on one stub,
        # and with their drain stubs over the pair's tail diffusions, whose stubs stop lower.
        ("row", Row("latch_nmos", mirrored([nmos("xm_latch_p_n", 1, 0.13, ["latch_p", "drain_p"], ["latch_n"],
                                                 -1.82)]), "top")),
        ("channel", "latch_gate", ["vssa", "latch_n", "latch_p", "vssa", "clock"]),
        ("row", Row("latch_pmos", mirrored([
            pmos("xm_latch_p_p", 1, 0.13, ["vdda", "latch_p"], ["latch_n"], -1.82),
            pmos("xm_reset_latch_p", 0.5, 0.13, ["vdda", "latch_p"], ["clock"], -3.42),
            pmos("xm_reset_drain_p", 0.5, 0.13, ["vdda", "drain_p"], ["clock"], -5.02)]), "bottom")),
        ("channel", "latch_drain", ["vdda", "drain_n", "drain_p", "vdda", "latch_p", "latch_n", "vdda"]),
        ("tap", "well", "ntap1", "vdda"),
        ("channel", "logic_high", ["vdda", "set", "q_b_stack", "q_b", "out", "clock_b", "clock", "q", "q_stack",
                                   "reset"]),
        ("row", Row("logic_pmos", [
            pmos("xm_set_inv_p", 0.3, 0.13, ["vdda", "set"], ["latch_p"], column_x(0)),
            pmos("xm_q_b_p1", 0.8, 0.13, ["vdda", "q_b_stack"], ["set"], column_x(1)),
            pmos("xm_q_b_p2", 0.8, 0.13, ["q_b_stack", "q_b"], ["q"], column_x(2)),
            pmos("xm_out_p", 1.2, 0.13, ["vdda", "out"], ["q_b"], column_x(3)),
            pmos("xm_clock_b_p", 0.6, 0.13, ["vdda", "clock_b"], ["clk"], column_x(4)),
            pmos("xm_clock_p", 2, 0.13, ["clock", "vdda"], ["clock_b"], column_x(5)),
            pmos("xm_dummy_p", 1.2, 0.13, ["vdda", "vdda"], ["q"], column_x(6)),
            pmos("xm_q_p2", 0.8, 0.13, ["q", "q_stack"], ["q_b"], column_x(7)),
            pmos("xm_q_p1", 0.8, 0.13, ["q_stack", "vdda"], ["reset"], column_x(8)),
            pmos("xm_reset_inv_p", 0.3, 0.13, ["reset", "vdda"], ["latch_n"], column_x(9))], "top")),
        ("channel", "logic_gate", ["latch_p", "set", "q_b", "clk", "clock_b", "q", "reset", "latch_n"]),
        ("row", Row("logic_nmos", [
            nmos("xm_set_inv_n", 0.6, 0.13, ["vssa", "set"], ["latch_p"], column_x(0)),
            nmos("xm_q_b_n1", 0.3, 0.13, ["vssa", "q_b"], ["set"], column_x(1)),
            nmos("xm_q_b_n2", 0.3, 0.13, ["q_b", "vssa"], ["q"], column_x(2)),
            nmos("xm_out_n", 0.6, 0.13, ["vssa", "out"], ["q_b"], column_x(3)),
            nmos("xm_clock_b_n", 0.3, 0.13, ["vssa", "clock_b"], ["clk"], column_x(4)),
            nmos("xm_clock_n", 1, 0.13, ["clock", "vssa"], ["clock_b"], column_x(5)),
            nmos("xm_dummy_n", 0.6, 0.13, ["vssa", "vssa"], ["q"], column_x(6)),
            nmos("xm_q_n2", 0.3, 0.13, ["q", "vssa"], ["q_b"], column_x(7)),
            nmos("xm_q_n1", 0.3, 0.13, ["q", "vssa"], ["reset"], column_x(8)),
            nmos("xm_reset_inv_n", 0.6, 0.13, ["reset", "vssa"], ["latch_n"], column_x(9))], "bottom")),
        ("channel", "logic_low", ["out", "set", "q_b", "clock_b", "clock", "q", "reset", "vssa"]),
        ("tap", "substrate_high", "ptap1", "vssa"),
    ]


# Metal4 lines joining tracks of one net in several channels: net, x, channels. The lines of a
# differential pair are mirror images and reach over the same height, so that every track they cross
# couples to both alike.
CAP_INNER = 6.5  # inner edge of each capacitor's Metal5 plate
TAB_X = 5.8  # TopVia1 of the capacitor's top plate, on its drain's Metal4 line
SUPPLY_X = 10.6  # ground lines under the capacitors' plates, which they tie down
LATCH_X = 1.8
LOGIC_LATCH_X = 8.4  # out to the set and reset inverters, clear of the logic's own wiring
JUMPERS = [
    # the clock on the centre line, where it couples to both halves alike
    ("clock", 0.0, ["clock_low", "latch_gate", "logic_high", "logic_low"]),
    ("drain_p", -TAB_X, ["drain", "latch_drain"]),
    ("drain_n", TAB_X, ["drain", "latch_drain"]),
    ("latch_p", -LATCH_X, ["drain", "latch_gate", "latch_drain"]),
    ("latch_n", LATCH_X, ["drain", "latch_gate", "latch_drain"]),
    ("latch_p", -LOGIC_LATCH_X, ["latch_drain", "logic_gate"]),
    ("latch_n", LOGIC_LATCH_X, ["latch_drain", "logic_gate"]),
    ("tail", -3.0, ["input", "drain"]),
    ("tail", 3.0, ["input", "drain"]),
    ("vssa", -SUPPLY_X, ["clock_low", "input", "drain", "latch_gate", "logic_low"]),
    ("vssa", SUPPLY_X, ["clock_low", "input", "drain", "latch_gate", "logic_low"]),
    ("vdda", -9.6, ["latch_drain", "logic_high"]),
    ("vdda", 9.6, ["latch_drain", "logic_high"]),
    ("set", column_x(0) + 0.6, ["logic_high", "logic_gate", "logic_low"]),
    ("q_b", column_x(2) + 0.6, ["logic_high", "logic_gate", "logic_low"]),
    ("out", column_x(3) + 0.6, ["logic_high", "logic_low"]),
    ("clock_b", -5.0, ["logic_high", "logic_gate", "logic_low"]),
    ("q", column_x(7) - 0.6, ["logic_high", "logic_gate", "logic_low"]),
    ("reset", column_x(9) - 0.6, ["logic_high", "logic_gate", "logic_low"]),
]
PAIRS = {"drain_p": "drain_n", "latch_p": "latch_n", "inp": "inn", "set": "reset", "q_b": "q"}

# nets whose stubs are drawn to equal length on both sides
BALANCED = {"drain_p", "drain_n", "latch_p", "latch_n", "inp", "inn"}

# tracks carried further than their pins, so that each side's wiring is the other's mirror image
EXTENSIONS = {("drain", "drain_p"): [3.2], ("drain", "drain_n"): [-3.2], ("input", "inp"): [-3.2, 3.2],
              ("input", "inn"): [-3.2, 3.2]}

TAP_HALF = 11.0  # taps span the block
TAP_PINS = [-9.5, -5.4, 5.4, 9.5]
PORTS = {"inp": ("input", -2.0), "inn": ("input", 2.0), "clk": ("logic_gate", column_x(4)),
         "out": ("logic_low", column_x(3) + 0.4), "vdda": ("latch_drain", -8.0), "vssa": ("clock_low", -8.0)}

# inner nets that the testbenches probe, labelled too so that a layout fault still keeps their names
PROBED = {"drain_p": ("drain", -2.0), "drain_n": ("drain", 2.0), "latch_p": ("latch_drain", -2.5),
          "latch_n": ("latch_drain", 2.5)}


def twin_of(net):
    return PAIRS.get(net) or next((key for key, value in PAIRS.items() if value == net), None)


def build():
    drawing = Drawing()
    items = stack()
    pins = []
    channels = {}
    wells = []
    y = 0.0
    for position, item in enumerate(items):
        if item[0] == "channel":
            _, name, tracks = item
            channels[name] = [(net, y + TRACK_MARGIN + k * TRACK_PITCH) for k, net in enumerate(tracks)]
            y += 2 * TRACK_MARGIN + (len(tracks) - 1) * TRACK_PITCH
        elif item[0] == "tap":
            _, name, kind, net = item
            height = 1.0 if kind == "ntap1" else 0.78
            drawing.place(drawing.pcell(kind, w=f"{2 * TAP_HALF}u", l=f"{height}u"), -TAP_HALF, y - height / 2)
            drawing.box("metal1", -TAP_HALF + 0.2, y - 0.2, TAP_HALF - 0.2, y + 0.2, net)
            for x in TAP_PINS:
                drawing.square("via1", x, y, VIA)
                for neighbour in (items[position - 1], items[position + 1] if position + 1 < len(items) else None):
                    if neighbour and neighbour[0] == "channel" and net in neighbour[2]:
                        pins.append((neighbour[1], net, x, y))
        else:
            row = item[1]
            below, above = items[position - 1][1], items[position + 1][1]
            if row.gate_side == "bottom":
                gate_edge = y + GATE_PIN
                far_edge = gate_edge + row.height + DIFFUSION_PIN
                gate_channel, diffusion_channel, top = below, above, far_edge
            else:
                gate_edge = y + DIFFUSION_PIN + row.height
                far_edge = y
                gate_channel, diffusion_channel, top = above, below, gate_edge + GATE_PIN
            for device in row.devices:
                place_device(drawing, device, gate_edge, far_edge, gate_channel, diffusion_channel, pins)
            if row.devices[0].kind == "pmos":
                wells.append((y, top))
            y = top

    # Metal2 stubs from each pin to its net's nearest track, Via2 there
    spans = {}
    for channel, net, x, pin_y in pins:
        candidates = [track_y for track_net, track_y in channels[channel] if track_net == net]
        if not candidates:
            fail(f"channel {channel} has no track for {net}")
        track_y = min(candidates, key=lambda candidate: abs(candidate - pin_y))
        # A stub of a differential net reaches as far as its twin's track too, so that both nets of the
        # pair have the same stub lengths and cross the same tracks.
        reach_y = track_y
        twin = twin_of(net)
        twins = [twin_y for twin_net, twin_y in channels[channel] if twin_net == twin]
        if twins and net in BALANCED:
            twin_y = min(twins, key=lambda candidate: abs(candidate - pin_y))
            reach_y = max(track_y, twin_y, key=lambda candidate: abs(candidate - pin_y))
        drawing.box("metal2", x - STUB / 2, min(pin_y, reach_y) - 0.145, x + STUB / 2, max(pin_y, reach_y) + 0.145,
                    net)
        landed = spans.setdefault((channel, track_y), [])
        near = [other for other in landed if abs(other - x) < 0.45]
        if near:
            # two stubs side by side share the first one's via
            drawing.box("metal2", min(x, near[0]) - STUB / 2, track_y - 0.145, max(x, near[0]) + STUB / 2,
                        track_y + 0.145, net)
        else:
            drawing.square("via2", x, track_y, VIA)
        landed.append(x)

    # Metal4 lines, with Via3 on every track of their net that they cross
    def reach(net, x, names):
        return [track_y for name in names for track_net, track_y in channels[name] if track_net == net]

    for net, x, names in JUMPERS:
        ys = reach(net, x, names)
        twin = twin_of(net)
        span = ys + (reach(twin, -x, names) if twin else [])
        drawing.box("metal4", x - JUMPER / 2, min(span) - 0.15, x + JUMPER / 2, max(span) + 0.15, net)
        for track_y in ys:
            drawing.square("via3", x, track_y, VIA)
            spans.setdefault((names[0], track_y), [])
            key = next((name, track_y) for name in names if (net, track_y) in channels[name])
            spans.setdefault(key, []).append(x)

    for (channel, net), xs in EXTENSIONS.items():
        for track_net, track_y in channels[channel]:
            if track_net == net:
                spans.setdefault((channel, track_y), []).extend(xs)

    for name, tracks in channels.items():
        for net, track_y in tracks:
            xs = spans.get((name, track_y))
            if not xs:
                fail(f"track {net} of channel {name} has nothing on it")
            drawing.box("metal3", min(xs) - 0.25, track_y - TRACK / 2, max(xs) + 0.25, track_y + TRACK / 2, net)

    # one well over both PMOS rows and the tap between them
    drawing.box("nwell", -TAP_HALF - 0.4, wells[0][0] - 0.2, TAP_HALF + 0.4, wells[-1][1] + 0.2)

    capacitors(drawing, channels)

    for net, (channel, x) in {**PORTS, **PROBED}.items():
        track_y = next(track_y for track_net, track_y in channels[channel] if track_net == net)
        spot = db.DBox(x - 0.01, track_y - 0.01, x + 0.01, track_y + 0.01).to_itype(drawing.layout.dbu)
        if drawing.nets[("metal3", net)].interacting(db.Region(spot)).is_empty():
            fail(f"the label {net} lies off its track")
        drawing.label("metal3", net, x, track_y)
    return drawing


def capacitors(drawing, channels):
    """The two integration capacitors beside the core, mirrored, each top plate carried in to its
    drain's Metal4 line and each bottom plate tied to the ground line below it."""
    # both tabs at one height, midway between the lowest drain_p and drain_n tracks
    first = {net: track_y for net, track_y in reversed(channels["drain"])}
    tab_y = (first["drain_p"] + first["drain_n"]) / 2
    size = 7.0
    for side, sign in (("p", -1), ("n", 1)):
        inner = sign * (CAP_INNER + 0.6)
        left = inner if sign > 0 else inner - size
        drawing.place(drawing.pcell("cmim", w=f"{size}u", l=f"{size}u"), left, tab_y - size / 2)
        net = f"drain_{side}"
        tab_x = sign * TAB_X
        drawing.box("topmetal1", inner + sign * 1.0, tab_y - 0.9, tab_x - sign * 0.8, tab_y + 0.9)
        drawing.square("topvia1", tab_x, tab_y, 0.42)
        drawing.square("metal5", tab_x, tab_y, 0.8, net)
        drawing.square("via4", tab_x, tab_y, VIA)
        drawing.box("metal4", tab_x - JUMPER / 2, tab_y - 0.15, tab_x + JUMPER / 2, first[net] + 0.15, net)
        # bottom plate onto the ground line
        drawing.square("via4", sign * SUPPLY_X, tab_y, VIA)
        drawing.square("metal4", sign * SUPPLY_X, tab_y, VIA + 0.1, "vssa")


def main(output):
    drawing = build()
    found = drawing.short_check()
    if found:
        print("\n".join(found), file=sys.stderr)
        fail(f"{len(found)} places where unrelated wires touch or crowd")
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))


if __name__ == "__main__" or "output" in globals():
    main(Path(globals().get("output") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")))
