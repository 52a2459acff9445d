# Word-line bank layout

import os

import klayout.db as db

OUTPUT = os.environ.get("WL_BANK_GDS", "build/gds/wl_bank.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("wl_bank")
kit = db.Library.library_by_name("SG13_dev", "sg13g2") or db.Library.library_by_name("SG13_dev")
if kit is None:
    raise SystemExit("wl_bank.py: the SG13_dev PCell library is not loaded, set KLAYOUT_PATH")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
          "Metal5": (67, 25), "TopMetal1": (126, 25)}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
        "Metal5": (67, 2), "TopMetal1": (126, 2)}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# bank floorplan (um)
DRIVER_X = 57.0
DRIVER_Y = 3.5
DRIVER_PITCH = 3.5
DRIVERS = 17
LOGIC_N = 8.3
LOGIC_P = 9.9
RAIL_Y = 9.05
GATE_Y = 7.6
SWITCH_Y = 11.6
TRIM_Y = 4.0
TRIM_PITCH = 0.6
STRING_X = 8.0
STRING_Y = 20.0
CELL_X = 21.58
CELL_PITCH = 3.5
INVERTER_X = [3.0, 6.5, 10.0]
FAN_Y = 14.6
FAN_PITCH = 0.7
PLATE = 32.0
PLATE_ORIGINS = [(1.0, 1.0), (35.0, 1.0), (1.0, 35.0), (35.0, 35.0)]
VWL_STRAP = (11.5, 13.5)
VWL_ISLAND = (68.4, 25.0, 71.6, 30.0)


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(name, x, y, width=0.29, height=0.29):
    box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(metal, text, x, y):
    top.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    top.shapes(layout.layer(*PINS[metal])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def place(device, x, y, **params):
    """Place one kit PCell with its origin at (x, y)."""
    pcell = kit.layout().pcell_id(device)
    variant = layout.add_pcell_variant(kit, pcell, params)
    top.insert(db.DCellInstArray(variant, db.DTrans(db.DVector(x, y))))


def via(cut, x, y, tall=True, upper_tall=None):
    """Draw one via with pads on both metals, long enough for the minimum area."""
    lower = METALS[CUTS.index(cut)]
    upper = METALS[CUTS.index(cut) + 1]
    upper_tall = tall if upper_tall is None else upper_tall
    pad(cut, x, y, 0.19, 0.19)
    pad(lower, x, y, *((0.29, 0.52) if tall else (0.52, 0.29)))
    pad(upper, x, y, *((0.29, 0.52) if upper_tall else (0.52, 0.29)))


def stack(x, y, lowest, highest, tall=True):
    """Draw a via stack from metal lowest to metal highest."""
    for index in range(METALS.index(lowest), METALS.index(highest)):
        via(CUTS[index], x, y, tall)


def via_array(cut, x1, y1, x2, y2, pitch=0.45):
    """Fill a rectangle with cuts, without pads."""
    x = x1
    while x + 0.19 <= x2 + 1e-6:
        y = y1
        while y + 0.19 <= y2 + 1e-6:
            box(cut, x, y, x + 0.19, y + 0.19)
            y += pitch
        x += pitch


def poly_contact(x, y, metal_height=0.36):
    """Contact a gate at (x, y) with a poly pad, Cont and a Metal1 pad."""
    pad("GatPoly", x, y, 0.30, 0.30)
    pad("Cont", x, y, 0.16, 0.16)
    pad("Metal1", x, y, 0.29, metal_height)


# The kit's ntap1 also draws nBuLay, which must stay 1 um from any NMOS (NBL.e), so the n-well
# ties are drawn here instead.
def ntap(x, y):
    """N-well tie, 0.78 um square with four contacts, origin at its lower left."""
    box("Activ", x, y, x + 0.78, y + 0.78)
    for cx in (0.14, 0.48):
        for cy in (0.14, 0.48):
            box("Cont", x + cx, y + cy, x + cx + 0.16, y + cy + 0.16)
    box("Metal1", x + 0.14, y + 0.09, x + 0.64, y + 0.69)


def ptap(x, y):
    place("ptap1", x, y, w="0.78u", l="0.78u")


# driver slices
def driver(row, name_in, name_out):
    x = DRIVER_X
    y = DRIVER_Y + row * DRIVER_PITCH

    # Place the taps and devices. The 6 um output PMOS is drawn as three 2 um fingers to fit the
    # pitch, and LVS merges the fingers into the schematic's single device.
    ptap(x, y + 1.0)
    place("nmos", x + 1.3, y + 0.9, w="0.8u", l="0.13u", ng="1")
    place("nmos", x + 2.6, y + 0.9, w="1.0u", l="0.13u", ng="1")
    place("pmos", x + 4.1, y + 0.9, w="6.0u", l="0.13u", ng="3")
    place("pmos", x + 6.5, y + 0.9, w="1.6u", l="0.13u", ng="1")
    ntap(x + 7.9, y + 1.6)

    # merge the implant of both PMOS
    box("pSD", x + 5.9, y + 0.6, x + 6.6, y + 2.8)

    # wire the input to both first-stage gates
    for gate in (1.705, 6.905):
        box("GatPoly", x + gate - 0.065, y + 0.45, x + gate + 0.065, y + 0.72)
        poly_contact(x + gate, y + 0.45)
        pad("Via1", x + gate, y + 0.45, 0.19, 0.19)
    box("Metal2", x, y + 0.32, x + 7.05, y + 0.58)
    label("Metal2", name_in, x + 0.15, y + 0.45)

    # join the first-stage drains to the output gates
    box("GatPoly", x + 2.94, y + 2.08, x + 3.07, y + 3.1)
    poly_contact(x + 3.005, y + 3.25, 0.32)
    box("GatPoly", x + 4.44, y + 3.0, x + 5.59, y + 3.4)
    poly_contact(x + 5.015, y + 3.25, 0.32)
    box("Metal1", x + 1.88, y + 1.7, x + 2.04, y + 3.395)
    pad("Metal1", x + 1.96, y + 3.25)
    box("Metal1", x + 7.08, y + 2.5, x + 7.24, y + 3.395)
    pad("Metal1", x + 7.16, y + 3.25)
    for column in (1.96, 3.005, 5.015, 7.16):
        pad("Via1", x + column, y + 3.25, 0.19, 0.19)
    box("Metal2", x + 1.815, y + 3.12, x + 7.305, y + 3.38)

    # collect the word line on Metal2 to the right edge
    for column in (3.26, 4.25, 5.27):
        pad("Metal1", x + column, y + 1.13)
        pad("Via1", x + column, y + 1.13, 0.19, 0.19)
    box("Metal2", x + 3.115, y + 1.0, x + 9.2, y + 1.26)
    label("Metal2", name_out, x + 9.05, y + 1.13)

    # drop the sources onto the vertical straps
    for column, height in ((0.39, 1.39), (1.45, 1.3), (2.75, 1.6)):
        stack(x + column, y + height, "Metal1", "Metal3")
    for column in (4.76, 5.78):
        stack(x + column, y + 2.3, "Metal1", "Metal3")
    for column, height in ((6.65, 1.9), (8.29, 1.99)):
        stack(x + column, y + height, "Metal1", "Metal3")


def driver_column():
    names = [(f"sel{row}", f"wl{row}") for row in range(16)] + [("rsel", "rwl")]
    for row, (name_in, name_out) in enumerate(names):
        driver(row, name_in, name_out)

    x = DRIVER_X
    bottom = DRIVER_Y
    top_y = DRIVER_Y + DRIVERS * DRIVER_PITCH
    box("NWell", x + 3.75, bottom + 0.4, x + 9.1, top_y)

    # vertical straps, vss and vdd on Metal3, VWL on Metal3 and a wide Metal4 strap
    box("Metal3", x + 0.1, bottom + 0.2, x + 2.95, top_y + 1.6)
    box("Metal3", x + 4.55, bottom + 0.2, x + 5.95, top_y)
    box("Metal3", x + 6.4, 1.0, x + 8.9, top_y)
    box("Metal4", x + 3.3, bottom + 0.2, x + 6.3, top_y)
    via_array("Via3", x + 4.65, bottom + 0.4, x + 5.85, top_y - 0.2, 0.5)
    label("Metal4", "vwl", x + 4.8, 40.0)

    # tie the vss strap to the capacitor's bottom plate, clear of the VWL strap to the switches
    for row in range(DRIVERS):
        middle = DRIVER_Y + row * DRIVER_PITCH + 1.75
        if VWL_STRAP[0] - 0.6 < middle < VWL_STRAP[1] + 0.6:
            continue
        box("Metal4", x + 0.1, middle - 0.4, x + 2.95, middle + 0.4)
        via_array("Via3", x + 0.3, middle - 0.3, x + 2.8, middle + 0.3, 0.5)
        via_array("Via4", x + 0.3, middle - 0.3, x + 2.8, middle + 0.3, 0.5)
    box("Metal4", x + 0.1, top_y + 0.3, x + 2.95, top_y + 1.6)
    via_array("Via3", x + 0.3, top_y + 0.5, x + 2.8, top_y + 1.4, 0.5)
    via_array("Via4", x + 0.3, top_y + 0.5, x + 2.8, top_y + 1.4, 0.5)
    label("Metal3", "vss", x + 1.5, top_y + 1.0)

    # join the vdd strap to the bottom rail
    via_array("Via3", x + 6.6, 1.2, x + 8.7, 2.4, 0.5)


# level generator logic row: three inverters, eight NAND3 and the tap switches above them
def trim_line_y(bit, complement):
    return TRIM_Y + TRIM_PITCH * (2 * bit + complement) + 0.145


def gate_to_line(x, line_y):
    box("GatPoly", x - 0.065, GATE_Y, x + 0.065, LOGIC_N - 0.1)
    poly_contact(x, GATE_Y)
    pad("Via1", x, GATE_Y, 0.19, 0.19)
    pad("Metal2", x, GATE_Y, 0.29, 0.36)
    box("Metal2", x - 0.145, line_y, x + 0.145, GATE_Y)
    via("Via2", x, line_y, tall=True, upper_tall=False)


def cell_taps(x):
    """Substrate and n-well ties in the gap right of a logic cell."""
    ptap(x + 2.35, LOGIC_N - 0.2)
    stack(x + 2.74, LOGIC_N + 0.19, "Metal1", "Metal5")
    ntap(x + 2.21, LOGIC_P - 0.1)
    stack(x + 2.6, LOGIC_P + 0.29, "Metal1", "Metal3")
    box("Metal3", x + 2.455, RAIL_Y, x + 2.745, LOGIC_P + 0.55)


def inverter(x, bit):
    place("nmos", x, LOGIC_N, w="0.3u", l="0.13u", ng="1")
    place("pmos", x, LOGIC_P, w="0.6u", l="0.13u", ng="1")
    box("GatPoly", x + 0.34, LOGIC_N + 0.3, x + 0.47, LOGIC_P)
    gate_to_line(x + 0.405, trim_line_y(bit, 0))

    # join the drains and take the output down to the complement line
    box("Metal1", x + 0.58, LOGIC_N + 0.3, x + 0.74, LOGIC_P)
    box("Metal1", x + 0.58, RAIL_Y, x + 1.4, RAIL_Y + 0.29)
    pad("Via1", x + 1.25, RAIL_Y + 0.145, 0.19, 0.19)
    pad("Metal2", x + 1.25, RAIL_Y + 0.145)
    box("Metal2", x + 1.105, trim_line_y(bit, 1), x + 1.395, RAIL_Y + 0.145)
    via("Via2", x + 1.25, trim_line_y(bit, 1), tall=True, upper_tall=False)

    # tie the sources to the rails
    stack(x + 0.15, LOGIC_N + 0.15, "Metal1", "Metal5")
    box("Metal1", x + 0.07, RAIL_Y, x + 0.23, LOGIC_P)
    box("Metal1", x + 0.005, RAIL_Y, x + 0.295, RAIL_Y + 0.29)
    stack(x + 0.15, RAIL_Y + 0.145, "Metal1", "Metal3")
    cell_taps(x)


def nand3(x, code):
    # Each three-finger PCell is left unwired inside, so the NMOS fingers form the series stack
    # on shared diffusion and the PMOS fingers alternate between vdd and the output.
    place("nmos", x, LOGIC_N, w="1.35u", l="0.13u", ng="3")
    place("pmos", x, LOGIC_P, w="0.9u", l="0.13u", ng="3")

    # run each input straight through both devices and down to its trim line
    for bit, gate in enumerate((0.405, 0.915, 1.425)):
        box("GatPoly", x + gate - 0.065, LOGIC_N + 0.45, x + gate + 0.065, LOGIC_P)
        gate_to_line(x + gate, trim_line_y(bit, 0 if code >> bit & 1 else 1))

    # join the output drains
    box("Metal1", x + 1.6, LOGIC_N + 0.45, x + 1.76, LOGIC_P)
    box("Metal1", x + 0.58, LOGIC_P + 0.3, x + 0.74, LOGIC_P + 0.7)
    box("Metal1", x + 1.6, LOGIC_P + 0.3, x + 1.76, LOGIC_P + 0.7)
    box("Metal1", x + 0.58, LOGIC_P + 0.5, x + 1.76, LOGIC_P + 0.7)

    # lengthen the stack's inner strips to the minimum Metal1 area
    for column in (0.66, 1.17):
        box("Metal1", x + column - 0.08, LOGIC_N - 0.15, x + column + 0.08, LOGIC_N + 0.45)

    # tie the sources to the rails
    stack(x + 0.15, LOGIC_N + 0.225, "Metal1", "Metal5")
    for column in (0.15, 1.17):
        box("Metal1", x + column - 0.08, RAIL_Y, x + column + 0.08, LOGIC_P)
    box("Metal1", x + 0.005, RAIL_Y, x + 1.295, RAIL_Y + 0.29)
    stack(x + 0.66, RAIL_Y + 0.145, "Metal1", "Metal3", tall=False)
    cell_taps(x)


def switch(x, code):
    place("pmos", x, SWITCH_Y, w="8.0u", l="0.13u", ng="4")

    # gate bar from the NAND3 output
    box("GatPoly", x + 0.34, SWITCH_Y - 0.55, x + 2.0, SWITCH_Y - 0.12)
    poly_contact(x + 1.17, SWITCH_Y - 0.4)
    box("Metal1", x + 1.04, LOGIC_P + 0.5, x + 1.3, SWITCH_Y - 0.4)

    # VWL side up to the wide strap, tap side on its own Metal2 segment
    for column in (0.66, 1.68):
        pad("Metal1", x + column, SWITCH_Y + 0.33, 0.29, 0.52)
        pad("Via1", x + column, SWITCH_Y + 0.33, 0.19, 0.19)
        via("Via2", x + column, SWITCH_Y + 0.33, tall=False)
        via("Via3", x + column, SWITCH_Y + 0.33, tall=False)
    for column in (0.15, 1.17, 2.19):
        pad("Metal1", x + column, SWITCH_Y + 1.545, 0.29, 0.52)
        pad("Via1", x + column, SWITCH_Y + 1.545, 0.19, 0.19)
    right = x + 2.745 if code == 7 else x + 2.335
    box("Metal2", x + 0.005, SWITCH_Y + 1.4, right, SWITCH_Y + 1.69)
    if code == 7:
        # the top of the string is vdd, so tie it to the ntap riser beside it
        box("Metal3", x + 2.455, LOGIC_P + 0.55, x + 2.745, SWITCH_Y + 1.69)
        via("Via2", x + 2.6, SWITCH_Y + 1.545)


def logic_row():
    for bit, x in enumerate(INVERTER_X):
        inverter(x, bit)
    for code in range(8):
        nand3(CELL_X + code * CELL_PITCH, code)
        switch(CELL_X + code * CELL_PITCH, code)

    left = INVERTER_X[0] - 0.6
    right = CELL_X + 7 * CELL_PITCH + 3.3
    box("NWell", left, LOGIC_P - 0.4, right, SWITCH_Y + 2.35)
    rail_left = 1.3

    # trim lines, the true ones labelled at the left edge
    for bit in range(3):
        for complement in (0, 1):
            y = trim_line_y(bit, complement)
            start = 1.0 if complement == 0 else INVERTER_X[bit] + 0.9
            box("Metal3", start, y - 0.145, right - 1.0, y + 0.145)
        label("Metal3", f"trim{bit}", 1.2, trim_line_y(bit, 0))

    # vdd rail between the NMOS and PMOS rows, dropped to the bottom rail at both ends
    box("Metal3", rail_left, RAIL_Y, right + 1.5, RAIL_Y + 0.29)
    for x in (rail_left + 0.3, right + 1.1):
        box("Metal4", x - 0.3, 1.0, x + 0.3, RAIL_Y + 0.29)
        via_array("Via3", x - 0.2, RAIL_Y + 0.05, x + 0.1, RAIL_Y + 0.24)
    box("Metal4", 1.0, 1.0, DRIVER_X + 8.9, 2.6)
    label("Metal4", "vdd", 3.0, 1.8)

    # switch VWL line and the strap to the drivers
    box("Metal2", CELL_X, SWITCH_Y + 0.185, CELL_X + 7 * CELL_PITCH + 2.34, SWITCH_Y + 0.475)
    box("Metal4", CELL_X, VWL_STRAP[0], DRIVER_X + 3.3, VWL_STRAP[1])


# rsil string: dummy, 30 units, dummy, taps 23 to 29 and the top end fanned out to the switches
def string():
    for index in range(32):
        place("rsil", STRING_X + index, STRING_Y, w="0.5u", l="23.6u")
    box("EXTBlock", STRING_X - 0.18, STRING_Y - 0.53, STRING_X + 31.68, STRING_Y + 24.13)
    bottom = STRING_Y - 0.2
    top_y = STRING_Y + 23.8

    def jumper(left, y):
        box("Metal1", STRING_X + left + 0.02, y - 0.145, STRING_X + left + 1.48, y + 0.145)

    # short each dummy along its length
    for index in (0, 31):
        box("Metal1", STRING_X + index + 0.02, bottom - 0.13, STRING_X + index + 0.48, top_y + 0.13)

    # join the units end to end, odd taps at the top and even taps at the bottom
    jumper(0, bottom)
    jumper(30, bottom)
    for k in range(1, 30):
        jumper(k, top_y if k % 2 else bottom)
    stack(STRING_X + 0.75, bottom, "Metal1", "Metal5", tall=False)

    # fan the taps out in order
    # The four left taps turn left and the four right ones turn right, and a tap nearer the
    # middle takes a lower track, so one track serves one tap of each group and no paths cross.
    for i in range(8):
        k = 23 + i
        junction = top_y if k % 2 and k < 30 else bottom
        tap_x = STRING_X + k + 0.75
        switch_x = CELL_X + i * CELL_PITCH + 1.17
        level = 3 - i if i < 4 else i - 4
        track = FAN_Y + FAN_PITCH * level + 0.145
        via("Via1", tap_x, junction, tall=False)
        box("Metal2", tap_x - 0.1, track, tap_x + 0.1, junction)
        via("Via2", tap_x, track, tall=False)
        box("Metal3", min(tap_x, switch_x) - 0.145, track - 0.145, max(tap_x, switch_x) + 0.145, track + 0.145)
        box("Metal3", switch_x - 0.145, SWITCH_Y + 1.4, switch_x + 0.145, track)
        pad("Via2", switch_x, SWITCH_Y + 1.545, 0.19, 0.19)


# hold capacitor: four plates over the bank, bottom plates on vss, top plates on VWL
def capacitor():
    for x, y in PLATE_ORIGINS:
        place("cmim", x, y, w=f"{PLATE:g}u", l=f"{PLATE:g}u")
    box("Metal5", 0.4, 0.4, 67.6, 67.6)

    # bridge the top plates
    box("TopMetal1", 32.0, 10.0, 36.0, 24.0)
    box("TopMetal1", 32.0, 44.0, 36.0, 58.0)
    box("TopMetal1", 10.0, 32.0, 24.0, 36.0)
    box("TopMetal1", 44.0, 32.0, 58.0, 36.0)

    # bring VWL up to the top plates beside the bank
    x1, y1, x2, y2 = VWL_ISLAND
    box("TopMetal1", 66.0, y1 - 0.6, x2, y2 + 0.6)
    box("Metal5", x1, y1, x2, y2)

    # fill the island with TopVia1
    x = x1 + 0.44
    while x + 0.42 <= x2 - 0.42 + 1e-6:
        y = y1 + 0.1
        while y + 0.42 <= y2 - 0.1 + 1e-6:
            box("TopVia1", x, y, x + 0.42, y + 0.42)
            y += 0.84
        x += 0.84
    box("Metal4", DRIVER_X + 6.3, y1 + 1.5, x2, y1 + 3.5)
    via_array("Via4", x1 + 0.2, y1 + 1.7, x2 - 0.2, y1 + 3.3, 0.5)
    label("TopMetal1", "vwl", 69.0, y2)


driver_column()
logic_row()
string()
capacitor()

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wl_bank.py: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
