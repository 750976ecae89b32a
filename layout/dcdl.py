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


# rows of the tile; the core sits high enough for out/ret to pass below the nfets
N_BOTTOM, N_TOP = 1.45, 2.29           # nfet diffusion, w 0.84
GATE_CONTACT = (2.48, 2.65)            # poly licons, 0.19 from both diffusions
P_BOTTOM = 2.885                       # psdm must stay 0.11 off the poly licons
P_WIDE = 1.0
P_TOP = P_BOTTOM + P_WIDE
NWELL_BOTTOM = 2.65
IMPLANT_SPLIT = 2.76
VDD_BUS = (P_BOTTOM + 0.30, P_BOTTOM + 0.60)   # met1 over the pfets
TAP_ROW = (5.08, 5.25)                 # ntap strip under the vdd rail
HEIGHT = 2 * ROW
PAD_Y = sum(GATE_CONTACT) / 2

# in/fwd and out/ret load the line's step directly, so each runs on met2 in a channel of its own and
# its gates are contacted from that side of the rows
FWD_Y = P_TOP + 0.32                   # in/fwd above the pfets
RET_Y = N_BOTTOM - 0.505               # out/ret below the nfets
LOCAL_Y = N_TOP - 0.39                 # x2 and x3, met1
CONTROL_Y = 0.45                       # s and t cross out/ret on met3

CONTACT = 0.17
STRAP_TOP = P_TOP + 0.005

# vss contacts keep 0.19 above the rail contacts that the control tile's kit cells put on this edge
RAIL_CONTACT_Y = 0.36


def contact_rows(bottom, top):
    # licon pitch 0.34 with 0.06 of diffusion beyond the outer ones
    count = max(1, int((top - bottom - 0.12 + 0.17) / 0.34 + 1e-6))
    span = count * CONTACT + (count - 1) * 0.17
    first = (bottom + top - span) / 2
    return [first + 0.34 * index for index in range(count)]


def nand2(cell, origin, mirror, p_width_b, a_pad=True, gap=None):
    """A nand2 drawn with gate b left of gate a before mirroring; a wider gap moves gate a off the output."""
    if gap is None:
        gap = 0.28 if p_width_b == P_WIDE else 0.34
    width = 1.10 + gap
    draw = Drawing(cell, origin, width, mirror)
    left, middle, right = 0.26, 0.69 if p_width_b == P_WIDE else 0.75, 0.84 + gap
    gate_b, gate_a = 0.40, 0.55 + gap
    island = (0.135, 0.965 + gap)
    p_top_b = P_BOTTOM + p_width_b

    # diffusions
    draw.box("diff", island[0], N_BOTTOM, island[1], N_TOP)
    if p_width_b == P_WIDE:
        draw.box("diff", island[0], P_BOTTOM, island[1], P_TOP)
    else:
        # narrow b side, the full-width part keeps 0.075 off the b gate's end cap
        draw.box("diff", island[0], P_BOTTOM, gate_b + 0.225, p_top_b)
        draw.box("diff", gate_b + 0.225, P_BOTTOM, island[1], P_TOP)

    # gates, b contacted in the middle row, a there only if asked
    for gate, top in ((gate_b, p_top_b), (gate_a, P_TOP)):
        draw.box("poly", gate, N_BOTTOM - 0.13, gate + 0.15, top + 0.13)
    pad_low, pad_high = GATE_CONTACT[0] - 0.08, GATE_CONTACT[1] + 0.08
    draw.box("poly", left - 0.135, pad_low, gate_b + 0.15, pad_high)
    pads = [left]
    if a_pad:
        draw.box("poly", gate_a, pad_low, right + 0.135, pad_high)
        pads.append(right)
    for x in pads:
        draw.box("licon", x - 0.085, GATE_CONTACT[0], x + 0.085, GATE_CONTACT[1])
        draw.box("li", x - 0.165, GATE_CONTACT[0] - 0.01, x + 0.165, GATE_CONTACT[1] + 0.01)

    # source and drain contacts
    n_rows = contact_rows(N_BOTTOM, N_TOP - 0.02)
    p_rows = contact_rows(P_BOTTOM, P_TOP)
    p_rows_b = contact_rows(P_BOTTOM, p_top_b)
    for x, rows in ((left, n_rows), (right, n_rows), (left, p_rows_b), (middle, p_rows), (right, p_rows)):
        for y in rows:
            draw.box("licon", x - 0.085, y, x + 0.085, y + CONTACT)

    # output: nfet drain (right) to the pfet drain (middle), crossing gate a at the top of the nfet
    # so that the strap runs beside the gates only where it must
    n_low, n_high = n_rows[0] - 0.08, n_rows[-1] + CONTACT + 0.08
    draw.box("li", right - 0.085, n_low, right + 0.085, n_high)
    draw.box("li", middle - 0.085, n_high - 0.17, right + 0.085, n_high)
    draw.box("li", middle - 0.085, n_high - 0.17, middle + 0.085, p_rows[-1] + CONTACT + 0.08)

    # vss down to the rail, vdd to the met1 bus over the pfets
    draw.box("li", left - 0.085, 0.03, left + 0.085, n_high)
    draw.square("mcon", left, RAIL_CONTACT_Y, CONTACT)
    draw.box("met1", left - 0.145, 0, left + 0.145, RAIL_CONTACT_Y + 0.115)
    for x, rows in ((left, p_rows_b), (right, p_rows)):
        draw.box("li", x - 0.085, rows[0] - 0.08, x + 0.085, max(rows[-1] + 0.25, VDD_BUS[1] - 0.04))
        draw.square("mcon", x, sum(VDD_BUS) / 2, CONTACT)

    return {"b": draw.x(left), "a": draw.x(right), "gate_a": draw.x(gate_a + 0.075), "y": draw.x(middle),
            "y_n": draw.x(right), "jog": n_high - 0.085, "width": width}


def via2(cell, x, y):
    draw = Drawing(cell)
    draw.square("via2", x, y, 0.2)
    draw.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    draw.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def strap_mcon(cell, x, y):
    draw = Drawing(cell)
    draw.square("mcon", x, y, CONTACT)
    draw.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def track_via(cell, x, y):
    draw = Drawing(cell)
    draw.square("via", x, y, 0.15)
    draw.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    draw.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def pad_metal(cell, x, y=PAD_Y):
    strap_mcon(cell, x, y)
    Drawing(cell).box("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def gate_pad(cell, x, y):
    # poly contact away from the middle row, with its npc
    draw = Drawing(cell)
    draw.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    draw.square("licon", x, y, CONTACT)
    draw.box("li", x - 0.165, y - 0.095, x + 0.165, y + 0.095)
    draw.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    pad_metal(cell, x, y)
    track_via(cell, x, y)


def delay_element(layout):
    cell = layout.create_cell("delay_element")
    draw = Drawing(cell)

    # gates after the ptap column; g2 and g1 take in on one contact, g4 and g6 share out
    g5 = nand2(cell, 0.46, False, 0.42)
    g2 = nand2(cell, 1.90, False, 0.42, a_pad=False)
    g1 = nand2(cell, 3.34, True, 0.42, a_pad=False, gap=0.40)
    g3 = nand2(cell, 4.84, True, 0.42)
    g6 = nand2(cell, 6.28, True, P_WIDE)
    g4 = nand2(cell, 7.66, True, P_WIDE, a_pad=False, gap=0.38)

    # rails; the vdd rail reaches down over the ntap contacts
    draw.box("met1", 0, -0.24, PITCH, 0.24)
    draw.box("met1", 0, TAP_ROW[0] - 0.06, PITCH, HEIGHT + 0.24)

    # wells, implants and the npc of the middle row
    draw.box("nwell", 0, NWELL_BOTTOM, PITCH, HEIGHT)
    draw.box("nsdm", 0.44, N_BOTTOM - 0.125, PITCH, IMPLANT_SPLIT)
    draw.box("psdm", 0, N_BOTTOM - 0.125, 0.44, IMPLANT_SPLIT)
    draw.box("psdm", 0, IMPLANT_SPLIT, PITCH, P_TOP + 0.125)
    draw.box("nsdm", 0, TAP_ROW[0] - 0.125, PITCH, HEIGHT)
    draw.box("npc", 0, GATE_CONTACT[0] - 0.10, PITCH, GATE_CONTACT[1] + 0.10)

    # ptap column
    draw.box("tap", 0.145, N_BOTTOM, 0.315, N_TOP)
    for y in contact_rows(N_BOTTOM + 0.06, N_TOP - 0.06):
        draw.box("licon", 0.145, y, 0.315, y + CONTACT)
    draw.box("li", 0.145, 0.03, 0.315, N_TOP - 0.04)
    draw.square("mcon", 0.23, RAIL_CONTACT_Y, CONTACT)
    draw.box("met1", 0.085, 0, 0.375, RAIL_CONTACT_Y + 0.115)

    # ntap strip under the vdd rail, and the pfet bus tied to the rail by two straps
    draw.box("tap", 0.2, TAP_ROW[0], PITCH - 0.2, TAP_ROW[1])
    draw.box("li", 0.1, TAP_ROW[0], PITCH - 0.1, TAP_ROW[1])
    x = 0.32
    while x + 0.32 < PITCH:
        draw.box("licon", x, TAP_ROW[0], x + CONTACT, TAP_ROW[1])
        draw.box("mcon", x, TAP_ROW[0], x + CONTACT, TAP_ROW[1])
        x += 0.51
    draw.box("met1", 0, VDD_BUS[0], PITCH, VDD_BUS[1])
    for x in (0.23, 6.95):
        draw.box("met1", x - 0.15, VDD_BUS[0], x + 0.15, TAP_ROW[0])

    # tied gates: g1's b to vdd, g5's b to vss
    draw.box("li", g1["b"] - 0.085, GATE_CONTACT[0], g1["b"] + 0.085, P_BOTTOM + 0.2)
    draw.box("li", g5["b"] - 0.085, N_TOP - 0.1, g5["b"] + 0.085, GATE_CONTACT[1])

    # in: the a gates of g2 and g1 meet above the pfets on one contact
    shared = g2["gate_a"]
    for x in (g2["gate_a"], g1["gate_a"]):
        draw.box("poly", x - 0.075, P_TOP, x + 0.075, FWD_Y + 0.075)
    draw.box("poly", g2["gate_a"] - 0.075, FWD_Y - 0.075, g1["gate_a"] + 0.075, FWD_Y + 0.075)
    gate_pad(cell, shared, FWD_Y)
    draw.box("met2", 0, FWD_Y - 0.07, shared, FWD_Y + 0.07)

    # fwd from the top of g1's strap
    strap_mcon(cell, g1["y"], STRAP_TOP - 0.085)
    track_via(cell, g1["y"], FWD_Y)
    draw.box("met1", g1["y"] - 0.115, STRAP_TOP - 0.085, g1["y"] + 0.115, FWD_Y)
    draw.box("met2", g1["y"], FWD_Y - 0.07, PITCH, FWD_Y + 0.07)

    # out: g4's nfet drain down to the track, and up through the middle row to g6's b
    out_x = g4["y_n"]
    draw.box("li", out_x - 0.085, RET_Y - 0.085, out_x + 0.085, N_BOTTOM + 0.2)
    draw.box("li", out_x - 0.085, N_TOP - 0.2, out_x + 0.085, GATE_CONTACT[1] + 0.01)
    draw.box("li", g6["b"], GATE_CONTACT[0] - 0.01, out_x + 0.085, GATE_CONTACT[1] + 0.01)
    strap_mcon(cell, out_x, RET_Y)
    track_via(cell, out_x, RET_Y)
    draw.box("met2", 0, RET_Y - 0.07, out_x, RET_Y + 0.07)

    # ret: g4's a gate contacted below the nfets
    ret_x = out_x + 0.50
    draw.box("poly", g4["gate_a"] - 0.075, RET_Y, g4["gate_a"] + 0.075, N_BOTTOM - 0.13)
    draw.box("poly", g4["gate_a"] - 0.075, RET_Y - 0.165, ret_x, RET_Y + 0.165)
    gate_pad(cell, ret_x, RET_Y)
    draw.box("met2", ret_x, RET_Y - 0.07, PITCH, RET_Y + 0.07)

    # x2 and x3 over the nfets
    strap_mcon(cell, g2["y_n"], LOCAL_Y)
    draw.box("met1", g5["a"] - 0.07, LOCAL_Y - 0.07, g3["a"] + 0.07, LOCAL_Y + 0.07)
    strap_mcon(cell, g3["y"], g3["jog"])
    draw.box("met1", g3["y"] - 0.07, LOCAL_Y - 0.07, g3["y"] + 0.07, g3["jog"])
    draw.box("met1", g3["y"] - 0.07, LOCAL_Y - 0.07, g4["b"] + 0.07, LOCAL_Y + 0.07)
    for x in (g5["a"], g3["a"], g6["a"], g4["b"]):
        pad_metal(cell, x)
        draw.box("met1", x - 0.07, LOCAL_Y - 0.07, x + 0.07, PAD_Y)

    # t and s from the bottom edge, over out/ret on met3
    for pin, x, pad in (("t", 3.45, g2["b"]), ("s", 5.75, g3["b"])):
        draw.box("met2", x - 0.07, 0, x + 0.07, CONTROL_Y)
        via2(cell, x, CONTROL_Y)
        draw.box("met3", x - 0.15, CONTROL_Y, x + 0.15, PAD_Y + 0.15)
        draw.box("met3", min(x, pad) - 0.15, PAD_Y - 0.15, max(x, pad) + 0.15, PAD_Y + 0.15)
        via2(cell, pad, PAD_Y)
        pad_metal(cell, pad)
        draw.square("via", pad, PAD_Y, 0.15)
        draw.box("met2_pin", x - 0.07, 0, x + 0.07, 0.14)
        draw.label("met2_label", pin, x, 0.07)

    # edge pins
    for pin, x0, y in (("in", 0, FWD_Y), ("fwd", PITCH - 0.14, FWD_Y), ("out", 0, RET_Y),
                       ("ret", PITCH - 0.14, RET_Y)):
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
    assert in_y - out_y >= 0.28 and out_metal == "met2", "the margin wiring expects out below in, on met2"
    stack(cell, 0.955, 1.90)
    hwire(cell, "met2", 0.955, 1.67, 1.90)
    vwire(cell, "met2", 1.60, 1.83, in_y + 0.07)
    edge_wire(cell, in_metal, 1.60, margin, in_y)
    mcon(cell, 0.73, 4.24)
    box(cell, "met1", 0.09, 4.11, 0.875, 4.37)
    via(cell, 0.25, 4.24)
    vwire(cell, "met2", 0.25, 4.24, out_y)

    # outb crosses the in riser on met1 and drops onto the pass element's own out track
    via(cell, 0.25, out_y)
    hwire(cell, "met1", 0.25, margin + 0.30, out_y)
    via(cell, margin + 0.30, out_y)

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
