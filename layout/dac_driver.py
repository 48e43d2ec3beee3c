#!/usr/bin/env python3
# =============================================================================
# dac_driver.py  --  bottom-plate inverter between vrefp and vrefn
# =============================================================================
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "dac_driver.gds")

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# -----------------------------------------------------------------------------
# Devices and rules
# -----------------------------------------------------------------------------
# Both gates share their drain edge at x = 0, so one li1 line joins the
# drains, and the sources, taps and gate contact all sit to the left.
NMOS_W, NMOS_L = 0.42, 0.15
PMOS_W, PMOS_L = 6.0, 0.35
END = 0.29           # diffusion past the gate, as ad and as assume
CONTACT = 0.17
GATE_GAP = 0.055     # licon to gate
ENDCAP = 0.13        # poly past diffusion
IMPLANT = 0.125
WELL = 0.18
TAP_GAP = 0.27
TAP_WIDTH = 0.41     # licon with 0.12 of tap either side
LI_END = 0.08

NMOS_Y = 0.0
PMOS_Y = 1.05        # keeps the p-tap implant 0.38 from the pfet's

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac_driver")


def box(layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def contact(x, y):
    half = CONTACT / 2
    box(LICON, x - half, y - half, x + half, y + half)


def label(text, x, y):
    top.shapes(layout.layer(*LI1_LABEL)).insert(db.DText(text, x, y))


# -----------------------------------------------------------------------------
# Diffusion, implants and well
# -----------------------------------------------------------------------------
nmos_left = -NMOS_L - END
pmos_left = -PMOS_L - END
nmos_top = NMOS_Y + NMOS_W
pmos_top = PMOS_Y + PMOS_W
box(DIFF, nmos_left, NMOS_Y, END, nmos_top)
box(DIFF, pmos_left, PMOS_Y, END, pmos_top)

ptap_right = nmos_left - TAP_GAP
ntap_right = pmos_left - TAP_GAP
box(TAP, ptap_right - TAP_WIDTH, NMOS_Y, ptap_right, nmos_top)
box(TAP, ntap_right - TAP_WIDTH, PMOS_Y, ntap_right, pmos_top)

# Each tap implant meets its neighbour half way across the tap gap.
nmos_split = nmos_left - TAP_GAP / 2
pmos_split = pmos_left - TAP_GAP / 2
box(NSDM, nmos_split, NMOS_Y - IMPLANT, END + IMPLANT, nmos_top + IMPLANT)
box(PSDM, ptap_right - TAP_WIDTH - IMPLANT, NMOS_Y - IMPLANT, nmos_split, nmos_top + IMPLANT)
box(PSDM, pmos_split, PMOS_Y - IMPLANT, END + IMPLANT, pmos_top + IMPLANT)
box(NSDM, ntap_right - TAP_WIDTH - IMPLANT, PMOS_Y - IMPLANT, pmos_split, pmos_top + IMPLANT)

box(NWELL, ntap_right - TAP_WIDTH - WELL, PMOS_Y - WELL, END + WELL, pmos_top + WELL)
box(LVTN, pmos_left - WELL, PMOS_Y - WELL, END + WELL, pmos_top + WELL)

# -----------------------------------------------------------------------------
# Gate and its contact
# -----------------------------------------------------------------------------
# The contact sits in the gap between the devices, shifted left of the gate
# so that its li1 clears the drain line by more than the li1 space. It is
# kept 0.25 below the pfet, because Magic wants 0.235 from poly contact to
# p-diffusion and only 0.19 to n-diffusion.
GATE_CONTACT_X = -0.30
gate_contact_y = PMOS_Y - 0.25 - CONTACT / 2
pad_bottom = gate_contact_y - CONTACT / 2 - 0.05
pad_top = gate_contact_y + CONTACT / 2 + 0.05
box(POLY, -NMOS_L, NMOS_Y - ENDCAP, 0.0, pad_top)
box(POLY, -PMOS_L, pad_bottom, 0.0, pmos_top + ENDCAP)
box(POLY, GATE_CONTACT_X - CONTACT / 2 - 0.08, pad_bottom, 0.0, pad_top)
contact(GATE_CONTACT_X, gate_contact_y)
box(NPC, GATE_CONTACT_X - CONTACT / 2 - 0.1, gate_contact_y - CONTACT / 2 - 0.1,
    GATE_CONTACT_X + CONTACT / 2 + 0.1, gate_contact_y + CONTACT / 2 + 0.1)
box(LI1, GATE_CONTACT_X - 0.3, gate_contact_y - CONTACT / 2,
    GATE_CONTACT_X + CONTACT / 2 + LI_END, gate_contact_y + CONTACT / 2)
label("a", GATE_CONTACT_X - 0.15, gate_contact_y)

# -----------------------------------------------------------------------------
# Source, drain and tap contacts
# -----------------------------------------------------------------------------
drain_x = GATE_GAP + CONTACT / 2
nmos_source_x = -NMOS_L - GATE_GAP - CONTACT / 2
pmos_source_x = -PMOS_L - GATE_GAP - CONTACT / 2
ptap_x = ptap_right - TAP_WIDTH / 2
ntap_x = ntap_right - TAP_WIDTH / 2
nmos_y = NMOS_Y + NMOS_W / 2
pmos_y = PMOS_Y + PMOS_W / 2
half = CONTACT / 2

# pfet source and drain contacted along their width
PITCH = 2 * CONTACT
pmos_count = int((PMOS_W - 2 * 0.12 - CONTACT) / PITCH) + 1
pmos_first = pmos_y - (pmos_count - 1) * PITCH / 2
pmos_ys = [pmos_first + k * PITCH for k in range(pmos_count)]

for x, y in [(drain_x, nmos_y), (nmos_source_x, nmos_y), (ptap_x, nmos_y), (ntap_x, pmos_y)]:
    contact(x, y)
for y in pmos_ys:
    contact(drain_x, y)
    contact(pmos_source_x, y)

# y joins the drains
box(LI1, drain_x - half, nmos_y - half - LI_END, drain_x + half, pmos_ys[-1] + half + LI_END)
label("y", drain_x, (nmos_y + PMOS_Y) / 2)
box(LI1, pmos_source_x - half, pmos_ys[0] - half - LI_END, pmos_source_x + half, pmos_ys[-1] + half + LI_END)

# vrefp joins the pfet source to the n-well tap
box(LI1, ntap_x - half - LI_END, pmos_y - half, pmos_source_x + half + LI_END, pmos_y + half)
label("vrefp", ntap_x, pmos_y)

box(LI1, nmos_source_x - half, nmos_y - half - LI_END, nmos_source_x + half, nmos_y + half + LI_END)
label("vrefn", nmos_source_x, nmos_y)

box(LI1, ptap_x - half, nmos_y - half - LI_END, ptap_x + half, nmos_y + half + LI_END)
label("vss", ptap_x, nmos_y)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
bounds = top.dbbox()
area = bounds.width() * bounds.height()
print(f"dac_driver: {GDS}, {bounds.width():.2f} x {bounds.height():.2f} um, {area:.2f} um2")
