#!/usr/bin/env python3
# =============================================================================
# dac_array.py  --  common-centroid MIM array of one DAC side
# =============================================================================
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "dac_array.gds")
PNG = os.path.join(ROOT, "doc", "img", "dac_array.png")

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
CAPM = (89, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
LABEL = {MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# -----------------------------------------------------------------------------
# Unit, pitch and top-up
# -----------------------------------------------------------------------------
UNIT = 12.1          # capm side, 300 fF
PLATE = 0.14         # met3 bottom plate beyond capm
GAP = 3.4            # capm to capm, holds one met4 line between plates
PITCH = UNIT + GAP
TAB = 0.6            # met3 tab under each plate for its via2
TOPUP = 1.15         # where the top-up capm was, t bus end

# -----------------------------------------------------------------------------
# Placement, top core row first
# -----------------------------------------------------------------------------
# Digits are bits, g the bridge and d a dummy. Each bit is point-symmetric
# about the array centre. The MSB units and the bridge fill the two middle
# columns so that t keeps to one channel, and b0 pairs with the spare dummy.
# The bridge sits in the lowest core row, next to the x join below it.
CORE = ["0 3 4 5 2 3",
        "3 2 6 6 3 1",
        "1 3 6 6 2 3",
        "3 2 5 g 3 d"]

COLUMNS = len(CORE[0].split()) + 2
ROWS = len(CORE) + 2

# channel right of each column: its met4 line
CHANNEL = ["vss", "x", "vss", "t", "vss", "x", "vss"]

# bottom-plate net of each unit kind, and the met2 track slot of each net
BOTTOM = {"6": "b6", "5": "b5", "4": "b4", "g": "x",
          "3": "b3", "2": "b2", "1": "b1", "0": "b0", "d": "vss"}
TRACKS = ["vss", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4

# collectors under the array, top first
COLLECTORS = ["b6", "b5", "b4", "b3", "b2", "b1", "b0"]

# x join on met5, in the row gap above the bottom dummy row
X_JOIN_Y = UNIT + GAP / 2


def top_net(kind):
    if kind == "d":
        return "vss"
    return "t" if kind in "654g" else "x"


def kind_at(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "d"
    return CORE[ROWS - 2 - row].split()[column - 1]


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac_array")
layers = {}


def box(layer, left, bottom, right, top_edge):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.DBox(left, bottom, right, top_edge))


def label(layer, text, x, y):
    key = LABEL[layer]
    if key not in layers:
        layers[key] = layout.layer(*key)
    top.shapes(layers[key]).insert(db.DText(text, x, y))


def via(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def unit_origin(column, row):
    return column * PITCH, row * PITCH


def channel_centre(column):
    return column * PITCH + UNIT + GAP / 2


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------
# Every unit is drawn alike, mirrored where it taps to the left. Its top plate
# reaches met4 through four via3 at the edge that faces its channel, so the
# met4 over the plate stays small and equal from unit to unit.
def draw_unit(column, row, kind):
    left, bottom = unit_origin(column, row)
    box(CAPM, left, bottom, left + UNIT, bottom + UNIT)
    box(MET3, left - PLATE, bottom - PLATE - TAB, left + UNIT + PLATE, bottom + UNIT + PLATE)

    net = top_net(kind)
    if column < COLUMNS - 1 and CHANNEL[column] == net:
        via_x = left + UNIT - 0.6
        strap = (via_x - 0.2, channel_centre(column))
    elif CHANNEL[column - 1] == net:
        via_x = left + 0.6
        strap = (channel_centre(column - 1), via_x + 0.2)
    else:
        raise SystemExit(f"dac_array: no {net} channel beside column {column}")
    centre_y = bottom + UNIT / 2
    for index in range(4):
        via(VIA3, via_x, centre_y + (index - 1.5) * 0.6, 0.2)
    box(MET4, strap[0], centre_y - 1.1, strap[1], centre_y + 1.1)

    tab_y = bottom - PLATE - TAB / 2
    if kind == "g":
        bridge_drop(left + UNIT / 2, tab_y)
    else:
        via(VIA2, track_x(column, TRACKS.index(BOTTOM[kind])), tab_y, 0.2)


def track_x(column, slot):
    return column * PITCH + 1.5 + slot * TRACK_PITCH


# The bridge's bottom plate steps from its tab straight up to the x join on
# met5, in the row gap under it, so x carries no track under the array.
def bridge_drop(x, tab_y):
    via(VIA3, x, tab_y, 0.2)
    box(MET4, x - 0.6, X_JOIN_Y - 0.6, x + 0.6, tab_y + 0.2)
    via(VIA4, x, X_JOIN_Y, 0.8)


for column in range(COLUMNS):
    for row in range(ROWS):
        draw_unit(column, row, kind_at(column, row))

# -----------------------------------------------------------------------------
# Rails under the array
# -----------------------------------------------------------------------------
VSS_JOIN = (-3.4, -2.4)
COLLECTOR_TOP = -4.4
COLLECTOR_WIDTH = 0.5
COLLECTOR_PITCH = 1.0
LEFT = -2.0
RIGHT = COLUMNS * PITCH - GAP + 2.0


def collector_y(net):
    return COLLECTOR_TOP - COLLECTORS.index(net) * COLLECTOR_PITCH


for net in COLLECTORS:
    y = collector_y(net)
    box(MET3, LEFT, y - COLLECTOR_WIDTH, RIGHT, y)
    label(MET3, net, LEFT + 0.5, y - COLLECTOR_WIDTH / 2)

box(MET3, LEFT, VSS_JOIN[0], RIGHT, VSS_JOIN[1])
box(MET4, LEFT, VSS_JOIN[0], RIGHT, VSS_JOIN[1])
label(MET4, "vss", LEFT + 0.5, sum(VSS_JOIN) / 2)

x_buses = [column for column, net in enumerate(CHANNEL) if net == "x"]
box(MET5, channel_centre(x_buses[0]) - 0.8, X_JOIN_Y - 0.8,
    channel_centre(x_buses[-1]) + 0.8, X_JOIN_Y + 0.8)

# -----------------------------------------------------------------------------
# Bottom-plate tracks
# -----------------------------------------------------------------------------
# A track runs on met2 under its column, from its highest unit down to its
# collector. Tracks pass under the plates of other bits, which only couples
# driven bottom plates to each other.
for column in range(COLUMNS):
    nets = {}
    for row in range(ROWS):
        kind = kind_at(column, row)
        if kind != "g":
            net = BOTTOM[kind]
            nets[net] = max(nets.get(net, row), row)
    for net, highest in nets.items():
        x = track_x(column, TRACKS.index(net))
        upper = highest * PITCH - PLATE - TAB / 2 + 0.2
        if net == "vss":
            lower = sum(VSS_JOIN) / 2 - 0.2
            via(VIA2, x, sum(VSS_JOIN) / 2, 0.2)
            via(VIA3, x, sum(VSS_JOIN) / 2, 0.2)
        else:
            y = collector_y(net) - COLLECTOR_WIDTH / 2
            lower = y - 0.2
            via(VIA2, x, y, 0.2)
        box(MET2, x - TRACK_WIDTH / 2, lower, x + TRACK_WIDTH / 2, upper)

# -----------------------------------------------------------------------------
# Channel lines
# -----------------------------------------------------------------------------
# The vss lines between the t columns and the x columns shield t from x.
top_of_array = (ROWS - 1) * PITCH + UNIT
for column, net in enumerate(CHANNEL):
    x = channel_centre(column)
    if net == "vss":
        box(MET4, x - 0.5, VSS_JOIN[0], x + 0.5, top_of_array)
    elif net == "x":
        highest_strap = (ROWS - 2) * PITCH + UNIT / 2 + 1.1
        box(MET4, x - 0.5, X_JOIN_Y - 0.6, x + 0.5, highest_strap)
        box(MET4, x - 0.6, X_JOIN_Y - 0.6, x + 0.6, X_JOIN_Y + 0.6)
        via(VIA4, x, X_JOIN_Y, 0.8)

# -----------------------------------------------------------------------------
# t bus
# -----------------------------------------------------------------------------
# t carries no MIM top-up. With the drawn comparator, the switch and the route
# estimates t already holds more than Cu/16, and with a top-up of 1.15 um the
# end-transition error at fast reached -0.37 LSB. The bus still ends where the
# top-up was, so the x exit and the outline are unchanged.
t_column = CHANNEL.index("t")
t_x = channel_centre(t_column)
bus_end = top_of_array + 2.0 + TOPUP / 2
bus_top = top_of_array + 2.0 + TOPUP
bus_bottom = PITCH + UNIT / 2 - 1.1
box(MET4, t_x - 0.5, bus_bottom, t_x + 0.5, bus_end + 0.3)
label(MET4, "t", t_x, bus_end)

# -----------------------------------------------------------------------------
# x exit
# -----------------------------------------------------------------------------
# x leaves at the top edge on met5, over its own met4 line. Keep it off the t
# bus, because coupling from t to x adds to the bridge and raises every LSB
# weight.
x_exit = channel_centre(CHANNEL.index("x"))
edge_top = bus_top + 1.0
box(MET5, x_exit - 0.8, X_JOIN_Y - 0.8, x_exit + 0.8, edge_top)
label(MET5, "x", x_exit, edge_top - 0.8)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
area = top.dbbox().width() * top.dbbox().height()
print(f"dac_array: {GDS}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {area:.0f} um2")

if "--png" in sys.argv:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(GDS)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 800, 760)
    print(f"dac_array: {PNG}")
