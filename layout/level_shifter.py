#!/usr/bin/env python3
# =============================================================================
# level_shifter.py  --  mirrored level-up latch with output inverter
# =============================================================================
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "level_shifter.gds")

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
NPC = (95, 20)
LI1_LABEL = (67, 5)

# -----------------------------------------------------------------------------
# Rows, in um from the bottom of the p-tap
# -----------------------------------------------------------------------------
CUT = 0.17           # licon and mcon side
END = 0.29           # diffusion past a gate, contact 0.06 from the gate
TAP_HEIGHT = 0.41
PTAP_Y = 0.0
NMOS_Y = 0.75        # bottom of every nfet
PMOS_Y = 2.30        # bottom of every pfet
NTAP_Y = 3.42

# long loads and keepers share one poly per side, inner edge here
INNER = 1.15
LOAD_L = 4.0
KEEP_L = 0.5

# gate contacts of the latch, one level per net so the cross lines pass
Q_LEVEL = 1.505      # q line, and the contact of the gate that q drives
QB_LEVEL = 1.905     # qb line

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("level_shifter")
layers = {}


def box(layer, left, bottom, right, top_edge):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.DBox(min(left, right), min(bottom, top_edge),
                                             max(left, right), max(bottom, top_edge)))


def cut(layer, x, y):
    box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def label(text, x, y):
    if LI1_LABEL not in layers:
        layers[LI1_LABEL] = layout.layer(*LI1_LABEL)
    top.shapes(layers[LI1_LABEL]).insert(db.DText(text, x, y))


def contacts(x, bottom, width):
    """licon column in a diffusion, with li1 over it; returns the cut centres"""
    if width < 0.8:
        centres = [bottom + width / 2]
    else:
        centres = [bottom + 0.21, bottom + width - 0.21]
    for y in centres:
        cut(LICON, x, y)
    box(LI1, x - CUT / 2, centres[0] - CUT / 2 - 0.08, x + CUT / 2, centres[-1] + CUT / 2 + 0.08)
    return centres


def poly_contact(x, y):
    cut(LICON, x, y)
    box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(LI1, x - CUT / 2, y - CUT / 2 - 0.08, x + CUT / 2, y + CUT / 2 + 0.08)


def metal_contact(x, y):
    cut(MCON, x, y)


def device(gate_left, length, bottom, width):
    """diffusion of one single-finger device; returns source and drain contact x"""
    box(DIFF, gate_left - END, bottom, gate_left + length + END, bottom + width)
    return gate_left - END / 2, gate_left + length + END / 2


# -----------------------------------------------------------------------------
# Latch halves
# -----------------------------------------------------------------------------
# side -1 is the q half, +1 the qb half, drawn as mirror images about x = 0.
# Each half is a weak inverter (long pfet load over its keeper on one poly)
# whose output spine runs up at the inner edge, next to the lvt pull-downs.
def half(side, out, gate_net):
    def mirrored(x0, x1):
        return (x0, x1) if side > 0 else (-x1, -x0)

    # load and keeper on one poly
    gate = mirrored(INNER, INNER + LOAD_L)
    keeper_gate = mirrored(INNER, INNER + KEEP_L)
    box(POLY, gate[0], PMOS_Y - 0.13, gate[1], PMOS_Y + 0.42 + 0.13)
    box(POLY, keeper_gate[0], NMOS_Y - 0.13, keeper_gate[1], PMOS_Y)

    # diffusions, drains at the inner edge
    load = mirrored(INNER - END, INNER + LOAD_L + END)
    keeper = mirrored(INNER - END, INNER + KEEP_L + END)
    box(DIFF, load[0], PMOS_Y, load[1], PMOS_Y + 0.42)
    box(DIFF, keeper[0], NMOS_Y, keeper[1], NMOS_Y + 0.42)
    drain_x = side * (INNER - END / 2)
    load_source_x = side * (INNER + LOAD_L + END / 2)
    keeper_source_x = side * (INNER + KEEP_L + END / 2)

    # output spine from keeper drain to load drain
    contacts(drain_x, NMOS_Y, 0.42)
    contacts(drain_x, PMOS_Y, 0.42)
    box(LI1, drain_x - CUT / 2, NMOS_Y + 0.045, drain_x + CUT / 2, PMOS_Y + 0.375)

    # sources to the rails
    contacts(load_source_x, PMOS_Y, 0.42)
    box(LI1, load_source_x - CUT / 2, PMOS_Y + 0.045, load_source_x + CUT / 2, NTAP_Y + 0.2)
    contacts(keeper_source_x, NMOS_Y, 0.42)
    box(LI1, keeper_source_x - CUT / 2, PTAP_Y + 0.2, keeper_source_x + CUT / 2, NMOS_Y + 0.375)

    # lvt pull-down, its vss source shared at x = 0
    pull_gate = mirrored(0.15, 0.30)
    box(POLY, pull_gate[0], NMOS_Y - 0.13, pull_gate[1], 2.25)
    pull_drain_x = side * (0.30 + END / 2)
    contacts(pull_drain_x, NMOS_Y, 1.0)
    box(LI1, drain_x, NMOS_Y + 0.045, pull_drain_x, NMOS_Y + 0.375)

    # input contact above the pull-down
    pad = mirrored(0.15, 0.42)
    box(POLY, pad[0], 1.92, pad[1], 2.25)
    input_x = side * 0.285
    poly_contact(input_x, 2.085)
    label("a" if side < 0 else "ab", input_x, 2.085)

    # contact of this half's gate, on the poly between the rows
    gate_x = side * (INNER + KEEP_L / 2)
    gate_level = QB_LEVEL if gate_net == "qb" else Q_LEVEL
    poly_contact(gate_x, gate_level)
    metal_contact(gate_x, gate_level)

    # this half's output picks up its met1 line on the spine
    out_level = Q_LEVEL if out == "q" else QB_LEVEL
    metal_contact(drain_x, out_level)
    return drain_x, gate_x


q_spine, qb_gate = half(-1, "q", "qb")
qb_spine, q_gate = half(+1, "qb", "q")

# shared source and lvt implant of the pull-downs
box(DIFF, -0.59, NMOS_Y, 0.59, NMOS_Y + 1.0)
contacts(0.0, NMOS_Y, 1.0)
box(LI1, -CUT / 2, PTAP_Y + 0.2, CUT / 2, NMOS_Y + 0.5)
box(LVTN, -0.59 - 0.18, NMOS_Y - 0.18, 0.59 + 0.18, NMOS_Y + 1.0 + 0.18)
box(NPC, -0.47, 1.9, 0.47, 2.27)

# -----------------------------------------------------------------------------
# Output inverter, on the q side
# -----------------------------------------------------------------------------
INV_GATE = -6.15
INV_P_W = 0.42
box(POLY, INV_GATE, NMOS_Y - 0.13, INV_GATE + 0.15, PMOS_Y + INV_P_W + 0.13)
nsource, ndrain = device(INV_GATE, 0.15, NMOS_Y, 0.42)
psource, pdrain = device(INV_GATE, 0.15, PMOS_Y, INV_P_W)
contacts(nsource, NMOS_Y, 0.42)
contacts(ndrain, NMOS_Y, 0.42)
contacts(psource, PMOS_Y, INV_P_W)
contacts(pdrain, PMOS_Y, INV_P_W)
box(LI1, nsource - CUT / 2, PTAP_Y + 0.2, nsource + CUT / 2, NMOS_Y + 0.375)
box(LI1, psource - CUT / 2, PMOS_Y + 0.13, psource + CUT / 2, NTAP_Y + 0.2)
box(LI1, ndrain - CUT / 2, NMOS_Y + 0.045, ndrain + CUT / 2, PMOS_Y + INV_P_W - 0.045)
label("y", ndrain, 2.0)

inverter_x = INV_GATE - 0.135
box(POLY, INV_GATE - 0.27, Q_LEVEL - 0.165, INV_GATE + 0.15, Q_LEVEL + 0.165)
poly_contact(inverter_x, Q_LEVEL)
metal_contact(inverter_x, Q_LEVEL)

# -----------------------------------------------------------------------------
# Cross lines on met1
# -----------------------------------------------------------------------------
# q runs from the inverter gate past its own spine to the qb-half gate. qb
# carries an unconnected stub of the same length on the other side, so both
# nodes see the same wiring. The inverter gates (about 2 fF) stay on q alone,
# since a dummy gate on qb would add devices to the schematic; they slow only
# the edge of q that the weak load drives.
half_line = 0.115
box(MET1, inverter_x - 0.145, Q_LEVEL - half_line, q_gate + 0.145, Q_LEVEL + half_line)
box(MET1, -(inverter_x - 0.145), QB_LEVEL - half_line, qb_gate - 0.145, QB_LEVEL + half_line)

# -----------------------------------------------------------------------------
# Taps, implants and well
# -----------------------------------------------------------------------------
LEFT = INV_GATE - END
RIGHT = INNER + LOAD_L + END
for y in (PTAP_Y, NTAP_Y):
    box(TAP, LEFT, y, RIGHT, y + TAP_HEIGHT)
    box(LI1, LEFT, y, RIGHT, y + TAP_HEIGHT)
    x = LEFT + 0.21
    while x + 0.21 <= RIGHT:
        cut(LICON, x, y + TAP_HEIGHT / 2)
        x += 0.5
label("vss", 0.0, PTAP_Y + TAP_HEIGHT / 2)
label("vdig", 0.0, NTAP_Y + TAP_HEIGHT / 2)

box(PSDM, LEFT - 0.125, PTAP_Y - 0.125, RIGHT + 0.125, PTAP_Y + TAP_HEIGHT + 0.125)
box(NSDM, LEFT - 0.125, NMOS_Y - 0.125, RIGHT + 0.125, NMOS_Y + 1.0 + 0.125)
box(PSDM, LEFT - 0.125, PMOS_Y - 0.125, RIGHT + 0.125, PMOS_Y + 0.84 + 0.125)
box(NSDM, LEFT - 0.125, NTAP_Y - 0.125, RIGHT + 0.125, NTAP_Y + TAP_HEIGHT + 0.125)
box(NWELL, LEFT - 0.18, PMOS_Y - 0.18, RIGHT + 0.18, NTAP_Y + TAP_HEIGHT + 0.18)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
bbox = top.dbbox()
print(f"level_shifter: {GDS}, {bbox.width():.2f} x {bbox.height():.2f} um, "
      f"{bbox.width() * bbox.height():.0f} um2")
