import os
import sys

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "li_label": (67, 5),
          "met1_label": (68, 5), "met2_label": (69, 5), "met1_pin": (68, 16), "met2_pin": (69, 16),
          "boundary": (235, 4)}

KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
KIT = "sky130_fd_sc_hd__"

PITCH = 9.20
ROW = 2.72
CONTROL_HEIGHT = 2 * ROW
COLUMNS = 16

# control tile tracks, shared by every tile that abuts a control tile
SPINE_Y = 0.51
FAST_Y = 2.00
SLOW_Y = 1.40
T_X = 3.45
S_X = 5.75


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(x1, y1, x2, y2))


def hwire(cell, name, x1, x2, y, width=0.14):
    box(cell, name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(cell, name, x, y1, y2, width=0.14):
    box(cell, name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def centred(cell, name, x, y, width, height):
    box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def mcon(cell, x, y, wide=True):
    centred(cell, "mcon", x, y, 0.17, 0.17)
    centred(cell, "met1", x, y, *((0.29, 0.23) if wide else (0.23, 0.29)))


def via(cell, x, y, wide=True):
    size = (0.32, 0.26) if wide else (0.26, 0.32)
    centred(cell, "via", x, y, 0.15, 0.15)
    centred(cell, "met1", x, y, *size)
    centred(cell, "met2", x, y, *size)


def stack(cell, x, y, wide=True):
    mcon(cell, x, y, wide)
    via(cell, x, y, wide)


def pin(cell, metal, name, x1, y1, x2, y2):
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal + "_pin", x1, y1, x2, y2)
    text = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    cell.shapes(layer(cell.layout(), metal + "_label")).insert(text)


def place(cell, kit_name, x, y0=0.0, flipped=False, mirrored=False):
    """Place a kit cell with its left edge at x on the row whose bottom is y0."""
    layout = cell.layout()
    child = layout.cell(KIT + kit_name)
    width = child.dbbox_per_layer(layout.layer(236, 0)).width()
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
            (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[flipped, mirrored]
    shift = db.DVector(x + (width if mirrored else 0), y0 + (ROW if flipped else 0))
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(code, shift)))


def fill(cell, x1, x2, y0=0.0, flipped=False):
    x = x1
    for size, name in ((8, "fill_8"), (4, "fill_4"), (2, "fill_2"), (1, "fill_1")):
        while x2 - x > size * 0.46 - 1e-6:
            place(cell, name, x, y0, flipped)
            x += size * 0.46


def outline(cell, width, height):
    box(cell, "boundary", 0, 0, width, height)


def cell_of(layout, build):
    cell = layout.cell(build.__name__)
    return cell if cell is not None else build(layout)


def put(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def height(cell):
    return cell.dbbox_per_layer(layer(cell.layout(), "boundary")).height()


def labels(cell):
    """Edge pins of a tile as {name: (layer name, x, y)}, from its labels."""
    found = {}
    for metal in ("li", "met1", "met2"):
        for shape in cell.shapes(layer(cell.layout(), metal + "_label")).each():
            if shape.is_text():
                text = shape.dtext
                found[text.string] = (metal, text.x, text.y)
    return found


def state_inputs(cell):
    # tb_fast_prev along its lane to A1, tb_slow_prev to A2 of the o21ai_0 at x 0 of the upper row
    stack(cell, 0.25, 4.155, False)
    hwire(cell, "met2", 0, 0.32, FAST_Y)
    vwire(cell, "met2", 0.25, FAST_Y, 4.155)
    stack(cell, 0.69, 3.92, False)
    hwire(cell, "met2", 0, 0.76, SLOW_Y)
    vwire(cell, "met2", 0.69, SLOW_Y, 3.92)


def control_element(layout):
    cell = layout.create_cell("control_element")
    outline(cell, PITCH, CONTROL_HEIGHT)

    # lower row: tap and flip-flop, upper row flipped
    place(cell, "tapvpwrvgnd_1", 0.0)
    place(cell, "dfxbp_1", 0.46)
    place(cell, "o21ai_0", 0.0, ROW, True)
    place(cell, "nand2_1", 1.84, ROW, True)
    place(cell, "nand2_1", 3.22, ROW, True)
    place(cell, "nand2_1", 4.60, ROW, True)
    place(cell, "tapvpwrvgnd_1", 5.98, ROW, True)
    fill(cell, 6.44, PITCH, ROW, True)

    # xslow2 (3.22) and xslow1 (4.60) have B tied high
    for x in (3.22, 4.60):
        box(cell, "li", x + 0.095, 3.92, x + 0.36, 4.14)

    # clock spine and clk
    hwire(cell, "met1", 0, PITCH, SPINE_Y, 0.26)
    mcon(cell, 0.725, 1.10)
    box(cell, "met1", 0.58, SPINE_Y, 0.87, 1.215)

    # d to the bottom edge
    stack(cell, 1.97, 0.95)
    vwire(cell, "met2", 1.97, 0, 0.95)

    # tb_fast from q_n along its lane to the right edge
    stack(cell, 8.94, FAST_Y)
    hwire(cell, "met2", 2.03, PITCH, FAST_Y)

    # tb_fast to xturn B and xslow1 A
    for x in (2.10, 5.71):
        stack(cell, x, 4.24)
        vwire(cell, "met2", x, FAST_Y, 4.24)

    # tb_slow: xslow2 Y, xturn A and xstate B1, down to its lane at B1
    mcon(cell, 3.92, 3.60)
    hwire(cell, "met1", 1.46, 4.065, 3.60)
    mcon(cell, 2.945, 4.24, False)
    box(cell, "met1", 2.83, 3.53, 3.06, 4.385)
    stack(cell, 1.62, 3.92)
    box(cell, "met1", 1.46, 3.53, 1.78, 4.05)
    vwire(cell, "met2", 1.62, SLOW_Y, 3.92)
    hwire(cell, "met2", 1.55, PITCH, SLOW_Y)

    state_inputs(cell)

    # n1: xslow1 Y to xslow2 A
    mcon(cell, 5.285, 4.24, False)
    mcon(cell, 4.33, 4.24)
    box(cell, "met1", 4.185, 4.125, 5.40, 4.355)

    # t from xturn Y to its column
    stack(cell, 2.54, 3.25)
    hwire(cell, "met2", 2.54, T_X + 0.07, 3.25)
    vwire(cell, "met2", T_X, 3.18, CONTROL_HEIGHT)

    # s from xstate Y along the top lane to its column
    mcon(cell, 1.60, 4.90)
    hwire(cell, "met1", 1.455, S_X, 4.90, 0.23)
    via(cell, S_X, 4.90)
    vwire(cell, "met2", S_X, 4.90, CONTROL_HEIGHT)

    # pins
    pin(cell, "met1", "clk", 0, SPINE_Y - 0.13, 0.30, SPINE_Y + 0.13)
    pin(cell, "met2", "d", 1.90, 0, 2.04, 0.30)
    pin(cell, "met2", "tb_fast_prev", 0, FAST_Y - 0.07, 0.14, FAST_Y + 0.07)
    pin(cell, "met2", "tb_slow_prev", 0, SLOW_Y - 0.07, 0.14, SLOW_Y + 0.07)
    pin(cell, "met2", "tb_fast", PITCH - 0.14, FAST_Y - 0.07, PITCH, FAST_Y + 0.07)
    pin(cell, "met2", "tb_slow", PITCH - 0.14, SLOW_Y - 0.07, PITCH, SLOW_Y + 0.07)
    pin(cell, "met2", "t", T_X - 0.07, CONTROL_HEIGHT - 0.30, T_X + 0.07, CONTROL_HEIGHT)
    pin(cell, "met2", "s", S_X - 0.07, CONTROL_HEIGHT - 0.30, S_X + 0.07, CONTROL_HEIGHT)
    pin(cell, "met1", "VDD", 0, ROW - 0.24, 0.46, ROW + 0.24)
    pin(cell, "met1", "VSS", 0, -0.24, 0.46, 0.24)
    pin(cell, "met1", "VSS", 0, CONTROL_HEIGHT - 0.24, 0.46, CONTROL_HEIGHT + 0.24)
    return cell


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell, origin=0.0, width=0.0, mirror=False):
        self.cell = cell
        self.layout = cell.layout()
        self.origin = origin
        self.width = width
        self.mirror = mirror

    def x(self, local):
        return snap(self.origin + (self.width - local if self.mirror else local))

    def box(self, name, x0, y0, x1, y1):
        xa, xb = sorted((self.x(x0), self.x(x1)))
        self.cell.shapes(layer(self.layout, name)).insert(
            db.DBox(xa, snap(min(y0, y1)), xb, snap(max(y0, y1))))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        self.cell.shapes(layer(self.layout, name)).insert(db.DText(text, db.DTrans(self.x(x), snap(y))))


# rows of the tile
N_BOTTOM, N_TOP = 0.40, 1.24          # nfet diffusion, w 0.84
GATE_CONTACT = (1.43, 1.60)            # poly licons, 0.19 from both diffusions
P_BOTTOM = 1.835                       # psdm must stay 0.11 off the poly licons
NWELL_BOTTOM = 1.60
IMPLANT_SPLIT = 1.71
TAP_ROW = (3.105, 3.275)               # ntap strip under the vdd bus
HEIGHT = 2 * ROW
PAD_Y = sum(GATE_CONTACT) / 2
IN_Y = 2.05                            # in/fwd track, met2
OUT_Y = 2.60                           # out/ret track, met2
LOCAL_Y = 0.95                         # x2 and x3 on met1 over the nfets
CONTROL_Y = 0.55                       # s and t jogs, met2

CONTACT = 0.17
P_WIDE = 1.0

# vss contacts keep 0.19 above the rail contacts that the control tile's kit cells put on this edge
RAIL_CONTACT_Y = 0.36


def contact_rows(bottom, top):
    # licon pitch 0.34 with 0.06 of diffusion beyond the outer ones
    count = max(1, int((top - bottom - 0.12 + 0.17) / 0.34 + 1e-6))
    span = count * CONTACT + (count - 1) * 0.17
    first = (bottom + top - span) / 2
    return [first + 0.34 * index for index in range(count)]


def nand2(cell, origin, mirror, p_width_b):
    """One nand2 in the local frame of its normal orientation: b gate left, a gate right.

    Returns the absolute x of its b pad, a pad, output strap (middle) and output nfet contact.
    """
    gap = 0.28 if p_width_b == P_WIDE else 0.34
    width = 1.10 + gap
    draw = Drawing(cell, origin, width, mirror)
    left, middle, right = 0.26, 0.41 + gap, 0.84 + gap
    gate_b, gate_a = 0.40, 0.55 + gap
    island = (0.135, 0.965 + gap)
    p_top_b = P_BOTTOM + p_width_b
    p_top = P_BOTTOM + P_WIDE

    # diffusions
    draw.box("diff", island[0], N_BOTTOM, island[1], N_TOP)
    if p_width_b == P_WIDE:
        draw.box("diff", island[0], P_BOTTOM, island[1], p_top)
    else:
        # narrow b side, the full-width part keeps 0.075 off the b gate's end cap
        draw.box("diff", island[0], P_BOTTOM, gate_b + 0.225, p_top_b)
        draw.box("diff", gate_b + 0.225, P_BOTTOM, island[1], p_top)

    # gates with their pads in the contact row
    for gate, top in ((gate_b, p_top_b), (gate_a, p_top)):
        draw.box("poly", gate, N_BOTTOM - 0.13, gate + 0.15, top + 0.13)
    pad_low, pad_high = GATE_CONTACT[0] - 0.08, GATE_CONTACT[1] + 0.08
    draw.box("poly", left - 0.135, pad_low, gate_b + 0.15, pad_high)
    draw.box("poly", gate_a, pad_low, right + 0.135, pad_high)
    for x in (left, right):
        draw.box("licon", x - 0.085, GATE_CONTACT[0], x + 0.085, GATE_CONTACT[1])
        draw.box("li", x - 0.165, GATE_CONTACT[0] - 0.01, x + 0.165, GATE_CONTACT[1] + 0.01)

    # source and drain contacts
    n_rows = contact_rows(N_BOTTOM, N_TOP - 0.02)
    p_rows = contact_rows(P_BOTTOM, p_top)
    p_rows_b = contact_rows(P_BOTTOM, p_top_b)
    for x, rows in ((left, n_rows), (right, n_rows), (left, p_rows_b), (middle, p_rows), (right, p_rows)):
        for y in rows:
            draw.box("licon", x - 0.085, y, x + 0.085, y + CONTACT)

    # output: nfet drain (right) over gate a to the pfet drain (middle)
    n_low, n_high = n_rows[0] - 0.08, n_rows[-1] + CONTACT + 0.08
    draw.box("li", right - 0.085, n_low, right + 0.085, n_high)
    draw.box("li", middle - 0.085, n_low, right + 0.085, n_low + 0.17)
    draw.box("li", middle - 0.085, n_low, middle + 0.085, p_rows[-1] + CONTACT + 0.08)

    # vss below, vdd up to the bus
    draw.box("li", left - 0.085, 0.03, left + 0.085, n_high)
    draw.square("mcon", left, RAIL_CONTACT_Y, CONTACT)
    draw.box("met1", left - 0.145, 0, left + 0.145, RAIL_CONTACT_Y + 0.115)
    for x, rows in ((left, p_rows_b), (right, p_rows)):
        draw.box("li", x - 0.085, rows[0] - 0.08, x + 0.085, TAP_ROW[1])

    return {"b": draw.x(left), "a": draw.x(right), "y": draw.x(middle), "y_n": draw.x(right),
            "width": width, "draw": draw}


def pad_metal(cell, x, via=False):
    draw = Drawing(cell)
    draw.square("mcon", x, PAD_Y, CONTACT)
    draw.box("met1", x - 0.16, GATE_CONTACT[0] - 0.06, x + 0.16, GATE_CONTACT[1] + 0.06)
    if via:
        draw.square("via", x, PAD_Y, 0.15)
        draw.box("met2", x - 0.13, PAD_Y - 0.16, x + 0.13, PAD_Y + 0.16)


def track_via(cell, x, y):
    draw = Drawing(cell)
    draw.square("via", x, y, 0.15)
    draw.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    draw.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def drop(cell, via_x, y, pad_x):
    # met1 from a track via down to a gate pad
    draw = Drawing(cell)
    track_via(cell, via_x, y)
    pad_metal(cell, pad_x)
    draw.box("met1", via_x - 0.13, PAD_Y, via_x + 0.13, y)
    if abs(via_x - pad_x) > 1e-6:
        draw.box("met1", min(via_x, pad_x) - 0.13, GATE_CONTACT[0] - 0.06, max(via_x, pad_x) + 0.13,
                 GATE_CONTACT[1] + 0.06)


def strap_mcon(cell, x, y):
    draw = Drawing(cell)
    draw.square("mcon", x, y, CONTACT)
    draw.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def riser(cell, x):
    # met1 from the local route up to a gate pad
    pad_metal(cell, x)
    Drawing(cell).box("met1", x - 0.07, LOCAL_Y - 0.07, x + 0.07, GATE_CONTACT[0])


def delay_element(layout):
    cell = layout.create_cell("delay_element")
    draw = Drawing(cell)

    # gates from left to right after the ptap column
    x = 0.46
    gates = {}
    for name, mirror, p_width_b in (("g5", False, 0.42), ("g2", False, 0.42), ("g3", True, 0.42),
                                    ("g6", True, P_WIDE), ("g4", False, P_WIDE)):
        gates[name] = nand2(cell, x, mirror, p_width_b)
        x += gates[name]["width"]
    gates["g1"] = nand2(cell, PITCH - 1.50, True, 0.42)
    g1, g2, g3, g4, g5, g6 = (gates[name] for name in ("g1", "g2", "g3", "g4", "g5", "g6"))

    # rails
    draw.box("met1", 0, -0.24, PITCH, 0.24)
    draw.box("met1", 0, HEIGHT - 0.24, PITCH, HEIGHT + 0.24)

    # wells, implants and the npc of the gate contacts
    draw.box("nwell", 0, NWELL_BOTTOM, PITCH, HEIGHT)
    draw.box("nsdm", 0.44, 0, PITCH, IMPLANT_SPLIT)
    draw.box("psdm", 0, 0.19, 0.44, IMPLANT_SPLIT)
    draw.box("psdm", 0, IMPLANT_SPLIT, PITCH, 2.97)
    draw.box("nsdm", 0, 2.97, PITCH, 3.41)
    draw.box("npc", 0, GATE_CONTACT[0] - 0.10, PITCH, GATE_CONTACT[1] + 0.10)

    # ptap column
    draw.box("tap", 0.145, N_BOTTOM, 0.315, N_TOP)
    for y in (0.52, 0.95):
        draw.box("licon", 0.145, y, 0.315, y + CONTACT)
    draw.box("li", 0.145, 0.03, 0.315, 1.20)
    draw.square("mcon", 0.23, RAIL_CONTACT_Y, CONTACT)
    draw.box("met1", 0.085, 0, 0.375, RAIL_CONTACT_Y + 0.115)

    # ntap strip and vdd bus, tied to the rail by three met1 straps
    draw.box("tap", 0.2, TAP_ROW[0], PITCH - 0.2, TAP_ROW[1])
    draw.box("li", 0.1, TAP_ROW[0], PITCH - 0.1, TAP_ROW[1])
    draw.box("met1", 0, TAP_ROW[0] - 0.085, PITCH, TAP_ROW[1] + 0.085)
    x = 0.32
    while x + 0.32 < PITCH:
        draw.box("licon", x, TAP_ROW[0], x + CONTACT, TAP_ROW[1])
        draw.box("mcon", x, TAP_ROW[0], x + CONTACT, TAP_ROW[1])
        x += 0.51
    for x in (0.3, 4.35, 8.4):
        draw.box("met1", x, TAP_ROW[0], x + 0.5, HEIGHT)

    # tied gates: g1's b to vdd, g5's b to vss
    draw.box("li", g1["b"] - 0.085, GATE_CONTACT[0], g1["b"] + 0.085, P_BOTTOM + 0.2)
    draw.box("li", g5["b"] - 0.085, N_TOP - 0.1, g5["b"] + 0.085, GATE_CONTACT[1])

    # in and fwd on one met2 track
    in_end = g1["a"]
    draw.box("met2", 0, IN_Y - 0.07, in_end, IN_Y + 0.07)
    drop(cell, g2["a"], IN_Y, g2["a"])
    drop(cell, g1["a"], IN_Y, g1["a"])
    fwd_via = g1["y"] + 0.05
    strap_mcon(cell, g1["y"], IN_Y)
    track_via(cell, fwd_via, IN_Y)
    draw.box("met2", fwd_via, IN_Y - 0.07, PITCH, IN_Y + 0.07)

    # out and ret on the other track; out also drives g6's b
    out_via = g4["y"] - 0.05
    strap_mcon(cell, g4["y"], OUT_Y)
    track_via(cell, out_via, OUT_Y)
    draw.box("met2", 0, OUT_Y - 0.07, out_via, OUT_Y + 0.07)
    drop(cell, g6["b"], OUT_Y, g6["b"])
    ret_via = g4["a"] + 0.05
    drop(cell, ret_via, OUT_Y, g4["a"])
    draw.box("met2", ret_via, OUT_Y - 0.07, PITCH, OUT_Y + 0.07)

    # x2 and x3 over the nfets
    strap_mcon(cell, g2["y_n"], LOCAL_Y)
    draw.box("met1", g5["a"] - 0.07, LOCAL_Y - 0.07, g3["a"] + 0.07, LOCAL_Y + 0.07)
    riser(cell, g5["a"])
    riser(cell, g3["a"])
    strap_mcon(cell, g3["y"], LOCAL_Y)
    draw.box("met1", g3["y"] - 0.07, LOCAL_Y - 0.07, g4["b"] + 0.07, LOCAL_Y + 0.07)
    riser(cell, g6["a"])
    riser(cell, g4["b"])

    # t and s from the bottom edge
    for pin, x, pad in (("t", 3.45, g2["b"]), ("s", 5.75, g3["b"])):
        pad_metal(cell, pad, via=True)
        draw.box("met2", x - 0.07, 0, x + 0.07, CONTROL_Y + 0.07)
        draw.box("met2", min(x, pad) - 0.07, CONTROL_Y - 0.07, max(x, pad) + 0.07, CONTROL_Y + 0.07)
        draw.box("met2", pad - 0.07, CONTROL_Y - 0.07, pad + 0.07, PAD_Y)
        draw.box("met2_pin", x - 0.07, 0, x + 0.07, 0.14)
        draw.label("met2_label", pin, x, 0.07)

    # edge pins
    for pin, x0, y in (("in", 0, IN_Y), ("fwd", PITCH - 0.14, IN_Y), ("out", 0, OUT_Y),
                       ("ret", PITCH - 0.14, OUT_Y)):
        draw.box("met2_pin", x0, y - 0.07, x0 + 0.14, y + 0.07)
        draw.label("met2_label", pin, x0 + 0.07, y)
    for pin, y in (("VSS", 0), ("VDD", HEIGHT)):
        draw.box("met1_pin", 0, y - 0.24, PITCH, y + 0.24)
        draw.label("met1_label", pin, 0.5, y)

    draw.box("boundary", 0, 0, PITCH, HEIGHT)
    return cell


def edge_wire(cell, metal, x1, x2, y):
    # a wire along y from a met2 via at x1 to an edge pin at x2 on the pin's own metal
    if metal == "met1":
        via(cell, x1, y)
    hwire(cell, metal, x1 - 0.07, x2, y)


def input_tile(layout):
    cell = layout.create_cell("input_tile")
    delay = cell_of(layout, delay_element)
    margin = 1.84
    width = margin + PITCH
    outline(cell, width, CONTROL_HEIGHT + height(delay))
    put(cell, delay, margin, CONTROL_HEIGHT)

    # lower row turned about the vertical, so that gclk meets the inverter's A
    place(cell, "tapvpwrvgnd_1", 0.0)
    place(cell, "inv_1", 0.46, mirrored=True)
    place(cell, "dlclkp_1", 1.84, mirrored=True)
    fill(cell, 8.28, width)
    place(cell, "tapvpwrvgnd_1", 0.0, ROW, True)
    place(cell, "inv_2", 0.46, ROW, True)
    place(cell, "clkbuf_4", 1.84, ROW, True)
    fill(cell, 4.60, width, ROW, True)

    # gclk
    box(cell, "li", 1.40, 1.10, 2.00, 1.30)

    # clk_dco onto the gate's clock bar, arm to GATE, clk_ref to the buffer
    via(cell, 5.00, 1.19)
    vwire(cell, "met2", 5.00, 0, 1.19)
    mcon(cell, 6.42, 1.56)
    box(cell, "met1", 6.275, 1.445, 6.565, 2.08)
    via(cell, 6.42, 1.95)
    vwire(cell, "met2", 6.42, 0, 1.95)
    stack(cell, 2.44, 4.40)
    vwire(cell, "met2", 2.44, 0, 4.40)

    # clk_chain down to the spine
    stack(cell, 4.30, 4.28)
    vwire(cell, "met2", 4.30, SPINE_Y, 4.28)
    via(cell, 4.30, SPINE_Y)
    hwire(cell, "met1", 4.14, width, SPINE_Y, 0.26)

    # out from inv_2 Y to the left edge
    stack(cell, 1.15, 3.40)
    hwire(cell, "met2", 0, 1.15, 3.40)

    # pass element: pass_in from inv_1 Y to in, outb from out to inv_2 A
    pins = labels(delay)
    in_metal, _, in_y = pins["in"]
    out_metal, _, out_y = pins["out"]
    in_y += CONTROL_HEIGHT
    out_y += CONTROL_HEIGHT
    assert out_y - in_y >= 0.28, "the margin wiring expects in below out"
    stack(cell, 0.955, 1.90)
    hwire(cell, "met2", 0.955, 1.67, 1.90)
    vwire(cell, "met2", 1.60, 1.83, in_y + 0.07)
    edge_wire(cell, in_metal, 1.60, margin, in_y)
    mcon(cell, 0.73, 4.24)
    box(cell, "met1", 0.09, 4.11, 0.875, 4.37)
    via(cell, 0.25, 4.24)
    vwire(cell, "met2", 0.25, 4.24, out_y + 0.07)
    edge_wire(cell, out_metal, 0.25, margin, out_y)

    # pass element s and t low
    for x in (T_X, S_X):
        via(cell, margin + x, 5.30)
        vwire(cell, "met2", margin + x, 5.30, CONTROL_HEIGHT)

    # column 0's tb_fast_prev and tb_slow_prev high
    via(cell, 10.80, ROW)
    vwire(cell, "met2", 10.80, SLOW_Y - 0.07, ROW)
    hwire(cell, "met2", 10.80, width, SLOW_Y)
    hwire(cell, "met2", 10.80, width, FAST_Y)
    return cell


def end_tile(layout):
    cell = layout.create_cell("end_tile")
    delay = cell_of(layout, delay_element)
    width = PITCH + 0.92
    top = CONTROL_HEIGHT + height(delay)
    outline(cell, width, top)
    put(cell, delay, 0, CONTROL_HEIGHT)

    place(cell, "tapvpwrvgnd_1", 0.0)
    fill(cell, 0.46, width - 0.46)
    place(cell, "tapvpwrvgnd_1", width - 0.46)
    place(cell, "o21ai_0", 0.0, ROW, True)
    fill(cell, 1.84, width - 0.46, ROW, True)
    place(cell, "tapvpwrvgnd_1", width - 0.46, ROW, True)

    # xstate16 loads tb_fast15 and tb_slow15 as a next element would; B1 high
    state_inputs(cell)
    box(cell, "li", 1.515, 3.58, 1.725, 3.76)

    # element 16 held in post-turn: t low, s and ret high
    via(cell, T_X, 5.30)
    vwire(cell, "met2", T_X, 5.30, CONTROL_HEIGHT)
    via(cell, S_X, ROW)
    vwire(cell, "met2", S_X, ROW, CONTROL_HEIGHT)
    ret_metal, _, ret_y = labels(delay)["ret"]
    hwire(cell, ret_metal, PITCH, 9.52, CONTROL_HEIGHT + ret_y)
    if ret_metal == "met1":
        via(cell, 9.45, CONTROL_HEIGHT + ret_y, False)

    # supply straps: the delay tiles' VDD to the control VDD, both VSS rails together
    box(cell, "met1", PITCH, top - 0.24, width, top + 0.24)
    vwire(cell, "met2", 9.45, ROW, top)
    via(cell, 9.45, ROW, False)
    via(cell, 9.45, top, False)
    vwire(cell, "met2", 9.90, 0, CONTROL_HEIGHT)
    via(cell, 9.90, 0, False)
    via(cell, 9.90, CONTROL_HEIGHT, False)
    return cell


def dcdl(layout):
    cell = layout.create_cell("dcdl")
    first = cell_of(layout, input_tile)
    last = cell_of(layout, end_tile)
    control = cell_of(layout, control_element)
    delay = cell_of(layout, delay_element)
    x0 = first.dbbox_per_layer(layer(layout, "boundary")).width()
    put(cell, first, 0, 0)
    for column in range(COLUMNS):
        put(cell, control, x0 + column * PITCH, 0)
        put(cell, delay, x0 + column * PITCH, CONTROL_HEIGHT)
    end_x = x0 + COLUMNS * PITCH
    put(cell, last, end_x, 0)
    width = end_x + last.dbbox_per_layer(layer(layout, "boundary")).width()
    outline(cell, width, CONTROL_HEIGHT + height(delay))

    # ports
    pin(cell, "met2", "clk_ref", 2.37, 0, 2.51, 0.30)
    pin(cell, "met2", "clk_dco", 4.93, 0, 5.07, 0.30)
    pin(cell, "met2", "arm", 6.35, 0, 6.49, 0.30)
    for column in range(COLUMNS):
        x = x0 + column * PITCH + 1.97
        pin(cell, "met2", f"tcode{column}", x - 0.07, 0, x + 0.07, 0.30)
    pin(cell, "met2", "out", 0, 3.33, 0.30, 3.47)
    pin(cell, "met1", "VDD", 0, ROW - 0.24, 0.46, ROW + 0.24)
    pin(cell, "met1", "VSS", 0, -0.24, 0.46, 0.24)
    return cell


def write(build, out):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(KIT_GDS)
    top = build(layout)
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)
    layout.write(out)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for build in (delay_element, control_element, dcdl):
        write(build, os.path.join(folder, build.__name__ + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
