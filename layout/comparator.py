#!/usr/bin/env python3
# =============================================================================
# comparator.py  --  mirrored dynamic amplifier and latch
# =============================================================================
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "comparator.gds")
PNG = os.path.join(ROOT, "doc", "img", "comparator.png")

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
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {LI1: (67, 5), MET1: (68, 5)}

# -----------------------------------------------------------------------------
# Matched groups
# -----------------------------------------------------------------------------
# Total W is fingers times finger width, and it must stay that of the
# schematic, where each finger is its own instance.
PAIR_W, PAIR_L, PAIR_FINGERS = 2.5, 1.0, 2
DRIVER_W, DRIVER_L, DRIVER_FINGERS = 3.05, 0.15, 4
LATCH_N_W, LATCH_N_L = 1.5, 0.25
LATCH_P_W, LATCH_P_L = 1.0, 0.35
TAIL_W, TAIL_L = 0.84, 1.0
FOOT_W, FOOT_L = 1.0, 0.15
PULL_UP_L = 0.7

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------
CUT = 0.17           # licon and mcon side
VIA_CUT = 0.15
END = 0.29           # diffusion past a gate, contact 0.06 from the gate
SHARED = 0.33        # shared source between two gates
GAP = 0.27           # diffusion to diffusion and to tap
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
LVT_OVER = 0.18
TAP_HEIGHT = 0.41
LINE = 0.23          # met1 and met2 line width
PAD = 0.29           # met1 over an mcon
VIA_PAD = 0.32       # met1 and met2 over a via

# -----------------------------------------------------------------------------
# Rows, in um from the bottom of the p-tap
# -----------------------------------------------------------------------------
GRID = 0.005
BAR_A_Y = 1.085                            # da comb under the drivers
DRIVER_Y = BAR_A_Y + 0.505
BAR_B_Y = DRIVER_Y + DRIVER_W + 0.505      # db comb over them
TOP_PTAP_Y = BAR_B_Y + BAR_A_Y - TAP_HEIGHT   # p-tap over the drivers, mirror of the lower one
LATCH_N_Y = TOP_PTAP_Y + TAP_HEIGHT + 1.325
LATCH_P_Y = LATCH_N_Y + 3.00
NTAP_Y = LATCH_P_Y + 1.30
TAIL_Y = NTAP_Y + 0.68
TAIL_TOP = TAIL_Y + 2 * END + TAIL_L
PAIR_Y = TAIL_TOP + 1.12                   # over its drain tracks
TOP_TAP_Y = PAIR_Y + PAIR_W + 1.17         # over its gate tracks

FOOT_BAR_A_Y = TAP_HEIGHT + 0.255          # foot bars inside both p-taps
FOOT_BAR_B_Y = TOP_PTAP_Y - 0.255
SA_TRACK = DRIVER_Y + DRIVER_W / 2 + 0.50
SB_TRACK = DRIVER_Y + DRIVER_W / 2 - 0.50
FOOT_GATE_Y = -1.45                        # footer under the lower p-tap
CLK_FOOT_Y = -2.10
CLKB_LEVEL = LATCH_N_Y - 0.35
SA_LEVEL = LATCH_N_Y + 0.75
OUTER_LEVEL = LATCH_N_Y + 1.775   # node lines, each from its output to the centre
CROSS_LEVEL = OUTER_LEVEL + 0.45  # where the node lines cross
INNER_LEVEL = OUTER_LEVEL + 0.90  # from the centre to the far half's gate
CLK_LEVEL = LATCH_P_Y + 0.74
FAR_DRAIN_TRACK = PAIR_Y - 0.82           # da and db under the pair
NEAR_DRAIN_TRACK = PAIR_Y - 0.32
NEAR_GATE_TRACK = PAIR_Y + PAIR_W + 0.32   # inp and inn over it
FAR_GATE_TRACK = NEAR_GATE_TRACK + 0.50

TAP_LINK_X = 3.55    # latch taps down to the p-tap over the drivers, on li1

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
layers = {}
merged_boxes = {LVTN: [], NSDM: [], PSDM: []}


def layer_index(layer):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    return layers[layer]


def snap(value):
    return round(value / GRID) * GRID


def box(layer, left, bottom, right, top_edge):
    left, bottom, right, top_edge = snap(left), snap(bottom), snap(right), snap(top_edge)
    shape = db.DBox(min(left, right), min(bottom, top_edge), max(left, right), max(bottom, top_edge))
    if layer in merged_boxes:
        merged_boxes[layer].append(shape)
        return
    top.shapes(layer_index(layer)).insert(shape)


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layer_index(LABEL[layer])).insert(db.DText(text, x, y))


def line(layer, x0, y0, x1, y1):
    """met1 or met2 line of LINE width between two points on one axis"""
    half = LINE / 2
    box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def column(x, bottom, top_edge):
    """licon column in a diffusion from bottom to top, with li1 over it"""
    count = max(1, int((top_edge - bottom - 0.42) / 0.5 + 1e-6) + 1)
    if count == 1:
        centres = [(bottom + top_edge) / 2]
    else:
        pitch = (top_edge - bottom - 0.42) / (count - 1)
        centres = [snap(bottom + 0.21 + k * pitch) for k in range(count)]
    for y in centres:
        square(LICON, x, y, CUT)
    box(LI1, x - CUT / 2, centres[0] - CUT / 2 - 0.08, x + CUT / 2, centres[-1] + CUT / 2 + 0.08)


def poly_contact(x, y):
    box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square(LICON, x, y, CUT)
    square(NPC, x, y, CUT + 0.2)
    box(LI1, x - CUT / 2, y - CUT / 2 - 0.08, x + CUT / 2, y + CUT / 2 + 0.08)


def metal_contact(x, y):
    square(MCON, x, y, CUT)
    square(MET1, x, y, PAD)


def via(x, y):
    square(VIA, x, y, VIA_CUT)
    square(MET1, x, y, VIA_PAD)
    square(MET2, x, y, VIA_PAD)


def device(gate_x, length, bottom, width, implant_layer, poly_bottom=None, poly_top=None, lvt=False):
    """single gate with its own diffusion; returns the left and right contact x"""
    half = length / 2
    box(DIFF, gate_x - half - END, bottom, gate_x + half + END, bottom + width)
    implant(implant_layer, gate_x - half - END, bottom, gate_x + half + END, bottom + width)
    box(POLY, gate_x - half, bottom - ENDCAP if poly_bottom is None else poly_bottom,
        gate_x + half, bottom + width + ENDCAP if poly_top is None else poly_top)
    if lvt:
        box(LVTN, gate_x - half - END - LVT_OVER, bottom - LVT_OVER,
            gate_x + half + END + LVT_OVER, bottom + width + LVT_OVER)
    left, right = gate_x - half - END / 2, gate_x + half + END / 2
    column(left, bottom, bottom + width)
    column(right, bottom, bottom + width)
    return left, right


def implant(layer, left, bottom, right, top_edge):
    box(layer, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top_edge + IMPLANT)


def tap_strip(y, left, right, implant_layer):
    box(TAP, left, y, right, y + TAP_HEIGHT)
    box(LI1, left, y, right, y + TAP_HEIGHT)
    x = left + 0.25
    while x + 0.25 <= right:
        square(LICON, x, y + TAP_HEIGHT / 2, CUT)
        x += 0.5
    implant(implant_layer, left, y, right, y + TAP_HEIGHT)


# -----------------------------------------------------------------------------
# Common-centroid rows
# -----------------------------------------------------------------------------
# Each island is an A gate and a B gate on a shared source, with each drain
# at its own end. Islands alternate A B and B A, so the row reads A B B A
# (A B B A A B B A with four islands), both centroids sit on the centre
# line, and half the fingers of each device carry current to the left and
# half to the right. Dummies outside are separate islands whose gate, source
# and drain all sit on the supply; netgen drops such shorted devices.
#
# Both ends of such a row are A drains, which face the dummies. A tap between
# neighbouring islands gives every B drain, and the A drains in the middle, a
# supply neighbour at the same distance, so the drains of A and B load alike.
ISLAND_TAP = 0.29
ISLAND_GAP = 2 * GAP + ISLAND_TAP


def island_centres(count, length):
    width = 2 * END + 2 * length + SHARED
    pitch = width + ISLAND_GAP
    return [(k - (count - 1) / 2) * pitch for k in range(count)], width


def common_centroid(count, length, bottom, width, implant_layer, tap_layer):
    centres, island_width = island_centres(count, length)
    offset = SHARED / 2 + length / 2
    drain = SHARED / 2 + length + END / 2
    top_edge = bottom + width
    a_drains, b_drains, sources, a_gates, b_gates = [], [], [], [], []
    for k, centre in enumerate(centres):
        a_side = -1 if k % 2 == 0 else 1
        left, right = centre - island_width / 2, centre + island_width / 2
        box(DIFF, left, bottom, right, top_edge)
        implant(implant_layer, left, bottom, right, top_edge)
        for x in (centre - drain, centre, centre + drain):
            column(x, bottom, top_edge)
        a_drains.append(centre + a_side * drain)
        b_drains.append(centre - a_side * drain)
        sources.append(centre)
        a_gates.append(centre + a_side * offset)
        b_gates.append(centre - a_side * offset)

    # island taps, their implant filling the gap between the islands' own
    for x in [(a + b) / 2 for a, b in zip(centres, centres[1:])]:
        box(TAP, x - ISLAND_TAP / 2, bottom, x + ISLAND_TAP / 2, top_edge)
        column(x, bottom, top_edge)
        half_gap = ISLAND_GAP / 2 - IMPLANT
        box(tap_layer, x - half_gap, bottom - IMPLANT, x + half_gap, top_edge + IMPLANT)
    outer = centres[-1] + island_width / 2
    return a_drains, b_drains, sources, a_gates, b_gates, outer


def dummy(gate_x, length, bottom, width, implant_layer):
    half = length / 2
    box(DIFF, gate_x - half - END, bottom, gate_x + half + END, bottom + width)
    implant(implant_layer, gate_x - half - END, bottom, gate_x + half + END, bottom + width)
    column(gate_x - half - END / 2, bottom, bottom + width)
    column(gate_x + half + END / 2, bottom, bottom + width)
    return gate_x - half - END, gate_x + half + END


# -----------------------------------------------------------------------------
# Crossed tracks
# -----------------------------------------------------------------------------
# Net P runs near the row on the left and far from it on the right, net Q
# the other way round, so that each is the other's image in the centre line.
# At the centre Q bridges on met2 and P steps on met1. P takes a met2 hop of
# the bridge's length on its left half, so both nets have two vias.
BRIDGE = 0.45
HOP_X = -2.50        # over the left island of the pair


def crossed_tracks(near, far, near_end, far_end):
    hop = abs(far - near) + 2 * BRIDGE

    # Q: far on the left, bridge, near on the right
    line(MET1, -far_end, far, -BRIDGE, far)
    via(-BRIDGE, far)
    line(MET2, -BRIDGE, far, -BRIDGE, near)
    line(MET2, -BRIDGE, near, BRIDGE, near)
    via(BRIDGE, near)
    line(MET1, BRIDGE, near, near_end, near)

    # P: near on the left with its hop, step, far on the right
    line(MET1, -near_end, near, HOP_X, near)
    via(HOP_X, near)
    line(MET2, HOP_X, near, HOP_X + hop, near)
    via(HOP_X + hop, near)
    line(MET1, HOP_X + hop, near, 0.0, near)
    line(MET1, 0.0, near, 0.0, far)
    line(MET1, 0.0, far, far_end, far)


def gate_contact(x, track):
    """pair or dummy gate contacted on a track over the row"""
    square(LICON, x, track, CUT)
    square(NPC, x, track, CUT + 0.2)
    box(LI1, x - CUT / 2, track - CUT / 2 - 0.08, x + CUT / 2, track + CUT / 2 + 0.08)


# -----------------------------------------------------------------------------
# Drivers
# -----------------------------------------------------------------------------
tap_strip(0.0, -5.0, 5.0, PSDM)

driver_top = DRIVER_Y + DRIVER_W
sa_drains, sb_drains, driver_sources, da_gates, db_gates, driver_outer = \
    common_centroid(DRIVER_FINGERS, DRIVER_L, DRIVER_Y, DRIVER_W, NSDM, PSDM)
SA_X = driver_outer + 0.26      # sa and sb verticals on met1, just outside the row

# da and db cross the row on met2 at -DA_X and +DA_X, over the field between
# the inner islands and their taps, where no li1 lies under them
driver_island = island_centres(DRIVER_FINGERS, DRIVER_L)[1]
DA_X = driver_sources[DRIVER_FINGERS // 2] + (driver_island + GAP) / 2

# da comb under the row and db comb over it, mirror images about its middle,
# both across the whole row and no wider than a finger but at the contacts
comb_edge = max(da_gates[-1], db_gates[-1]) + DRIVER_L / 2
for y in (BAR_A_Y, BAR_B_Y):
    box(POLY, -comb_edge, y - DRIVER_L / 2, comb_edge, y + DRIVER_L / 2)
for x in da_gates:
    box(POLY, x - DRIVER_L / 2, BAR_A_Y, x + DRIVER_L / 2, driver_top + ENDCAP)
for x in db_gates:
    box(POLY, x - DRIVER_L / 2, DRIVER_Y - ENDCAP, x + DRIVER_L / 2, BAR_B_Y)
for x, y in ((-DA_X, BAR_A_Y), (DA_X, BAR_B_Y)):
    poly_contact(x, y)
    metal_contact(x, y)
    via(x, y)
label(LI1, "da", -DA_X, BAR_A_Y)
label(LI1, "db", DA_X, BAR_B_Y)

# sources to the foot bars on both sides, across both combs
tap_strip(TOP_PTAP_Y, -5.0, 5.0, PSDM)
for x in driver_sources:
    box(LI1, x - CUT / 2, FOOT_BAR_A_Y - CUT / 2, x + CUT / 2, FOOT_BAR_B_Y + CUT / 2)
for y in (FOOT_BAR_A_Y, FOOT_BAR_B_Y):
    box(LI1, driver_sources[0] - CUT / 2, y - CUT / 2, driver_sources[-1] + CUT / 2, y + CUT / 2)
label(LI1, "foot", driver_sources[0], FOOT_BAR_B_Y)

# sa and sb tracks over the row, at equal distances from its middle, each
# from its vertical outside one end of the row to the last drain at the
# other, so that both cross four drains of the other net
for x in sa_drains:
    metal_contact(x, SA_TRACK)
for x in sb_drains:
    metal_contact(x, SB_TRACK)
line(MET1, -SA_X, SA_TRACK, sa_drains[-1], SA_TRACK)
line(MET1, sa_drains[0], SB_TRACK, SA_X, SB_TRACK)
label(MET1, "sa", sa_drains[0], SA_TRACK)
label(MET1, "sb", sb_drains[-1], SB_TRACK)

# dummies on vss, gate contact below
for side in (-1, 1):
    gate_x = side * (driver_outer + GAP + END + DRIVER_L / 2)
    left, right = dummy(gate_x, DRIVER_L, DRIVER_Y, DRIVER_W, NSDM)
    box(POLY, gate_x - DRIVER_L / 2, BAR_A_Y, gate_x + DRIVER_L / 2, driver_top + ENDCAP)
    poly_contact(gate_x, BAR_A_Y)
    box(LI1, left + END / 2 - CUT / 2, TAP_HEIGHT / 2, right - END / 2 + CUT / 2, TOP_PTAP_Y + TAP_HEIGHT / 2)
driver_edge = driver_outer + GAP + 2 * END + DRIVER_L
box(LVTN, -driver_edge - LVT_OVER, DRIVER_Y - LVT_OVER, driver_edge + LVT_OVER, driver_top + LVT_OVER)

# -----------------------------------------------------------------------------
# Latch, resets and outputs
# -----------------------------------------------------------------------------
# side -1 is the A half (xa, sa, da, outn), +1 the B half, drawn as mirror
# images. Each half stacks its cross-coupled NMOS and PMOS on one poly, with
# the reset, precharge and output inverter outward of it.
LATCH_X = 1.1
RESET_X = 2.2
PRECHARGE_X = 2.3
OUTPUT_X = 3.88
TAP_X = 3.04


def stacked_poly(x, n_length, p_length, step_y, n_bottom, p_top):
    box(POLY, x - n_length / 2, n_bottom, x + n_length / 2, step_y)
    box(POLY, x - p_length / 2, step_y, x + p_length / 2, p_top)


def half(side, node, other, output):
    s = side
    n_top = LATCH_N_Y + LATCH_N_W
    p_top = LATCH_P_Y + LATCH_P_W

    # cross-coupled pair on one poly, gate contact towards the centre
    stacked_poly(s * LATCH_X, LATCH_N_L, LATCH_P_L, INNER_LEVEL - 0.165,
                 LATCH_N_Y - ENDCAP, p_top + ENDCAP)
    device_n = device(s * LATCH_X, LATCH_N_L, LATCH_N_Y, LATCH_N_W, NSDM, poly_top=n_top + ENDCAP, lvt=True)
    device_p = device(s * LATCH_X, LATCH_P_L, LATCH_P_Y, LATCH_P_W, PSDM, poly_bottom=LATCH_P_Y - ENDCAP, lvt=True)
    inner_n = device_n[1] if s < 0 else device_n[0]
    inner_p = device_p[1] if s < 0 else device_p[0]
    outer_p = device_p[0] if s < 0 else device_p[1]
    gate_contact = s * (LATCH_X - 0.15)
    box(POLY, s * LATCH_X, INNER_LEVEL - 0.165, gate_contact, INNER_LEVEL + 0.165)
    poly_contact(gate_contact, INNER_LEVEL)
    metal_contact(gate_contact, INNER_LEVEL)

    # node spine from the NMOS drain to the PMOS drain
    spine = s * (LATCH_X + 0.3)
    box(LI1, spine - 0.115, LATCH_N_Y + 0.045, spine + 0.115, LATCH_P_Y + LATCH_P_W - 0.045)
    metal_contact(spine, OUTER_LEVEL)
    label(LI1, node, spine, (n_top + LATCH_P_Y) / 2)

    # PMOS source up to the well tap
    box(LI1, inner_p - CUT / 2, LATCH_P_Y + 0.1, inner_p + CUT / 2, NTAP_Y + 0.1)

    # source of the cross-coupled NMOS, and the equaliser beside it
    metal_contact(inner_n, SA_LEVEL)
    equaliser_contact = s * (0.075 + END / 2)
    box(LI1, inner_n, LATCH_N_Y + 0.21 - CUT / 2, equaliser_contact, LATCH_N_Y + 0.21 + CUT / 2)

    # reset of da or db, gate contact below on the clkb line
    reset = device(s * RESET_X, 0.15, LATCH_N_Y, 0.42, NSDM, poly_bottom=CLKB_LEVEL, lvt=True)
    reset_drain = reset[1] if s < 0 else reset[0]
    reset_source = reset[0] if s < 0 else reset[1]
    poly_contact(s * RESET_X, CLKB_LEVEL)
    metal_contact(s * RESET_X, CLKB_LEVEL)
    metal_contact(reset_drain, LATCH_N_Y + 0.21)
    line(MET1, reset_drain, LATCH_N_Y + 0.21, s * DA_X, LATCH_N_Y + 0.21)
    via(s * DA_X, LATCH_N_Y + 0.21)

    # precharge, gate contact above on the clk line
    precharge = device(s * PRECHARGE_X, 0.15, LATCH_P_Y, 0.42, PSDM, poly_top=CLK_LEVEL)
    precharge_drain = precharge[1] if s < 0 else precharge[0]
    precharge_source = precharge[0] if s < 0 else precharge[1]
    clk_contact = s * (PRECHARGE_X - 0.15)
    box(POLY, s * PRECHARGE_X, CLK_LEVEL - 0.165, clk_contact, CLK_LEVEL + 0.165)
    poly_contact(clk_contact, CLK_LEVEL)
    metal_contact(clk_contact, CLK_LEVEL)
    box(LI1, precharge_drain, LATCH_P_Y + 0.21 - CUT / 2, outer_p, LATCH_P_Y + 0.21 + CUT / 2)
    box(LI1, precharge_source - CUT / 2, LATCH_P_Y + 0.1, precharge_source + CUT / 2, NTAP_Y + 0.1)

    # output inverter on the node
    stacked_poly(s * OUTPUT_X, 0.15, PULL_UP_L, OUTER_LEVEL - 0.165, LATCH_N_Y - ENDCAP, LATCH_P_Y + 0.42 + ENDCAP)
    output_n = device(s * OUTPUT_X, 0.15, LATCH_N_Y, 0.42, NSDM, poly_top=OUTER_LEVEL)
    output_p = device(s * OUTPUT_X, PULL_UP_L, LATCH_P_Y, 0.42, PSDM, poly_bottom=OUTER_LEVEL, lvt=True)
    output_contact = s * (OUTPUT_X - 0.28)
    box(POLY, s * OUTPUT_X, OUTER_LEVEL - 0.165, output_contact, OUTER_LEVEL + 0.165)
    poly_contact(output_contact, OUTER_LEVEL)
    metal_contact(output_contact, OUTER_LEVEL)
    out_n = output_n[0] if s < 0 else output_n[1]
    out_p = output_p[0] if s < 0 else output_p[1]
    vss_n = output_n[1] if s < 0 else output_n[0]
    vdd_p = output_p[1] if s < 0 else output_p[0]
    spine_out = (out_n + out_p) / 2
    box(LI1, min(out_n, out_p) - CUT / 2, LATCH_N_Y + 0.045, max(out_n, out_p) + CUT / 2, LATCH_P_Y + 0.375)
    label(LI1, output, spine_out, (n_top + LATCH_P_Y) / 2)
    box(LI1, vdd_p - CUT / 2, LATCH_P_Y + 0.1, vdd_p + CUT / 2, NTAP_Y + 0.1)

    # substrate tap between the output and the reset, both sources on it
    box(TAP, s * TAP_X - TAP_HEIGHT / 2, LATCH_N_Y, s * TAP_X + TAP_HEIGHT / 2, LATCH_N_Y + 0.42)
    square(LICON, s * TAP_X, LATCH_N_Y + 0.21, CUT)
    implant(PSDM, s * TAP_X - TAP_HEIGHT / 2, LATCH_N_Y, s * TAP_X + TAP_HEIGHT / 2, LATCH_N_Y + 0.42)
    box(LI1, vss_n, LATCH_N_Y + 0.21 - CUT / 2, reset_source, LATCH_N_Y + 0.21 + CUT / 2)

    # node line from the output to the centre, the far half's line on to
    # this half's latch gates
    line(MET1, output_contact, OUTER_LEVEL, s * CROSS_X, OUTER_LEVEL)
    line(MET1, s * CROSS_X, INNER_LEVEL, gate_contact, INNER_LEVEL)
    square(MET1, s * CROSS_X, OUTER_LEVEL, PAD)
    square(MET1, s * CROSS_X, INNER_LEVEL, PAD)

    # source line to its driver, both the same length and both passing the
    # ends of both combs
    line(MET1, s * SA_X, BAR_A_Y - 0.05, s * SA_X, SA_LEVEL)
    line(MET1, s * SA_X, SA_LEVEL, inner_n, SA_LEVEL)

    # local substrate tap to the tap over the drivers
    tap_link = s * TAP_LINK_X
    box(LI1, tap_link - CUT / 2, TOP_PTAP_Y + 0.1, tap_link + CUT / 2, LATCH_N_Y + 0.21 + CUT / 2)


CROSS_X = 0.3
CLKB_A_END = 2.5
CLKB_B_START = 0.45
half(-1, "xa", "xb", "outn")
half(+1, "xb", "xa", "outp")

# crossing of the node lines: xa rises on li1, xb on met1
box(LI1, -CROSS_X - CUT / 2, OUTER_LEVEL, -CROSS_X + CUT / 2, CROSS_LEVEL + CUT / 2)
box(LI1, -CROSS_X - CUT / 2, CROSS_LEVEL - CUT / 2, CROSS_X + CUT / 2, CROSS_LEVEL + CUT / 2)
box(LI1, CROSS_X - CUT / 2, CROSS_LEVEL - CUT / 2, CROSS_X + CUT / 2, INNER_LEVEL)
for x, y in ((-CROSS_X, OUTER_LEVEL), (CROSS_X, INNER_LEVEL)):
    box(LI1, x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)
    square(MCON, x, y, CUT)
line(MET1, CROSS_X, OUTER_LEVEL, CROSS_X, CROSS_LEVEL)
line(MET1, CROSS_X, CROSS_LEVEL, -CROSS_X, CROSS_LEVEL)
line(MET1, -CROSS_X, CROSS_LEVEL, -CROSS_X, INNER_LEVEL)

# equaliser of sa and sb, gate contact below on the clkb line
device(0.0, 0.15, LATCH_N_Y, 0.42, NSDM, poly_bottom=CLKB_LEVEL, lvt=True)
poly_contact(0.0, CLKB_LEVEL)
metal_contact(0.0, CLKB_LEVEL)

# The clkb line runs on past the A half's reset and stops short of the B
# half's side of the equaliser, since the sa vertical and the node crossing
# otherwise see more clkb on sb and xb. Both parts meet on met2.
line(MET1, -CLKB_A_END, CLKB_LEVEL, 0.03, CLKB_LEVEL)
line(MET1, CLKB_B_START, CLKB_LEVEL, RESET_X, CLKB_LEVEL)
label(MET1, "clkb", -0.6, CLKB_LEVEL)

# -----------------------------------------------------------------------------
# Clock inverter, outward of the B half
# -----------------------------------------------------------------------------
# It has no partner, so it sits at the edge, where it loads neither half.
CLOCK_X = 5.3
stacked_poly(CLOCK_X, 0.15, 0.35, OUTER_LEVEL - 0.165, LATCH_N_Y - ENDCAP, LATCH_P_Y + 0.42 + ENDCAP)
clock_n = device(CLOCK_X, 0.15, LATCH_N_Y, 0.42, NSDM, poly_top=OUTER_LEVEL)
clock_p = device(CLOCK_X, 0.35, LATCH_P_Y, 0.42, PSDM, poly_bottom=OUTER_LEVEL, lvt=True)
clock_contact = CLOCK_X + 0.25
box(POLY, CLOCK_X, OUTER_LEVEL - 0.165, clock_contact, OUTER_LEVEL + 0.165)
poly_contact(clock_contact, OUTER_LEVEL)
metal_contact(clock_contact, OUTER_LEVEL)
# clk and clkb carry mirror stubs on the A half, because the clk line and
# the clkb spine otherwise pass the B half's output gate alone
line(MET1, clock_contact, OUTER_LEVEL, clock_contact, CLK_LEVEL)
line(MET1, -clock_contact, OUTER_LEVEL, -clock_contact, CLK_LEVEL)
stacked_poly(-CLOCK_X, 0.15, 0.35, OUTER_LEVEL - 0.165, LATCH_N_Y - ENDCAP, LATCH_P_Y + 0.42 + ENDCAP)
box(POLY, -CLOCK_X, OUTER_LEVEL - 0.165, -clock_contact, OUTER_LEVEL + 0.165)
poly_contact(-clock_contact, OUTER_LEVEL)
metal_contact(-clock_contact, OUTER_LEVEL)
line(MET1, -clock_contact, CLK_LEVEL, clock_contact, CLK_LEVEL)
label(MET1, "clk", clock_contact, LATCH_P_Y)

clkb_spine = (clock_n[0] + clock_p[0]) / 2
for x in (-clkb_spine, clkb_spine):
    box(LI1, x - 0.135, CLKB_LEVEL - 0.165, x + 0.135, LATCH_P_Y + 0.375)
    metal_contact(x, CLKB_LEVEL)
    via(x, CLKB_LEVEL)
# clkb reaches the inverter on met2, with a stub of the same length on the
# A half so that sa and da see the same clkb wiring as sb and db
via(RESET_X, CLKB_LEVEL)
via(-RESET_X, CLKB_LEVEL)
line(MET2, RESET_X, CLKB_LEVEL, clkb_spine, CLKB_LEVEL)
line(MET2, -RESET_X, CLKB_LEVEL, -clkb_spine, CLKB_LEVEL)
box(LI1, clock_p[1] - CUT / 2, LATCH_P_Y + 0.1, clock_p[1] + CUT / 2, NTAP_Y + 0.1)
clock_tap = clock_n[1] + 0.145 + GAP + TAP_HEIGHT / 2
box(TAP, clock_tap - TAP_HEIGHT / 2, LATCH_N_Y, clock_tap + TAP_HEIGHT / 2, LATCH_N_Y + 0.42)
square(LICON, clock_tap, LATCH_N_Y + 0.21, CUT)
implant(PSDM, clock_tap - TAP_HEIGHT / 2, LATCH_N_Y, clock_tap + TAP_HEIGHT / 2, LATCH_N_Y + 0.42)
box(LI1, clock_n[1], LATCH_N_Y + 0.21 - CUT / 2, clock_tap + CUT / 2 + 0.08, LATCH_N_Y + 0.21 + CUT / 2)

# clock tap down to the p-tap on li1, since met1 there would cross sb
box(LI1, clock_tap - CUT / 2, TOP_PTAP_Y + 0.1, clock_tap + CUT / 2, LATCH_N_Y + 0.21)
tap_strip(TOP_PTAP_Y, 5.0, clock_tap + 0.25, PSDM)

# -----------------------------------------------------------------------------
# Footer of the drivers, on the centre line under the lower p-tap
# -----------------------------------------------------------------------------
# gate along x, so that it is its own mirror, with the source on top
foot_top = FOOT_GATE_Y + FOOT_L / 2 + END
foot_bottom = FOOT_GATE_Y - FOOT_L / 2 - END
foot_source_y = foot_top - END / 2
foot_drain_y = foot_bottom + END / 2
foot_contact_x = 0.9
box(DIFF, -FOOT_W / 2, foot_bottom, FOOT_W / 2, foot_top)
implant(NSDM, -FOOT_W / 2, foot_bottom, FOOT_W / 2, foot_top)
box(POLY, -foot_contact_x, FOOT_GATE_Y - FOOT_L / 2, foot_contact_x, FOOT_GATE_Y + FOOT_L / 2)
for y in (foot_source_y, foot_drain_y):
    for x in (-0.25, 0.25):
        square(LICON, x, y, CUT)
box(LI1, -0.415, foot_source_y - CUT / 2, 0.415, TAP_HEIGHT / 2)
box(LI1, -0.415, foot_drain_y - CUT / 2, 0.415, foot_drain_y + CUT / 2)

# drain up to both foot bars on met2, across the row so that sa and sb pass
# it alike
metal_contact(0.0, foot_drain_y)
via(0.0, foot_drain_y)
for y in (FOOT_BAR_A_Y, FOOT_BAR_B_Y):
    via(0.0, y)
    metal_contact(0.0, y)
line(MET2, 0.0, foot_drain_y, 0.0, FOOT_BAR_B_Y)

# clk down both edges on met2, and under the footer on met1
for side in (-1, 1):
    poly_contact(side * foot_contact_x, FOOT_GATE_Y)
    metal_contact(side * foot_contact_x, FOOT_GATE_Y)
    line(MET1, side * foot_contact_x, FOOT_GATE_Y, side * foot_contact_x, CLK_FOOT_Y)
    via(side * clock_contact, CLK_LEVEL)
    via(side * clock_contact, CLK_FOOT_Y)
    line(MET2, side * clock_contact, CLK_FOOT_Y, side * clock_contact, CLK_LEVEL)
line(MET1, -clock_contact, CLK_FOOT_Y, clock_contact, CLK_FOOT_Y)

# -----------------------------------------------------------------------------
# Well tap, tail and pair
# -----------------------------------------------------------------------------
tap_strip(NTAP_Y, -5.0, 5.9, NSDM)

# tail across the centre line, gate along x so that it is its own mirror
box(DIFF, -TAIL_W / 2, TAIL_Y, TAIL_W / 2, TAIL_TOP)
box(POLY, -TAIL_W / 2 - ENDCAP, TAIL_Y + END, TAIL_W / 2 + ENDCAP, TAIL_Y + END + TAIL_L)
box(LVTN, -TAIL_W / 2 - LVT_OVER, TAIL_Y - LVT_OVER, TAIL_W / 2 + LVT_OVER, TAIL_TOP + LVT_OVER)
implant(PSDM, -TAIL_W / 2, TAIL_Y, TAIL_W / 2, TAIL_TOP)
tail_contacts = max(1, int((TAIL_W - 0.34) / 0.42 + 1e-6) + 1)
tail_pitch = 0.0 if tail_contacts == 1 else (TAIL_W - 0.42) / (tail_contacts - 1)
tail_drain_y = TAIL_TOP - END / 2
for y in (TAIL_Y + END / 2, tail_drain_y):
    for k in range(tail_contacts):
        square(LICON, -(tail_contacts - 1) * tail_pitch / 2 + k * tail_pitch, y, CUT)
    box(LI1, -TAIL_W / 2 + 0.045, y - CUT / 2, TAIL_W / 2 - 0.045, y + CUT / 2)
box(LI1, -CUT / 2, NTAP_Y + 0.2, CUT / 2, TAIL_Y + END / 2)

# clkb rises on met2 at both edges and crosses on met1 over the well tap,
# clear of the node lines and the clk lines
tail_contact_x = TAIL_W / 2 + 0.33
tail_gate_y = TAIL_Y + END + TAIL_L / 2
clkb_rise_x = 4.35
clkb_cross_y = NTAP_Y + TAP_HEIGHT / 2
box(POLY, -tail_contact_x - 0.135, tail_gate_y - 0.165, tail_contact_x + 0.135, tail_gate_y + 0.165)
for side in (-1, 1):
    poly_contact(side * tail_contact_x, tail_gate_y)
    metal_contact(side * tail_contact_x, tail_gate_y)
    via(side * clkb_rise_x, clkb_cross_y)
    line(MET2, side * clkb_rise_x, CLKB_LEVEL, side * clkb_rise_x, clkb_cross_y)
    line(MET1, side * tail_contact_x, clkb_cross_y, side * tail_contact_x, tail_gate_y)
line(MET1, -clkb_rise_x, clkb_cross_y, clkb_rise_x, clkb_cross_y)

# The combs are mirror images about the middle of the driver row, so the
# clkb line over the row gets an image under it as well.
clkb_image_y = 2 * (DRIVER_Y + DRIVER_W / 2) - CLKB_LEVEL
for side in (-1, 1):
    via(side * clkb_rise_x, clkb_image_y)
    line(MET2, side * clkb_rise_x, clkb_image_y, side * clkb_rise_x, CLKB_LEVEL)
line(MET1, -clkb_rise_x, clkb_image_y, clkb_rise_x, clkb_image_y)

# pair, A B B A with inp outside and inn inside
pair_top = PAIR_Y + PAIR_W
da_drains, db_drains, tail_sources, inp_gates, inn_gates, pair_outer = \
    common_centroid(PAIR_FINGERS, PAIR_L, PAIR_Y, PAIR_W, PSDM, NSDM)
dummy_x = pair_outer + GAP + END + PAIR_L / 2
pair_edge = pair_outer + GAP + 2 * END + PAIR_L
box(LVTN, -pair_edge - LVT_OVER, PAIR_Y - LVT_OVER, pair_edge + LVT_OVER, pair_top + LVT_OVER)

# Drains under the row: db is P and da is Q. The left da drain and the right
# db drain reach past the near track to the far one on li1.
track_end = da_drains[-1]
crossed_tracks(NEAR_DRAIN_TRACK, FAR_DRAIN_TRACK, track_end, track_end)
for x in da_drains + db_drains:
    far = (x < 0) == (x in da_drains)
    y = FAR_DRAIN_TRACK if far else NEAR_DRAIN_TRACK
    box(LI1, x - CUT / 2, y - 0.165, x + CUT / 2, PAIR_Y + 0.2)
    metal_contact(x, y)

# Gates over the row: inn is P with its port at the left end, inp is Q with
# its port at the right end. The left inp gate and the right inn gate reach
# past the near track to the far one. Taken this way round, the bridge and
# the hop offset most of the extra load of the outer inp gates against the
# inner inn gates.
gate_track_end = inp_gates[-1]
crossed_tracks(NEAR_GATE_TRACK, FAR_GATE_TRACK, gate_track_end, gate_track_end)
label(MET1, "inn", -gate_track_end, NEAR_GATE_TRACK)
label(MET1, "inp", gate_track_end, NEAR_GATE_TRACK)
for x in inp_gates + inn_gates:
    far = (x > 0) == (x in inn_gates)
    y = FAR_GATE_TRACK if far else NEAR_GATE_TRACK
    box(POLY, x - PAIR_L / 2, PAIR_Y - ENDCAP, x + PAIR_L / 2, y + 0.165)
    gate_contact(x, y)
    metal_contact(x, y)

# tail sources down on li1 to a bar at the tail drain, across both drain
# tracks
tail_x = tail_sources[-1]
box(LI1, -tail_x - CUT / 2, tail_drain_y - CUT / 2, tail_x + CUT / 2, tail_drain_y + CUT / 2)
for x in tail_sources:
    box(LI1, x - CUT / 2, tail_drain_y, x + CUT / 2, PAIR_Y + 0.2)
label(LI1, "tail", 0.0, tail_drain_y)

# da and db up from the drivers on met2 to the far drain track
for side in (-1, 1):
    line(MET2, side * DA_X, BAR_A_Y, side * DA_X, FAR_DRAIN_TRACK)
    via(side * DA_X, FAR_DRAIN_TRACK)

# dummies on vdd, up to the top tap
for side in (-1, 1):
    gate_x = side * dummy_x
    left, right = dummy(gate_x, PAIR_L, PAIR_Y, PAIR_W, PSDM)
    box(POLY, gate_x - PAIR_L / 2, PAIR_Y - ENDCAP, gate_x + PAIR_L / 2, NEAR_GATE_TRACK + 0.165)
    gate_contact(gate_x, NEAR_GATE_TRACK)
    box(LI1, left + END / 2 - CUT / 2, PAIR_Y + 0.1, right - END / 2 + CUT / 2, TOP_TAP_Y + 0.1)

tap_strip(TOP_TAP_Y, -5.0, 5.0, NSDM)

# well tap of the latch up to the dummies of the pair on li1
for side in (-1, 1):
    box(LI1, side * dummy_x - CUT / 2, NTAP_Y + 0.1, side * dummy_x + CUT / 2, PAIR_Y + 0.2)
label(LI1, "vdd", 3.5, TOP_TAP_Y + TAP_HEIGHT / 2)
label(LI1, "vss", 3.0, TAP_HEIGHT / 2)

box(NWELL, -5.4, LATCH_P_Y - WELL, 6.1, NTAP_Y + TAP_HEIGHT + WELL)
box(NWELL, -5.4, NTAP_Y, 5.4, TOP_TAP_Y + TAP_HEIGHT + WELL)

# -----------------------------------------------------------------------------
# Clock stubs
# -----------------------------------------------------------------------------
# Open stubs on the lighter half, so that each clock edge couples the same
# charge into xa and xb, da and db, and sa and sb. Their lengths were set on
# Magic's extraction. The one over the B half's xa line takes back the
# 20 aF of clk that the node crossing gives xb.
db_stub_x = DA_X - 0.03
line(MET1, db_stub_x, CLK_LEVEL, db_stub_x, CLK_LEVEL + 0.2)    # clk under db
line(MET1, -DA_X, CLKB_LEVEL, -DA_X, CLKB_LEVEL - 0.58)         # clkb under da
line(MET1, 0.62, CLK_LEVEL, 0.62, INNER_LEVEL + 0.41)           # clk over xa
line(MET1, 0.62, INNER_LEVEL + 0.41, 0.75, INNER_LEVEL + 0.41)

# -----------------------------------------------------------------------------
# Implants
# -----------------------------------------------------------------------------
# Implant shapes closer than their spacing rule are merged into one.
for layer, shapes in merged_boxes.items():
    region = db.Region()
    for shape in shapes:
        region.insert(shape.to_itype(layout.dbu))
    region = region.merged().sized(190).merged().sized(-190)
    top.shapes(layer_index(layer)).insert(region)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
bbox = top.dbbox()
print(f"comparator: {GDS}, {bbox.width():.2f} x {bbox.height():.2f} um, "
      f"{bbox.width() * bbox.height():.0f} um2")

if "--png" in sys.argv:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(GDS)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 520, 960)
    print(f"comparator: {PNG}")
