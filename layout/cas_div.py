#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cas_div.py    gdstk layout of the cascode gate divider
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import (HEAD, TAP, cuts, gate_bar, label, mim_cap, mos, rect, resistor,  # noqa: E402
                 stack, start, tap_ring, via1_column, write)

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
UNIT_W   = 1.41
UNIT_L   = 4.6
UNITS    = 20
PITCH    = 2.2
ROW_X    = 56.0
ROW_Y    = 5.5
SHUNT_X  = 101.5
SHUNT_Y  = 8.0
SHUNT_W  = 5.0
PIN_Y    = (1.0, 2.0)       # via stacks below the capacitors' bottom plates
ROUTE_Y  = (15.0, 15.5)     # metal 2 above the row
CAP_Y    = 3.64
VOFF_X   = 1.5
VCAS_X   = 53.0
WIDTH    = 176.5
HEIGHT   = 127.0

# Divider nets from VPA down. Unit k runs from NETS[k] to NETS[k + 1], with
# the even units starting at their bottom head.
NETS = (["VPA"] + [f"top{k}" for k in range(1, 6)] + ["VCAS"]
        + [f"mid{k}" for k in range(1, 5)] + ["VOFF"]
        + [f"bot{k}" for k in range(8)] + ["VSS"])

start("cas_div")


def pad(x0, y0, x1, y1):
    """Metal 1 to metal 2 over a box."""
    stack("met1", "met2", x0, y0, x1, y1)


# ------------------------------------------------------------------------------
# Divider row
# ------------------------------------------------------------------------------
# The twenty units lie side by side in divider order, all vertical and at one
# pitch, so the ratios depend only on the unit count at every process corner.
heads = []
for k in range(UNITS):
    heads.append(resistor(ROW_X + k * PITCH, ROW_Y, UNIT_W, UNIT_L, False))
length = UNIT_L + 2 * HEAD
rect("rpm", ROW_X - 0.46, ROW_Y - 0.2, ROW_X + (UNITS - 1) * PITCH + UNIT_W + 0.46, ROW_Y + length + 0.2)

# node k sits on the heads of units k - 1 and k
node = {}
for k in range(1, UNITS):
    side = 1 if k % 2 else 0
    left, right = heads[k - 1][side], heads[k][side]
    rect("met1", left[0], left[1], right[2], right[3])
    node[NETS[k]] = left if k % 2 == 0 else right
node["VPA"] = heads[0][0]
node["VSS"] = heads[UNITS - 1][0]


def riser(net, y_from, y_to, width=0.6):
    """Metal 2 from a bottom head's pad to another height."""
    box = node[net]
    cx = (box[0] + box[2]) / 2
    pad(cx - 0.5, box[1] + 0.4, cx + 0.5, box[1] + 1.4)
    rect("met2", cx - width / 2, min(y_from, y_to), cx + width / 2, max(y_from, y_to))
    return cx


# ------------------------------------------------------------------------------
# High-power shunt across the lowest three units
# ------------------------------------------------------------------------------
sources, drains, bar, diff = mos("nfet_01v8", SHUNT_X, SHUNT_Y, SHUNT_W, 0.15, 12)
middle = SHUNT_Y + SHUNT_W / 2
# The mcon columns of a 5 um strip reach past the kit's local interconnect,
# so each strip's local interconnect is drawn over the whole diffusion.
for x in sources + drains:
    rect("li", x - 0.085, SHUNT_Y, x + 0.085, SHUNT_Y + SHUNT_W)
for x in drains:
    via1_column(x, middle + 0.24, SHUNT_Y + SHUNT_W - 0.05)
for x in sources:
    via1_column(x, SHUNT_Y + 0.05, middle - 0.24)
rect("met2", diff[0], middle + 0.14, diff[2], diff[3])
rect("met2", diff[0], diff[1], diff[2], middle - 0.14)
gate_x = diff[2] + 0.6
gate_bar((bar[0], bar[2]), SHUNT_Y, (gate_x,))
rect("met1", bar[0], SHUNT_Y - 0.81, gate_x + 0.2, SHUNT_Y - 0.42)

# ------------------------------------------------------------------------------
# Taps out
# ------------------------------------------------------------------------------
vpa_x = riser("VPA", ROW_Y + 1.0, -0.6)
vss_x = riser("VSS", ROW_Y + 1.0, -0.45)
cuts("via1", vss_x - 0.3, -0.45, vss_x + 0.3, 0.0)
vcas_x = riser("VCAS", ROW_Y + 1.0, PIN_Y[0])

# VOFF leaves the row's top over the units and down between the capacitors
voff_box = node["VOFF"]
voff_x = (voff_box[0] + voff_box[2]) / 2
pad(voff_x - 0.5, voff_box[3] - 1.4, voff_x + 0.5, voff_box[3] - 0.4)
rect("met2", voff_x - 0.3, voff_box[3] - 1.4, voff_x + 0.3, ROUTE_Y[1])
drop_x = VCAS_X - 0.7
rect("met2", drop_x - 0.3, ROUTE_Y[0], voff_x + 0.3, ROUTE_Y[1])
rect("met2", drop_x - 0.3, PIN_Y[0], drop_x + 0.3, ROUTE_Y[1])

# bot5 over to the shunt's drains
bot_box = node["bot5"]
bot_x = (bot_box[0] + bot_box[2]) / 2
pad(bot_x - 0.5, bot_box[3] - 1.4, bot_x + 0.5, bot_box[3] - 0.4)
drain_x = (diff[0] + diff[2]) / 2
rect("met2", bot_x - 0.3, bot_box[3] - 1.4, bot_x + 0.3, ROUTE_Y[1])
rect("met2", bot_x - 0.3, ROUTE_Y[0], drain_x + 0.3, ROUTE_Y[1])
rect("met2", drain_x - 0.3, diff[3] - 0.5, drain_x + 0.3, ROUTE_Y[1])

# shunt sources straight down to the ring, gate down to its pin
source_x = diff[0] + 1.0
rect("met2", source_x - 0.4, -0.45, source_x + 0.4, SHUNT_Y + 0.5)
cuts("via1", source_x - 0.4, -0.45, source_x + 0.4, 0.0)
rect("met2", gate_x - 0.3, -0.6, gate_x + 0.3, SHUNT_Y - 0.4)

# ------------------------------------------------------------------------------
# Decoupling over the row
# ------------------------------------------------------------------------------
# The 30 pF plate covers the divider row and the shunt, whose wiring stays on
# metal 1 and 2 under its VSS bottom plate.
voff_cap = mim_cap(VOFF_X, CAP_Y, 50.0, 50.0)
vcas_cap = mim_cap(VCAS_X, CAP_Y, 122.0, 122.0)
for x in (vcas_x, drop_x):
    stack("met2", "met4", x - 0.5, PIN_Y[0], x + 0.5, PIN_Y[1])
rect("met4", vcas_x - 0.5, PIN_Y[0], vcas_x + 0.5, vcas_cap[1] + 1.0)
rect("met4", voff_cap[2] - 3.0, PIN_Y[0], drop_x + 0.5, PIN_Y[1])
rect("met4", voff_cap[2] - 3.0, PIN_Y[0], voff_cap[2] - 1.0, voff_cap[1] + 1.0)

# bottom plates to VSS at the ring
for x0 in (voff_cap[0] + 4.0, vcas_cap[2] - 8.0):
    x1 = x0 + 4.0
    rect("met3", x0, -0.45, x1, CAP_Y)
    stack("met1", "met3", x0, -0.45, x1, 0.0)

# ------------------------------------------------------------------------------
# Ring and pins
# ------------------------------------------------------------------------------
tap_ring(0.0, 0.0, WIDTH, HEIGHT, "psdm", full_metal=True)
label("VSS", "met1", WIDTH / 2, -TAP / 2)
label("VPA", "met2", vpa_x, -0.3)
label("HP", "met2", gate_x, -0.3)
label("VCAS", "met4", vcas_cap[2] - 1.0, (vcas_cap[1] + vcas_cap[3]) / 2)
label("VOFF", "met4", voff_cap[2] - 2.0, PIN_Y[0] + 0.5)

write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cas_div.gds")
