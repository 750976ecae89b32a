import os
import sys

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "li_label": (67, 5),
          "met1_label": (68, 5), "met2_label": (69, 5), "met1_pin": (68, 16), "met2_pin": (69, 16),
          "boundary": (235, 4)}

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/usr/share/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
KIT = "sky130_fd_sc_hd__"

PITCH = 9.20
ROW = 2.72
CONTROL_HEIGHT = 2 * ROW
COLUMNS = 16

# control tile tracks, shared by every tile that abuts a control tile
SPINE_Y = 0.48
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


def place(cell, kit_name, x, y0=0.0, flipped=False):
    """Place a kit cell with its left edge at x on the row whose bottom is y0."""
    child = cell.layout().cell(KIT + kit_name)
    if flipped:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, y0 + ROW))
    else:
        trans = db.DTrans(db.DVector(x, y0))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))


def fill(cell, x1, x2, y0=0.0, flipped=False):
    x = x1
    for size, name in ((8, "fill_8"), (4, "fill_4"), (2, "fill_2"), (1, "fill_1")):
        while x2 - x > size * 0.46 - 1e-6:
            place(cell, name, x, y0, flipped)
            x += size * 0.46


def outline(cell, width, height):
    box(cell, "boundary", 0, 0, width, height)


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
    hwire(cell, "met1", 0, PITCH, SPINE_Y, 0.20)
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

    # tb_fast_prev to xstate A1, tb_slow_prev to A2
    stack(cell, 0.25, 4.155, False)
    hwire(cell, "met2", 0, 0.32, FAST_Y)
    vwire(cell, "met2", 0.25, FAST_Y, 4.155)
    stack(cell, 0.69, 3.92, False)
    hwire(cell, "met2", 0, 0.76, SLOW_Y)
    vwire(cell, "met2", 0.69, SLOW_Y, 3.92)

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
    pin(cell, "met1", "clk", 0, SPINE_Y - 0.10, 0.30, SPINE_Y + 0.10)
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
    for build in (control_element,):
        write(build, os.path.join(folder, build.__name__ + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
