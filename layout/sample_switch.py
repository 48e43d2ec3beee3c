#!/usr/bin/env python3
# =============================================================================
# sample_switch.py  --  top-plate switch and LSB node reset
# =============================================================================
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "sample_switch.gds")

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {LI1: (67, 5)}

# -----------------------------------------------------------------------------
# Devices and rules
# -----------------------------------------------------------------------------
TRACK_WIDTH = 0.42
RESET_WIDTH = 0.84
TRACK_LENGTH = 0.6
RESET_LENGTH = 0.5
TERMINAL = 0.29      # diffusion past the gate, as ad and as in the schematic
ENDCAP = 0.14        # poly past the diffusion
DIFF_GAP = 0.28      # between the two devices
CONTACT = 0.17
IMPLANT = 0.125
TAP_GAP = 0.27
TAP_SIDE = 0.41

# reset device at the bottom, track device above it
RESET_Y = 0.0
TRACK_Y = RESET_WIDTH + DIFF_GAP

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sample_switch")
layers = {}


def box(layer, left, bottom, right, top_edge):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(text, x, y):
    key = LABEL[LI1]
    if key not in layers:
        layers[key] = layout.layer(*key)
    top.shapes(layers[key]).insert(db.DText(text, x, y))


# A contact with its li1 pad, 0.08 beyond the licon above and below.
def contact(x, y, net=None):
    square(LICON, x, y, CONTACT)
    box(LI1, x - CONTACT / 2, y - CONTACT / 2 - 0.085, x + CONTACT / 2, y + CONTACT / 2 + 0.085)
    if net:
        label(net, x, y)


# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
# t sits at the upper left and x at the lower right, on opposite corners of
# the cell, to keep their coupling small.
def transistor(bottom, length, width, left_net, right_net):
    half = length / 2
    box(DIFF, -half - TERMINAL, bottom, half + TERMINAL, bottom + width)
    middle = bottom + width / 2
    contact(-half - TERMINAL / 2, middle, left_net)
    contact(half + TERMINAL / 2, middle, right_net)


transistor(TRACK_Y, TRACK_LENGTH, TRACK_WIDTH, "t", "vin")
transistor(RESET_Y, RESET_LENGTH, RESET_WIDTH, "vrefp", "x")

# -----------------------------------------------------------------------------
# Gate
# -----------------------------------------------------------------------------
# One poly line serves both gates and steps from one length to the other in
# the middle of the gap between the diffusions.
step_y = RESET_WIDTH + DIFF_GAP / 2
box(POLY, -RESET_LENGTH / 2, RESET_Y - ENDCAP, RESET_LENGTH / 2, step_y)

gate_contact_y = TRACK_Y + TRACK_WIDTH + 0.25 + CONTACT / 2
poly_top = gate_contact_y + CONTACT / 2 + 0.08
box(POLY, -TRACK_LENGTH / 2, step_y, TRACK_LENGTH / 2, poly_top)

# Without npc over the poly contact both DRCs pass and LVS finds the gate open.
box(NPC, -CONTACT / 2 - 0.1, gate_contact_y - CONTACT / 2 - 0.1,
    CONTACT / 2 + 0.1, gate_contact_y + CONTACT / 2 + 0.1)
contact(0.0, gate_contact_y, "smp")

# -----------------------------------------------------------------------------
# Substrate tap
# -----------------------------------------------------------------------------
tap_top = RESET_Y - TAP_GAP
tap_y = tap_top - TAP_SIDE / 2
square(TAP, 0.0, tap_y, TAP_SIDE)
contact(0.0, tap_y, "vss")

# -----------------------------------------------------------------------------
# Implants
# -----------------------------------------------------------------------------
outer = TRACK_LENGTH / 2 + TERMINAL + IMPLANT
box(NSDM, -outer, RESET_Y - IMPLANT, outer, TRACK_Y + TRACK_WIDTH + IMPLANT)
box(PSDM, -TAP_SIDE / 2 - IMPLANT, tap_top - TAP_SIDE - IMPLANT,
    TAP_SIDE / 2 + IMPLANT, tap_top + IMPLANT)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
size = top.dbbox()
print(f"sample_switch: {GDS}, {size.width():.2f} x {size.height():.2f} um, "
      f"{size.width() * size.height():.1f} um2")
