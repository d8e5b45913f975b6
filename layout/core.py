#!/usr/bin/env python3
# ============================================================================
# core.py  --  drawn core: unit array and steering cells
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "circuits"))
from make_source_array import SIZE, assign  # noqa: E402

# ----------------------------------------------------------------------------
# Layers of the kit's layer map (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
PIN     = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}

# ----------------------------------------------------------------------------
# Placement (um)
# ----------------------------------------------------------------------------
GRID        = 0.005
UNIT_WIDTH  = 10.0
PITCH_X     = 11.4
PITCH_Y     = 4.4
TRACK_PITCH = 0.48
BUS_PITCH   = 0.48
CELLS       = [f"t{k}" for k in range(1, 16)] + ["b8", "b4", "b2", "b1", "d1"]
LEFT_CELLS  = 10
UNITS       = [16] * 15 + [8, 4, 2, 1, 1]
CASCODE_UNIT = 6.0
SWITCH_UNIT  = 1.0
CELL_GAP     = 2.2
CASCODE_TOP  = 12.0
SWITCH_P_Y   = -5.5
SWITCH_N_Y   = -11.0
PIN_Y        = SWITCH_N_Y - 2.1
CELL_Y       = -13.0 - CASCODE_TOP
SLOT_Y      = -6.6
OUT_WIDTH   = 2.6
VSS_WIDTH   = 2.9
VSS_BAR_Y   = 72.6

cell = gdstk.Cell("core")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def contacts(x0, y0, x1, y1, size=0.16, space=0.18, layer=CONT):
    """Fill a region with a centred array of cuts."""
    counts = [max(1, math.floor((extent + space) / (size + space) + 1e-6)) for extent in (x1 - x0, y1 - y0)]
    spans = [count * (size + space) - space for count in counts]
    left, bottom = snap(x0 + (x1 - x0 - spans[0]) / 2), snap(y0 + (y1 - y0 - spans[1]) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def bar(name, x0, y0, x1, y1):
    """Metal3 and Metal4 strapped by rows of Via3 every micron."""
    box(METAL3, x0, y0, x1, y1)
    box(METAL4, x0, y0, x1, y1)
    middle = (y0 + y1) / 2
    for column in range(math.floor(x1 - x0 - 0.3)):
        for offset in (-0.9, 0.0, 0.9):
            via(VIA3, x0 + 0.65 + column, middle + offset)
    centre = (x0 + x1) / 2
    pin(METAL4, name, centre - 1.0, y0, centre + 1.0, y1)


def pin(layer, name, x0, y0, x1, y1):
    box(PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=PIN[layer][0], texttype=PIN[layer][1]))


# ----------------------------------------------------------------------------
# Unit source, origin at the lower left of its channel area
# ----------------------------------------------------------------------------
def unit(x, y, dummy):
    box(ACTIV, x, y, x + UNIT_WIDTH, y + 1.88)
    box(GATPOLY, x - 0.45, y + 0.34, x + UNIT_WIDTH + 0.18, y + 1.54)
    contacts(x + 0.07, y + 0.07, x + UNIT_WIDTH - 0.07, y + 0.23)
    contacts(x + 0.07, y + 1.65, x + UNIT_WIDTH - 0.07, y + 1.81)
    contacts(x - 0.36, y + 0.41, x - 0.20, y + 1.47)
    box(METAL1, x + 0.11, y + 0.02, x + UNIT_WIDTH - 0.11, y + 0.28)

    # A dummy ties gate and drain to its own source strip.
    if dummy:
        box(METAL1, x - 0.41, y + 1.60, x + UNIT_WIDTH - 0.11, y + 1.86)
        box(METAL1, x - 0.41, y + 0.02, x - 0.15, y + 1.86)
    else:
        box(METAL1, x + 0.11, y + 1.60, x + UNIT_WIDTH - 0.11, y + 1.86)
        box(METAL1, x - 0.41, y + 0.47, x - 0.15, y + 1.41)
        via(VIA1, x - 0.28, y + 0.94)
        via(VIA1, x + UNIT_WIDTH / 2, y + 1.73)


# ----------------------------------------------------------------------------
# Multi-finger device with vertical gates, origin at the lower left of Activ
# ----------------------------------------------------------------------------
def fingers(x, y, count, width, length, gate_x):
    """Draws the device and returns the x of each source/drain strip's via."""
    pitch = 0.38 + length
    right = 0.30 + pitch * count
    box(ACTIV, x, y, x + right, y + width)
    box(GATPOLY, x, y - 0.72, x + right, y - 0.40)
    contacts(x + 0.07, y - 0.64, x + right - 0.07, y - 0.48)
    box(METAL1, x + 0.02, y - 0.69, gate_x + 0.15, y - 0.43)
    via(VIA1, gate_x, y - 0.56)
    strips = []
    for j in range(count + 1):
        left = x + 0.07 + pitch * j
        contacts(left, y + 0.07, left + 0.16, y + width - 0.07)
        box(METAL1, left - 0.05, y + 0.02, left + 0.21, y + width - 0.02)
        strips.append(left + 0.08)
        if j < count:
            box(GATPOLY, left + 0.27, y - 0.72, left + 0.27 + length, y + width + 0.18)
    return strips


# ----------------------------------------------------------------------------
# Steering cell: cascode over the switch pair, origin at the cascode's Activ
# ----------------------------------------------------------------------------
# Fingers carry two units of cascode and four units of switch, because every
# finger is a device of its own in the extracted netlist and the benches' time
# grows with their count.
def finger_count(units, per_finger):
    return max(1, units // per_finger)


def cell_width(units):
    return 0.30 + 0.58 * finger_count(units, 2)


def steering(x, y, units, slot_y):
    cascodes, switches = finger_count(units, 2), finger_count(units, 4)
    cascode_height = CASCODE_UNIT * units / cascodes
    switch_height = SWITCH_UNIT * units / switches
    width = cell_width(units)
    gate_p, gate_n, link = x + width + 0.5, x + width + 1.0, x - 0.5

    # cascode, source bar on top and tail bar below
    top = y + cascode_height
    strips = fingers(x, y, cascodes, cascode_height, 0.2, x + width + 0.4)
    for j, strip in enumerate(strips):
        via(VIA1, strip, top - 0.60 if j % 2 == 0 else y + 0.60)
    box(METAL2, link - 0.15, top - 0.75, strips[-1 if cascodes % 2 == 0 else -2] + 0.13, top - 0.45)
    box(METAL2, link - 0.15, y + 0.45, strips[-1 if cascodes % 2 == 1 else -2] + 0.13, y + 0.75)
    box(METAL2, x + width + 0.25, y - 0.81, x + width + 0.55, y - 0.31)
    via(VIA2, x + width + 0.4, y - 0.56)

    # switch pair, tail bar on top and output bar below
    for switch_y, gate_x in ((y + SWITCH_P_Y, gate_p), (y + SWITCH_N_Y, gate_n)):
        strips = fingers(x, switch_y, switches, switch_height, 0.13, gate_x)
        tail_y = switch_y + switch_height - 0.20
        for j, strip in enumerate(strips):
            if j % 2 == 0:
                via(VIA1, strip, tail_y)
            else:
                via(VIA1, strip, switch_y + 0.2)
                via(VIA2, strip, switch_y + 0.2)
        box(METAL2, link - 0.15, tail_y - 0.15, strips[-1 if switches % 2 == 0 else -2] + 0.13, tail_y + 0.15)
        box(METAL2, strips[0] - 0.13, switch_y + 0.05, strips[-1 if switches % 2 == 1 else -2] + 0.13, switch_y + 0.35)
        box(METAL2, gate_x - 0.12, y + PIN_Y, gate_x + 0.12, switch_y - 0.40)

    # tail link and the drop from the group's slot
    box(METAL2, link - 0.12, y + SWITCH_N_Y + switch_height - 0.35, link + 0.12, y + 0.75)
    box(METAL2, link - 0.12, top - 0.75, link + 0.12, slot_y + 0.16)
    via(VIA2, link, slot_y)
    return width, gate_p, gate_n


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=Path("build/layout/core.gds"))
    arguments = parser.parse_args()

    nets = assign()
    side = {net: ("left" if k < LEFT_CELLS else "right") for k, net in enumerate(CELLS)}
    slot = {net: (k if k < LEFT_CELLS else len(CELLS) - 1 - k) for k, net in enumerate(CELLS)}

    left_edge = -PITCH_X - 0.45
    right_edge = SIZE * PITCH_X + UNIT_WIDTH + 0.65
    bus_x = {}
    for net in CELLS:
        if side[net] == "left":
            bus_x[net] = left_edge - 0.55 - BUS_PITCH * slot[net]
        else:
            bus_x[net] = right_edge + 0.55 + BUS_PITCH * slot[net]
    spine_left = left_edge - 0.55 - BUS_PITCH * LEFT_CELLS - 0.6
    spine_right = right_edge + 0.55 + BUS_PITCH * LEFT_CELLS + 0.6

    # units with their dummy ring
    for row in range(-1, SIZE + 1):
        for column in range(-1, SIZE + 1):
            dummy = not (0 <= row < SIZE and 0 <= column < SIZE)
            unit(column * PITCH_X, row * PITCH_Y, dummy)

    # substrate tap and vss band under every row
    for row in range(-1, SIZE + 1):
        y = row * PITCH_Y
        box(ACTIV, left_edge, y - 0.60, right_edge, y - 0.30)
        box(PSD, left_edge - 0.03, y - 0.63, right_edge + 0.03, y - 0.27)
        contacts(left_edge + 0.07, y - 0.53, right_edge - 0.07, y - 0.37)
        box(METAL1, spine_left - 0.3, y - 0.58, spine_right + 0.3, y + 0.28)
        for x in (spine_left, spine_right):
            via(VIA1, x, y - 0.15)

    # vss mesh: a vertical line in every gap, up to the vss bar over the array
    bottom = -PITCH_Y - 0.58
    bar_top = VSS_BAR_Y + VSS_WIDTH
    risers = []
    for column in range(-1, SIZE + 1):
        x = column * PITCH_X + UNIT_WIDTH + 0.5
        box(METAL2, x - 0.2, bottom, x + 0.2, bar_top)
        risers.append(x)
        for row in range(-1, SIZE + 1):
            via(VIA1, x, row * PITCH_Y - 0.15)
    for x in (spine_left, spine_right):
        box(METAL2, x - 0.3, bottom, x + 0.3, bar_top)
        risers.append(x)
    for x in risers:
        for offset in (0.55, 1.45, 2.35):
            via(VIA2, x, VSS_BAR_Y + offset)
    bar("vss", spine_left - 0.3, VSS_BAR_Y, spine_right + 0.3, bar_top)

    # vbn mesh: a line over every column of gates, strapped above and below
    strap_top, strap_bottom = SIZE * PITCH_Y + 1.2, -PITCH_Y - 1.2
    for column in range(SIZE):
        x = column * PITCH_X - 0.28
        box(METAL2, x - 0.12, strap_bottom - 0.3, x + 0.12, strap_top + 0.3)
        for y in (strap_bottom, strap_top):
            via(VIA2, x, y)
    for y in (strap_bottom, strap_top):
        box(METAL3, spine_left - 0.3, y - 0.3, (SIZE - 1) * PITCH_X, y + 0.3)

    # drain tracks in each row, out to the group's bus at the array edge
    bus_top = {net: None for net in CELLS}
    for row in range(SIZE):
        y = row * PITCH_Y
        groups = sorted(set(nets[(row, column)] for column in range(SIZE)), key=CELLS.index)
        for track, net in enumerate(groups):
            track_y = y - 0.35 + TRACK_PITCH * track
            stubs = [column * PITCH_X + UNIT_WIDTH / 2 for column in range(SIZE) if nets[(row, column)] == net]
            for x in stubs:
                box(METAL2, x - 0.15, min(y + 1.48, track_y - 0.16), x + 0.15, max(y + 1.98, track_y + 0.16))
                via(VIA2, x, track_y)
            far = max(stubs) if side[net] == "left" else min(stubs)
            box(METAL3, min(bus_x[net], far) - 0.15, track_y - 0.12, max(bus_x[net], far) + 0.15, track_y + 0.12)
            via(VIA2, bus_x[net], track_y)
            bus_top[net] = max(bus_top[net] or track_y, track_y)

    # steering cells in one row, centred under the array
    row_width = sum(cell_width(units) + CELL_GAP for units in UNITS) - CELL_GAP
    cells_left = ((SIZE - 1) * PITCH_X + UNIT_WIDTH - row_width) / 2
    x = cells_left
    drop_x = {}
    for net, units in zip(CELLS, UNITS):
        slot_y = SLOT_Y - TRACK_PITCH * slot[net]
        width, gate_p, gate_n = steering(x, CELL_Y, units, slot_y)
        drop_x[net] = x - 0.5
        for name, gate_x in ((f"gp_{net}", gate_p), (f"gn_{net}", gate_n)):
            pin(METAL2, name, gate_x - 0.12, CELL_Y + PIN_Y, gate_x + 0.12, CELL_Y + PIN_Y + 0.3)
        cell_right = x + width + 1.15
        x += width + CELL_GAP

    # group buses down to their slot in the channel, and across to the cell
    for net in CELLS:
        slot_y = SLOT_Y - TRACK_PITCH * slot[net]
        box(METAL2, bus_x[net] - 0.12, slot_y - 0.16, bus_x[net] + 0.12, bus_top[net] + 0.16)
        via(VIA2, bus_x[net], slot_y)
        left, right = sorted((bus_x[net], drop_x[net]))
        box(METAL3, left - 0.15, slot_y - 0.12, right + 0.15, slot_y + 0.12)

    # substrate taps above and below the cells
    cells_left -= 0.95
    for low, high in ((CASCODE_TOP + 0.60, CASCODE_TOP + 0.90), (SWITCH_N_Y - 1.45, SWITCH_N_Y - 1.15)):
        y0, y1 = CELL_Y + low, CELL_Y + high
        box(ACTIV, cells_left, y0, cell_right + 0.3, y1)
        box(PSD, cells_left - 0.03, y0 - 0.03, cell_right + 0.33, y1 + 0.03)
        contacts(cells_left + 0.07, y0 + 0.07, cell_right + 0.23, y1 - 0.07)
        box(METAL1, spine_left - 0.3, y0 - 0.05, spine_right + 0.3, y1 + 0.05)
        for x in (spine_left, spine_right):
            via(VIA1, x, (y0 + y1) / 2)
    for x in (spine_left, spine_right):
        box(METAL2, x - 0.3, CELL_Y + SWITCH_N_Y - 1.6, x + 0.3, bottom)

    # vcas across every cell
    box(METAL3, spine_left - 0.3, CELL_Y - 0.81, cell_right, CELL_Y - 0.31)
    pin(METAL3, "vcas", spine_left - 0.3, CELL_Y - 0.81, spine_left + 0.3, CELL_Y - 0.31)
    pin(METAL3, "vbn", spine_left - 0.3, strap_top - 0.3, spine_left + 0.3, strap_top + 0.3)

    # Each output is a Metal3 and Metal4 pair over its switch row, pinned at the middle so
    # that no drain is more than half the row from the load pair.
    for name, high in (("outp", SWITCH_P_Y + 1.35), ("outn", SWITCH_N_Y + 1.35)):
        bar(name, cells_left, CELL_Y + high - OUT_WIDTH, cell_right, CELL_Y + high)

    library = gdstk.Library("sokmix")
    library.add(cell)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.output)


if __name__ == "__main__":
    main()
