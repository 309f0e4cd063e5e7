import math
import pathlib
import sys

import gdstk

GRID = 0.005

# island network sizes (w, l in um), as in hurpi_tx_shunt
ISLAND_DRAIN_RES = (0.35, 59)
ISLAND_MID_RES = (0.35, 39)
ISLAND_SOURCE_RES = (2.85, 7.5)
DISCHARGE_FINGERS = 6
DISCHARGE_FINGER_W = 6.0

# shunt devices
# Magic writes one device per gate stripe, and every extracted device slows the transients, so the shunts
# have fewer, longer fingers than a layout for speed alone would use. The finger count also sets the p-well
# perimeter, which the off-capacitance rows of the shunt units depend on.
TX_FINGERS = 16
TX_FINGER_W = 42.5
RX_FINGERS = 10
RX_FINGER_W = 32.0

# bias resistors (w, l in um)
TX_GATE_RES = (0.69, 37)
TX_BODY_RES = (0.69, 37)
RX_GATE_RES = (0.35, 48)
RX_BODY_RES = (0.35, 48)
WELL_RES = (0.35, 99)
LINE_RES = (0.35, 50)

# capacitors (w = l in um)
DC_BLOCK = 30
DC_BLOCK_COLUMNS = 6
DC_BLOCK_ROWS = 3
FEED_GATE = 7.2
FEED_MID = 3.2
FEED_BODY = 4
ANT_CAP = 21.5
TXM_CAP = 12.5
TXP_CAP = 0
RXM_CAP = 20

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
VIA4 = (71, 44)
M5 = (72, 20)
CAPM = (89, 44)

METALS = [LI, M1, M2, M3, M4, M5]
# cut layer, size, space, margin inside both metals
CUTS = [(MCON, 0.17, 0.19, 0.06), (VIA1, 0.15, 0.17, 0.085), (VIA2, 0.2, 0.2, 0.085),
        (VIA3, 0.2, 0.2, 0.09), (VIA4, 0.8, 0.8, 0.31)]
LABEL_TYPE = 5

# rails below every unit, offsets from the unit's base
RAILS = {"vss": (1, 3), "vdd": (4, 6), "g": (7, 9), "b": (10, 12)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, spec, x0, y0, x1, y1, space=None):
    layer, size, minimum, margin = spec
    pitch = size + (space or minimum)
    for lo, hi in ((x0, x1), (y0, y1)):
        if hi - lo - 2 * margin < size - 1e-9:
            raise ValueError(f"no room for {layer} in {x0},{y0},{x1},{y1}")
    columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
    rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, x0, y0, x1, y1, low, high, space=None):
    for level in range(low, high + 1):
        box(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        cuts(cell, CUTS[level], x0, y0, x1, y1, space)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=LABEL_TYPE))


# nfet with fingers
def nfet(name, fingers, finger_w):
    """Gate bar below, odd strips up to the top bus, even strips down to the bottom bus, body tap on the right."""
    cell = gdstk.Cell(name)
    pitch, gap, length = 0.48, 0.33, 0.15
    w = finger_w
    x_end = fingers * pitch + gap

    box(cell, DIFF, 0, 0, x_end, w)
    box(cell, NSDM, -0.125, -0.125, x_end + 0.125, w + 0.125)
    for i in range(fingers):
        gate = i * pitch + gap
        box(cell, POLY, gate, -0.58, gate + length, w + 0.13)
        centre = gate + length / 2
        box(cell, LICON, centre - 0.085, -0.95, centre + 0.085, -0.78)

    # gate bar
    box(cell, POLY, 0.2, -1.15, x_end - 0.2, -0.58)
    box(cell, NPC, 0.1, -1.25, x_end - 0.1, -0.48)
    box(cell, LI, 0.3, -1.03, x_end + 0.9, -0.70)
    for k in range(2):
        box(cell, MCON, x_end + 0.35 + 0.36 * k, -0.95, x_end + 0.52 + 0.36 * k, -0.78)
        box(cell, VIA1, x_end + 0.36 + 0.36 * k, -0.94, x_end + 0.51 + 0.36 * k, -0.79)
    box(cell, M1, x_end + 0.25, -1.01, x_end + 1.0, -0.72)
    box(cell, M2, x_end + 0.25, -1.015, x_end + 2.5, -0.715)

    # source and drain strips
    contacts = int((w - 0.2 - 0.17) / 0.34) + 1
    span = (contacts - 1) * 0.34 + 0.17
    low = snap((w - span) / 2)
    high = low + span
    vias = int((span - 0.17) / 0.36) + 1
    via_low = snap((w - (vias - 1) * 0.36 - 0.17) / 2)

    def strip(centre, up, half=0.115):
        for j in range(contacts):
            box(cell, LICON, centre - 0.085, low + 0.34 * j, centre + 0.085, low + 0.34 * j + 0.17)
        box(cell, LI, centre - 0.085, low - 0.08, centre + 0.085, high + 0.08)
        for j in range(vias):
            box(cell, MCON, centre - 0.085, via_low + 0.36 * j, centre + 0.085, via_low + 0.36 * j + 0.17)
        if up is None:
            box(cell, M1, centre - half, low - 0.1, centre + half, high + 0.1)
        elif up:
            box(cell, M1, centre - half, low - 0.1, centre + half, w + 0.45)
        else:
            box(cell, M1, centre - half, -1.45, centre + half, high + 0.1)

    for i in range(fingers + 1):
        strip(i * pitch + gap / 2, i % 2 == 1)

    # buses
    bus_left, bus_right = 0.05, x_end - 0.05
    stack(cell, bus_left, w + 0.4, bus_right, w + 2.4, 1, 3)
    stack(cell, bus_left, -2.5, bus_right, -1.4, 1, 2)

    # body tap, a row along the top keeps every finger within the latch-up distance
    box(cell, TAP, x_end + 0.5, 0, x_end + 1.0, w + 0.75)
    box(cell, TAP, 0, w + 0.45, x_end + 1.0, w + 0.75)
    box(cell, PSDM, x_end + 0.375, -0.125, x_end + 1.125, w + 0.875)
    box(cell, PSDM, -0.125, w + 0.325, x_end + 1.125, w + 0.875)
    strip(x_end + 0.75, None, 0.16)
    box(cell, LI, x_end + 0.665, 0.1, x_end + 0.835, w + 0.685)
    box(cell, LI, 0.1, w + 0.515, x_end + 0.835, w + 0.685)
    cuts(cell, (LICON, 0.17, 0.17, 0.0), 0.3, w + 0.515, x_end + 0.3, w + 0.685, space=0.8)
    box(cell, VIA1, x_end + 0.675, w / 2 - 0.075, x_end + 0.825, w / 2 + 0.075)
    box(cell, M2, x_end + 0.59, w / 2 - 0.2, x_end + 2.5, w / 2 + 0.2)
    return cell, x_end


# res_high_po, drawn straight along x
def resistor(cell, x, y, w, l):
    half = w / 2
    total = l + 4.16
    box(cell, POLY, x, y - half, x + total, y + half)
    box(cell, POLY_RES, x + 2.08, y - half, x + 2.08 + l, y + half)
    box(cell, PSDM, x - 0.11, y - half - 0.11, x + total + 0.11, y + half + 0.11)
    box(cell, NPC, x - 0.095, y - half - 0.095, x + total + 0.095, y + half + 0.095)
    slots = max(1, int((w - 0.16 + 0.35) / 0.54 + 1e-9))
    slot_pitch = (w - 0.16 - 0.19) / (slots - 1) if slots > 1 else 0
    pads = []
    for start in (x + 0.08, x + 2.08 + l):
        for k in range(slots):
            bottom = snap(y - half + 0.08 + k * slot_pitch if slots > 1 else y - 0.095)
            box(cell, LICON, start, bottom, start + 2.0, bottom + 0.19)
        box(cell, LI, start - 0.08, y - half, start + 2.08, y + half)
        cuts(cell, CUTS[0], start, y - half, start + 2.0, y + half)
        pad = max(half, 0.2)
        box(cell, M1, start - 0.055, y - pad, start + 2.055, y + pad)
        cuts(cell, CUTS[1], start - 0.055, y - 0.2, start + 2.055, y + 0.2)
        pads.append((start - 0.055, start + 2.055))
    return pads


def resistor_group(cell, rows, x, lines):
    """Rows of (y, w, l, line): left heads at x, right heads tied on metal 2 to vertical metal 3 lines."""
    longest = max(l for _y, _w, l, _line in rows)
    box(cell, RPM, x - 0.2, min(y - max(w / 2 + 0.2, 0.635) for y, w, _l, _n in rows),
        x + longest + 4.36, max(y + max(w / 2 + 0.2, 0.635) for y, w, _l, _n in rows))
    heads = {}
    for y, w, l, line in rows:
        left, right = resistor(cell, x, y, w, l)
        heads[y] = left
        if line:
            tie(cell, right[0], y, lines[line], 0.4)
    return heads


def tie(cell, x0, y, line_x, height):
    """Metal 2 from x0 at height y to a vertical metal 3 line, with a via 2 under the line."""
    box(cell, M2, x0, y - height / 2, line_x + 1.0, y + height / 2)
    cuts(cell, CUTS[2], line_x, y - height / 2, line_x + 1.0, y + height / 2)


# mim capacitor, top plate on metal 4 and 5
def mim(cell, x, y, size):
    box(cell, CAPM, x, y, x + size, y + size)
    box(cell, M4, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    cuts(cell, CUTS[3], x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2, space=0.6 if size > 10 else None)
    cuts(cell, CUTS[4], x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2, space=2.4 if size > 10 else None)


def mim_array(name, size, columns, rows):
    """Plates share one metal 3 sheet and one metal 5 sheet."""
    unit = gdstk.Cell(f"{name}_unit")
    mim(unit, 0, 0, size)
    cell = gdstk.Cell(name)
    pitch = size + 1.2
    cell.add(gdstk.Reference(unit, (1.0, 1.0), columns=columns, rows=rows, spacing=(pitch, pitch)))
    width = columns * pitch - 1.2 + 2.0
    height = rows * pitch - 1.2 + 2.0
    box(cell, M3, 0, 0, width, height)
    box(cell, M5, 0, 0, width, height)
    return cell, unit, width, height


def wells(cell, holes, right_tap_x, well_y):
    """Deep n-well with its n-well ring and strips around every p-well hole, n-tap on the right side."""
    x0 = min(h[0] for h in holes) - 2.0
    y0 = min(h[1] for h in holes) - 2.0
    x1 = max(h[2] for h in holes) + 2.0
    y1 = max(h[3] for h in holes) + 2.0
    ring = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)),
                         [gdstk.rectangle((h[0], h[1]), (h[2], h[3])) for h in holes], "not",
                         layer=NWELL[0], datatype=NWELL[1])
    cell.add(*ring)
    box(cell, DNWELL, x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4)
    tap_x = right_tap_x + 0.75
    box(cell, TAP, tap_x, y0 + 1.0, tap_x + 0.5, y1 - 1.0)
    box(cell, NSDM, tap_x - 0.125, y0 + 0.875, tap_x + 0.625, y1 - 0.875)
    cuts(cell, (LICON, 0.17, 0.17, 0.06), tap_x, y0 + 1.0, tap_x + 0.5, y1 - 1.0, space=0.5)
    box(cell, LI, tap_x + 0.08, y0 + 1.0, tap_x + 0.42, y1 - 1.0)
    cuts(cell, CUTS[0], tap_x + 0.08, y0 + 1.0, tap_x + 0.42, y1 - 1.0, space=0.5)
    box(cell, M1, tap_x - 0.15, y0 + 1.0, tap_x + 0.65, y1 - 1.0)
    box(cell, VIA1, tap_x + 0.175, well_y - 0.075, tap_x + 0.325, well_y + 0.075)
    return (x0, y0, x1, y1), tap_x - 0.15


def island_network(cell, y, x, lines):
    """Island bias rows for the resistor group, and the discharge switch hung below the s2 line."""
    rows = [(y["d1"], *ISLAND_DRAIN_RES, "b"), (y["mid"], *ISLAND_MID_RES, "b"), (y["s2"], *ISLAND_SOURCE_RES, "b")]
    discharge, end = nfet("hurpi_discharge", DISCHARGE_FINGERS, DISCHARGE_FINGER_W)
    dy = y["s2"] + 0.3 - (DISCHARGE_FINGER_W + 2.4)
    cell.add(gdstk.Reference(discharge, (x, dy)))
    tie(cell, x + end + 2.4, dy - 0.865, lines["g"], 0.4)
    tie(cell, x + 0.05, dy - 2.25, lines["b"], 0.5)
    tie(cell, x + end + 2.4, dy + DISCHARGE_FINGER_W / 2, lines["vss"], 0.4)
    return rows, dy - 2.5


def tx_unit(device, x_end):
    cell = gdstk.Cell("hurpi_tx_shunt_unit")
    w = TX_FINGER_W
    axis = -2.5
    cell.add(gdstk.Reference(device, (0, 0)))
    cell.add(gdstk.Reference(device, (0, 2 * axis), x_reflection=True))

    def mirror(y):
        return 2 * axis - y

    # rows, in the upper device's frame
    y = {"d1": w + 1.4, "well": w / 2 + 2.2, "body1": w / 2, "gate1": -0.865, "mid": axis,
         "gate2": mirror(-0.865), "body2": mirror(w / 2), "s2": mirror(w + 1.4)}

    # wells
    holes = [(-1.0, -1.5, x_end + 2.0, w + 1.3), (-1.0, mirror(w + 1.3), x_end + 2.0, mirror(-1.5))]
    (ring_x0, ring_y0, ring_x1, ring_y1), well_strip = wells(cell, holes, x_end + 2.0, y["well"])

    # s2 bus up to metal 5
    stack(cell, 0.05, mirror(w + 2.4), x_end - 0.05, mirror(w + 0.4), 3, 5)

    # feed-forward capacitors, the gate and mid ones centred on the stack's axis
    feed = [("body1", ring_x1 + 3.0, FEED_BODY), ("gate1", ring_x1 + 10.0, FEED_GATE), ("mid", ring_x1 + 20.2, FEED_MID)]
    for net, fx, size in feed:
        fy = (y["body1"] if net == "body1" else axis) - size / 2
        mim(cell, fx, fy, size)
        box(cell, M3, fx - 1.0, fy - 1.0, fx + size + 1.0, fy + size + 1.0)
        # via 2 in the plate's margin, clear of the capm
        cuts(cell, CUTS[2], fx - 0.95, y[net] - 0.2, fx - 0.25, y[net] + 0.2)
    feed_left = feed[0][1] - 1.0
    feed_right = feed[-1][1] + feed[-1][2] + 1.0
    rf_strip = (feed_left, axis - FEED_GATE / 2 - 1.0, feed_right)

    # bias rows, their lines clear of the capacitor arrays
    array_x = -4.0
    top, _unit, array_w, array_h = mim_array("hurpi_dc_block_rf", DC_BLOCK, DC_BLOCK_COLUMNS, DC_BLOCK_ROWS)
    res_x = feed_right + 2.1
    longest = max(WELL_RES[1], ISLAND_DRAIN_RES[1], ISLAND_MID_RES[1], TX_GATE_RES[1])
    line_x0 = max(res_x + longest + 4.16, array_x + array_w) + 2.0
    lines = {"vdd": line_x0, "vss": line_x0 + 2.0, "g": line_x0 + 4.0, "b": line_x0 + 6.0}
    rows = [(y["well"], *WELL_RES, "vdd"), (y["body1"], *TX_BODY_RES, "vss"), (y["gate1"], *TX_GATE_RES, "g"),
            (y["gate2"], *TX_GATE_RES, "g"), (y["body2"], *TX_BODY_RES, "vss")]
    island, island_bottom = island_network(cell, y, feed[1][1], lines)
    heads = resistor_group(cell, rows + island, res_x, lines)

    # escapes to the left heads
    starts = {"d1": x_end - 0.2, "mid": x_end - 0.2, "s2": x_end - 0.2, "well": well_strip,
              "body1": x_end + 2.4, "gate1": x_end + 2.4, "gate2": x_end + 2.4, "body2": x_end + 2.4}
    heights = {"d1": 0.6, "mid": 0.6, "s2": 0.6}
    for net, start in starts.items():
        half = heights.get(net, 0.4) / 2
        box(cell, M2, start, y[net] - half, heads[y[net]][1], y[net] + half)

    # capacitor arrays
    bottom = top.copy("hurpi_dc_block_vss")
    top_y = w + 4.8
    bottom_y = island_bottom - 2.0 - array_h
    cell.add(gdstk.Reference(top, (array_x, top_y)))
    cell.add(gdstk.Reference(bottom, (array_x, bottom_y)))
    box(cell, M3, 0.05, w + 2.4, x_end - 0.05, top_y + 0.5)
    box(cell, M5, rf_strip[0], rf_strip[1], rf_strip[2], top_y + 0.5)
    box(cell, M5, array_x, bottom_y + array_h - 0.5, array_x + array_w, mirror(w + 0.4))

    # rails
    base = bottom_y - 14.0
    right = lines["b"] + 2.0
    for name, (lo, hi) in RAILS.items():
        box(cell, M2, array_x, base + lo, right, base + hi)
    box(cell, M3, array_x, base + RAILS["vss"][0], array_x + array_w, bottom_y + 0.5)
    cuts(cell, CUTS[2], array_x, base + RAILS["vss"][0], array_x + array_w, base + RAILS["vss"][1], space=0.6)
    tops = {"vdd": y["well"], "vss": y["body1"], "g": y["gate1"], "b": y["d1"]}
    for name, lx in lines.items():
        lo, hi = RAILS[name]
        box(cell, M3, lx, base + lo, lx + 1.0, tops[name] + 0.5)
        cuts(cell, CUTS[2], lx, base + lo, lx + 1.0, base + hi)

    pins = {"rf": (array_x + array_w / 2, top_y + array_h / 2), "base": base, "left": array_x, "right": right,
            "top": top_y + array_h, "width": right - array_x}
    for net in ("body1", "body2", "well"):
        pins[net] = (res_x - 1.2, y[net])
    return cell, pins


def rx_unit(device, x_end):
    cell = gdstk.Cell("hurpi_rx_shunt_unit")
    w = RX_FINGER_W
    cell.add(gdstk.Reference(device, (0, 0)))
    y = {"well": w / 2 + 2.2, "body": w / 2, "gate": -0.865, "source": -1.95}
    (ring_x0, ring_y0, ring_x1, ring_y1), well_strip = wells(cell, [(-1.0, -1.5, x_end + 2.0, w + 1.3)],
                                                             x_end + 2.0, y["well"])

    # drain bus up to the rf pad
    stack(cell, 0.05, w + 0.4, x_end - 0.05, w + 2.4, 3, 5)
    pad_top = w + 18.0
    box(cell, M5, 0.05, w + 0.4, x_end - 0.05, pad_top)

    res_x = ring_x1 + 3.0
    line_x0 = res_x + WELL_RES[1] + 4.16 + 2.0
    lines = {"vdd": line_x0, "vss": line_x0 + 2.0, "g": line_x0 + 4.0}
    rows = [(y["well"], *WELL_RES, "vdd"), (y["body"], *RX_BODY_RES, "vss"), (y["gate"], *RX_GATE_RES, "g")]
    heads = resistor_group(cell, rows, res_x, lines)
    starts = {"well": well_strip, "body": x_end + 2.4, "gate": x_end + 2.4}
    for net, start in starts.items():
        box(cell, M2, start, y[net] - 0.2, heads[y[net]][1], y[net] + 0.2)
    tie(cell, x_end - 0.2, y["source"], lines["vss"], 0.6)

    base = ring_y0 - 14.0
    left = -4.0
    right = lines["g"] + 2.0
    for name, (lo, hi) in RAILS.items():
        if name != "b":
            box(cell, M2, left, base + lo, right, base + hi)
    tops = {"vdd": y["well"], "vss": y["body"], "g": y["gate"]}
    for name, lx in lines.items():
        lo, hi = RAILS[name]
        box(cell, M3, lx, base + lo, lx + 1.0, tops[name] + 0.5)
        cuts(cell, CUTS[2], lx, base + lo, lx + 1.0, base + hi)
    pins = {"rf": (x_end / 2, w + 12.0), "base": base, "left": left, "right": right, "top": pad_top,
            "pad": (0.05, w + 0.4, x_end - 0.05, pad_top), "width": right - left}
    for net in ("body", "well"):
        pins[net] = (res_x - 1.2, y[net])
    return cell, pins


def vss_ring(cell, x0, y0, x1, y1, width=3.0):
    # the upright sides stop short of the corners, so their cuts never overlap those of the flat sides
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for sx0, sy0, sx1, sy1 in sides:
        mx, my = (sx0 + sx1) / 2, (sy0 + sy1) / 2
        if sx1 - sx0 > sy1 - sy0:
            tx0, ty0, tx1, ty1 = sx0 + 1.0, my - 0.5, sx1 - 1.0, my + 0.5
        else:
            tx0, ty0, tx1, ty1 = mx - 0.5, sy0 - 2.0, mx + 0.5, sy1 + 2.0
        box(cell, TAP, tx0, ty0, tx1, ty1)
        box(cell, PSDM, tx0 - 0.125, ty0 - 0.125, tx1 + 0.125, ty1 + 0.125)
        box(cell, LI, tx0, ty0, tx1, ty1)
        if sx1 - sx0 < sy1 - sy0:
            ty0, ty1 = sy0 + 0.5, sy1 - 0.5
        cuts(cell, (LICON, 0.17, 0.17, 0.12), tx0, ty0, tx1, ty1, space=0.5)
        cuts(cell, CUTS[0], tx0, ty0, tx1, ty1, space=0.5)
        stack(cell, sx0, sy0, sx1, sy1, 1, 4, space=1.0)


def place(top, cell, pins, cursor, mirrored):
    """Unit with its left edge at cursor, mirrored about its upright axis if asked: (local x to core x, next cursor)."""
    if mirrored:
        origin = cursor + pins["right"]
        top.add(gdstk.Reference(cell, (origin, -pins["base"]), rotation=math.pi, x_reflection=True))
        return (lambda x: origin - x), cursor + pins["width"]
    origin = cursor - pins["left"]
    top.add(gdstk.Reference(cell, (origin, -pins["base"])))
    return (lambda x: origin + x), cursor + pins["width"]


def core():
    tx_device, tx_end = nfet("hurpi_tx_nfet", TX_FINGERS, TX_FINGER_W)
    rx_device, rx_end = nfet("hurpi_rx_nfet", RX_FINGERS, RX_FINGER_W)
    tx, tx_pins = tx_unit(tx_device, tx_end)
    rx, rx_pins = rx_unit(rx_device, rx_end)
    top = gdstk.Cell("hurpi_core")
    gap = 6.0

    # transmit arm, the near pair mirrored so that their arrays meet
    tx_at = {}
    tx_left = cursor = 8.0
    for name, mirrored in (("t2", False), ("t1b", True), ("t1a", False)):
        tx_at[name], cursor = place(top, tx, tx_pins, cursor, mirrored)
        cursor += gap
    tx_right = cursor - gap
    array_left, array_right = tx_pins["left"], tx_pins["left"] + DC_BLOCK_COLUMNS * (DC_BLOCK + 1.2) + 0.8

    # antenna
    ant_x = tx_right + 12.0
    plates = []
    for k in range(2):
        cy = 24.0 + k * (ANT_CAP + 4.0)
        mim(top, ant_x + 4.0, cy, ANT_CAP)
        plates.append(cy)
    box(top, M3, ant_x + 3.0, RAILS["vss"][0], ant_x + ANT_CAP + 5.0, plates[-1] + ANT_CAP + 1.0)
    cuts(top, CUTS[2], ant_x + 3.0, RAILS["vss"][0], ant_x + ANT_CAP + 5.0, RAILS["vss"][1])
    line_y = plates[-1] + ANT_CAP + 6.0
    line_w, line_l = LINE_RES
    box(top, RPM, ant_x - 0.2, line_y - 0.635, ant_x + line_l + 4.36, line_y + 0.635)
    left, right = resistor(top, ant_x, line_y, line_w, line_l)
    stack(top, left[0], line_y - 1.0, left[1], line_y + 1.0, 2, 5)
    box(top, M5, ant_x + 3.0, plates[0] - 1.0, ant_x + ANT_CAP + 5.0, line_y + 1.0)
    box(top, M5, left[0], line_y - 1.0, ant_x + 4.0, line_y + 1.0)
    stack(top, right[0], line_y - 1.0, right[1], line_y + 1.0, 2, 3)
    box(top, M3, right[0], RAILS["vss"][0], right[1], line_y + 1.0)
    cuts(top, CUTS[2], right[0], RAILS["vss"][0], right[1], RAILS["vss"][1])
    ant_right = ant_x + line_l + 4.16 + 2.0
    label(top, "ant", M5, ant_x + 15.0, plates[0] + 10.0)

    # receive arm, the near pair mirrored so that their pads meet
    rx_at = {}
    rx_left = cursor = ant_right + 12.0
    for name, mirrored in (("r1a", True), ("r1b", False), ("r2", False)):
        rx_at[name], cursor = place(top, rx, rx_pins, cursor, mirrored)
        cursor += gap
    rx_right = cursor - gap

    # inner and port nodes of the transmit arm
    tx_top = tx_pins["top"] - tx_pins["base"]
    cap_y = tx_top + 6.0
    ring_top = cap_y + max(TXM_CAP, TXP_CAP) + 6.0
    join = (tx_at["t1b"](array_left) - 2.0, tx_at["t1a"](array_left) + 2.0)
    box(top, M5, join[0], tx_top - 40.0, join[1], tx_top)
    cx = (join[0] + join[1]) / 2 - TXM_CAP / 2
    mim(top, cx, cap_y, TXM_CAP)
    box(top, M5, cx - 1.0, tx_top - 1.0, cx + TXM_CAP + 1.0, cap_y + TXM_CAP + 1.0)
    box(top, M3, cx - 1.0, cap_y - 1.0, cx + TXM_CAP + 1.0, ring_top + 1.5)
    label(top, "txm", M5, cx + TXM_CAP / 2, tx_top - 20.0)
    px = (tx_at["t2"](array_left) + tx_at["t2"](array_right)) / 2 - TXP_CAP / 2
    if TXP_CAP:
        mim(top, px, cap_y, TXP_CAP)
        box(top, M5, px - 1.0, tx_top - 1.0, px + TXP_CAP + 1.0, cap_y + TXP_CAP + 1.0)
        box(top, M3, px - 1.0, cap_y - 1.0, px + TXP_CAP + 1.0, ring_top + 1.5)
    label(top, "txp", M5, px + TXP_CAP / 2, tx_top - 20.0)

    # inner and port nodes of the receive arm, the inner capacitor grounded between the pads
    x0, y0, x1, y1 = rx_pins["pad"]
    pad_lo, pad_hi = y0 - rx_pins["base"], y1 - rx_pins["base"]
    between = (rx_at["r1a"](x0), rx_at["r1b"](x0))
    box(top, M5, rx_at["r1a"](x1), pad_hi - 4.0, rx_at["r1b"](x1), pad_hi)
    rx_cap_x = (between[0] + between[1]) / 2 - RXM_CAP / 2
    rx_cap_y = pad_hi + 6.0
    mim(top, rx_cap_x, rx_cap_y, RXM_CAP)
    box(top, M5, rx_cap_x - 1.0, pad_hi - 1.0, rx_cap_x + RXM_CAP + 1.0, rx_cap_y + RXM_CAP + 1.0)
    box(top, M3, rx_cap_x - 1.0, rx_cap_y - 1.0, rx_cap_x + RXM_CAP + 1.0, rx_cap_y + RXM_CAP + 1.0)
    box(top, M3, between[0] + 1.0, RAILS["vss"][0], between[1] - 1.0, rx_cap_y)
    cuts(top, CUTS[2], between[0] + 1.0, RAILS["vss"][0], between[1] - 1.0, RAILS["vss"][1])
    label(top, "rxm", M5, rx_cap_x + RXM_CAP / 2, pad_hi - 2.0)
    label(top, "rxp", M5, rx_at["r2"]((x0 + x1) / 2), (pad_lo + pad_hi) / 2)

    # rails and ring
    ring = (0.0, -8.0, rx_right + 8.0, ring_top + 3.0)
    box(top, M2, ring[0], RAILS["vss"][0], ring[2], RAILS["vss"][1])
    box(top, M2, ring[0] + 5.0, RAILS["vdd"][0], ring[2] - 5.0, RAILS["vdd"][1])
    for name in ("g", "b"):
        box(top, M2, tx_left, RAILS[name][0], tx_right, RAILS[name][1])
    box(top, M2, rx_left, RAILS["g"][0], rx_right, RAILS["g"][1])
    vss_ring(top, *ring)

    # control and well pins
    label(top, "vss", M2, ring[0] + 2.0, 2.0)
    label(top, "vdd", M2, ring[0] + 8.0, 5.0)
    label(top, "gtx", M2, tx_left + 2.0, 8.0)
    label(top, "btx", M2, tx_left + 2.0, 11.0)
    label(top, "grx", M2, rx_left + 2.0, 8.0)
    for name, at in tx_at.items():
        for net in ("body1", "body2", "well"):
            x, y = tx_pins[net]
            label(top, f"{name}_{net}", M2, at(x), y - tx_pins["base"])
    for name, at in rx_at.items():
        for net in ("body", "well"):
            x, y = rx_pins[net]
            label(top, f"{name}_{net}", M2, at(x), y - rx_pins["base"])
    return top


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hurpi_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("hurpi", unit=1e-6, precision=1e-9)
    top = core()
    library.add(top, *top.dependencies(True))
    library.write_gds(out)


if __name__ == "__main__":
    main()
