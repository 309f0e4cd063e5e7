import json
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
# short fingers keep each strip's metal-1 strap to about 1.2 ohm, under 5% of the channel once the strips
# of a device are in parallel. the capacitance-only netlist merges the fingers again for the transients
TX_FINGERS = 100
TX_FINGER_W = 6.8
RX_FINGERS = 50
RX_FINGER_W = 6.4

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
# the kit's technology lef names, for the current paths
LEF_NAMES = {MCON: "mcon", VIA1: "via", VIA2: "via2", VIA3: "via3", VIA4: "via4",
             M1: "met1", M2: "met2", M3: "met3", M4: "met4", M5: "met5"}
# cut layer, size, space, margin inside both metals
CUTS = [(MCON, 0.17, 0.19, 0.06), (VIA1, 0.15, 0.17, 0.085), (VIA2, 0.2, 0.2, 0.085),
        (VIA3, 0.2, 0.2, 0.09), (VIA4, 0.8, 0.8, 0.31)]
LABEL_TYPE = 5

# rails below every unit, offsets from the unit's base. they carry bias and control only, and the rf
# return runs over them on the vss bands
RAILS = {"vss": (1, 3), "vdd": (4, 6), "g": (7, 9), "b": (10, 12)}
# rf vss band heights, set by the lateral current of an arm's shunts at 20 dbm
TX_BAND = 18.0
RX_BAND = 12.0
# gaps between the near units of an arm, which hold the inner node's capacitor and its return
TX_NEAR_GAP = 18.0
RX_NEAR_GAP = 26.0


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
    return columns * rows


def stack(cell, x0, y0, x1, y1, low, high, space=None):
    """Metals low to high over one box with full cut arrays: {lef cut name: count}."""
    for level in range(low, high + 1):
        box(cell, METALS[level], x0, y0, x1, y1)
    return {LEF_NAMES[CUTS[level][0]]: cuts(cell, CUTS[level], x0, y0, x1, y1, space) for level in range(low, high)}


def metal_path(name, layer, width, carries, parallel=1):
    return {"name": name, "layer": LEF_NAMES[layer], "width_um": round(width, 3), "parallel": parallel,
            "carries": carries}


def cut_paths(name, counts, carries):
    return [{"name": f"{name} {layer}", "layer": layer, "cuts": count, "carries": carries}
            for layer, count in counts.items()]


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

    # buses along the whole row, so each strip's current goes straight up through the bus's own cuts
    bus_left, bus_right = 0.05, x_end - 0.05
    top_cuts = stack(cell, bus_left, w + 0.4, bus_right, w + 2.4, 1, 3)
    bottom_cuts = stack(cell, bus_left, -2.5, bus_right, -1.4, 1, 2)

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
    info = {"up": fingers // 2 + fingers % 2, "down": fingers // 2 + 1, "mcon": vias,
            "top": top_cuts, "bottom": bottom_cuts}
    return cell, x_end, info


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
    return {"via3": cuts(cell, CUTS[3], x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2, space=0.6 if size > 10 else None),
            "via4": cuts(cell, CUTS[4], x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2, space=2.4 if size > 10 else None)}


def scaled(counts, factor):
    return {layer: count * factor for layer, count in counts.items()}


def mim_array(name, size, columns, rows):
    """Plates share one metal 3 sheet and one metal 5 sheet."""
    unit = gdstk.Cell(f"{name}_unit")
    plate_cuts = mim(unit, 0, 0, size)
    cell = gdstk.Cell(name)
    pitch = size + 1.2
    cell.add(gdstk.Reference(unit, (1.0, 1.0), columns=columns, rows=rows, spacing=(pitch, pitch)))
    width = columns * pitch - 1.2 + 2.0
    height = rows * pitch - 1.2 + 2.0
    box(cell, M3, 0, 0, width, height)
    box(cell, M5, 0, 0, width, height)
    return cell, scaled(plate_cuts, columns * rows), width, height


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
    discharge, end, _info = nfet("hurpi_discharge", DISCHARGE_FINGERS, DISCHARGE_FINGER_W)
    dy = y["s2"] + 0.3 - (DISCHARGE_FINGER_W + 2.4)
    cell.add(gdstk.Reference(discharge, (x, dy)))
    tie(cell, x + end + 2.4, dy - 0.865, lines["g"], 0.4)
    tie(cell, x + 0.05, dy - 2.25, lines["b"], 0.5)
    tie(cell, x + end + 2.4, dy + DISCHARGE_FINGER_W / 2, lines["vss"], 0.4)
    return rows, dy - 2.5


def tx_unit(device, x_end, info):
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

    # wells. the p-wells reach 1 um past the rx unit's on three sides, which holds the unit's off capacitance
    # at ff_hot over the 130 ff that the port node's tuning assumes with short fingers
    holes = [(-2.0, -1.5, x_end + 3.0, w + 3.3), (-2.0, mirror(w + 3.3), x_end + 3.0, mirror(-1.5))]
    (ring_x0, ring_y0, ring_x1, ring_y1), well_strip = wells(cell, holes, x_end + 3.0, y["well"])

    # s2 bus up to metal 5
    s2_cuts = info["top"] | stack(cell, 0.05, mirror(w + 2.4), x_end - 0.05, mirror(w + 0.4), 3, 5)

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
    top, block_cuts, array_w, array_h = mim_array("hurpi_dc_block_rf", DC_BLOCK, DC_BLOCK_COLUMNS, DC_BLOCK_ROWS)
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
    # the d1 bus meets the block plates' metal-3 sheet over the device's whole width
    box(cell, M3, 0.05, w + 2.4, x_end - 0.05, top_y + 0.5)
    box(cell, M5, rf_strip[0], rf_strip[1], rf_strip[2], top_y + 0.5)
    box(cell, M5, array_x, bottom_y + array_h - 0.5, array_x + array_w, mirror(w + 0.4))

    # rails
    base = bottom_y - 2.0 - TX_BAND
    right = lines["b"] + 2.0
    for name, (lo, hi) in RAILS.items():
        box(cell, M2, array_x, base + lo, right, base + hi)
    tops = {"vdd": y["well"], "vss": y["body1"], "g": y["gate1"], "b": y["d1"]}
    for name, lx in lines.items():
        lo, hi = RAILS[name]
        box(cell, M3, lx, base + lo, lx + 1.0, tops[name] + 0.5)
        cuts(cell, CUTS[2], lx, base + lo, lx + 1.0, base + hi)

    # rf return: the bottom plates' metal-3 sheet runs straight down into the vss band, which lies over the
    # rails with no via to them, so the bias vss stays apart from the rf return
    box(cell, M3, array_x, base, array_x + array_w, bottom_y + 0.5)
    box(cell, M4, array_x, base, right, bottom_y + 0.5)
    box(cell, M5, array_x, base, right, base + TX_BAND)
    band_cuts = {"via3": cuts(cell, CUTS[3], array_x, base, array_x + array_w, bottom_y - 0.5, space=0.6),
                 "via4": cuts(cell, CUTS[4], array_x, base, right, base + TX_BAND, space=0.8)}

    unit = {"unit": 1.0}
    paths = []
    for name, strips in (("d1 strips", info["up"]), ("mid strips", info["down"]), ("s2 strips", info["up"])):
        paths.append(metal_path(name, M1, 0.23, unit, strips))
        paths += cut_paths(name, {"mcon": strips * info["mcon"]}, unit)
    paths += cut_paths("d1 bus", info["top"], unit)
    paths.append(metal_path("d1 neck", M3, x_end - 0.1, unit))
    paths += cut_paths("rf block plates", block_cuts, unit)
    paths += cut_paths("s2 bus", s2_cuts, unit)
    paths.append(metal_path("s2 sheet", M5, array_w, unit))
    paths += cut_paths("vss block plates", block_cuts, unit)
    paths.append(metal_path("vss block sheet", M3, array_w, unit))
    paths += cut_paths("vss band", band_cuts, unit)

    pins = {"rf": (array_x + array_w / 2, top_y + array_h / 2), "base": base, "left": array_x, "right": right,
            "top": top_y + array_h, "width": right - array_x, "vss": (array_x + array_w / 2, base + TX_BAND / 2),
            "band": TX_BAND, "array": (array_x, array_x + array_w), "paths": paths}
    for net in ("body1", "body2", "well"):
        pins[net] = (res_x - 1.2, y[net])
    return cell, pins


def rx_unit(device, x_end, info):
    cell = gdstk.Cell("hurpi_rx_shunt_unit")
    w = RX_FINGER_W
    cell.add(gdstk.Reference(device, (0, 0)))
    y = {"well": w / 2 + 2.2, "body": w / 2, "gate": -0.865}
    (ring_x0, ring_y0, ring_x1, ring_y1), well_strip = wells(cell, [(-1.0, -1.5, x_end + 2.0, w + 1.3)],
                                                             x_end + 2.0, y["well"])

    # drain bus up to the rf pad, both as wide as the device: a near unit's 19 ma rms at 20 dbm is then
    # under 0.04 of the metal-5 limit, and the strips below it are what the current density reads
    drain_cuts = info["top"] | stack(cell, 0.05, w + 0.4, x_end - 0.05, w + 2.4, 3, 5)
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

    # source bus stacked to metal 5 and a plate of metal 4 and 5 straight down into the vss band over the
    # rails, so the return adds about 0.01 ohm to the channel's 2.4
    # the device's own bus holds the upper via-1 rows
    box(cell, M1, 0.05, -4.5, x_end - 0.05, -1.4)
    source_cuts = {"via": info["bottom"]["via"] + cuts(cell, CUTS[1], 0.05, -4.5, x_end - 0.05, -2.6)}
    source_cuts |= stack(cell, 0.05, -4.5, x_end - 0.05, -1.4, 2, 5)
    for layer in (M4, M5):
        box(cell, layer, 0.05, base, x_end - 0.05, -1.4)
        box(cell, layer, left, base, right, base + RX_BAND)
    band_cuts = {"via4": cuts(cell, CUTS[4], left, base, right, base + RX_BAND, space=0.8)}

    unit = {"unit": 1.0}
    paths = []
    for name, strips in (("drain strips", info["up"]), ("source strips", info["down"])):
        paths.append(metal_path(name, M1, 0.23, unit, strips))
        paths += cut_paths(name, {"mcon": strips * info["mcon"]}, unit)
    paths += cut_paths("drain bus", drain_cuts, unit)
    paths.append(metal_path("drain pad", M5, x_end - 0.1, unit))
    paths += cut_paths("source bus", source_cuts, unit)
    paths.append(metal_path("source plate", M5, x_end - 0.1, unit))
    paths += cut_paths("vss band", band_cuts, unit)

    pins = {"rf": (x_end / 2, w + 12.0), "base": base, "left": left, "right": right, "top": pad_top,
            "pad": (0.05, w + 0.4, x_end - 0.05, pad_top), "width": right - left,
            "vss": (x_end / 2, base + RX_BAND / 2), "band": RX_BAND, "paths": paths}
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


def units():
    """The tx and rx shunt units, each (cell, pins), as the core places them."""
    tx_device, tx_end, tx_info = nfet("hurpi_tx_nfet", TX_FINGERS, TX_FINGER_W)
    rx_device, rx_end, rx_info = nfet("hurpi_rx_nfet", RX_FINGERS, RX_FINGER_W)
    return tx_unit(tx_device, tx_end, tx_info), rx_unit(rx_device, rx_end, rx_info)


def gap_capacitor(top, gap, y, size, band):
    """A node capacitor centred in the gap between an arm's near units, its bottom plate's metal 3 and 4 run
    straight down into the vss band, which fills the gap: (plate cuts, strip cuts)."""
    gap_x0, gap_x1 = gap
    x = (gap_x0 + gap_x1) / 2 - size / 2
    plate_cuts = mim(top, x, y, size)
    box(top, M3, x - 1.0, 0.0, x + size + 1.0, y + size + 1.0)
    box(top, M4, x - 1.0, 0.0, x + size + 1.0, y - 1.5)
    strip_cuts = {"via3": cuts(top, CUTS[3], x - 1.0, 0.0, x + size + 1.0, y - 1.5, space=0.6)}
    for layer in (M4, M5):
        box(top, layer, gap_x0, 0.0, gap_x1, band)
    cuts(top, CUTS[4], gap_x0, 0.0, gap_x1, band, space=0.8)
    return plate_cuts, strip_cuts


def core():
    (tx, tx_pins), (rx, rx_pins) = units()
    top = gdstk.Cell("hurpi_core")
    gap = 6.0
    paths = []
    vss_pins = []

    def instance_paths(name, pins, nets):
        for one in pins["paths"]:
            first = one["name"].split()[0]
            paths.append({**one, "name": f"{name} {one['name']}", "net": nets.get(first, f"xs_{name}_{first}"),
                          "carries": {name: weight for weight in one["carries"].values()}})

    def core_path(entry, net):
        paths.append({**entry, "net": net})

    # transmit arm, the near pair mirrored so that their arrays meet across the inner node's capacitor
    tx_at = {}
    tx_left = cursor = 8.0
    gaps = {}
    for name, mirrored, after in (("t2", False, gap), ("t1b", True, TX_NEAR_GAP), ("t1a", False, gap)):
        tx_at[name], cursor = place(top, tx, tx_pins, cursor, mirrored)
        gaps[name] = (cursor, cursor + after)
        cursor += after
    tx_right = cursor - gap
    array_left, array_right = tx_pins["array"]
    for name in tx_at:
        instance_paths(name, tx_pins, {"rf": "txp" if name == "t2" else "txm", "vss": "vss"})

    # antenna
    ant_x = tx_right + 12.0
    plates = []
    ant_cuts = {}
    for k in range(2):
        cy = 24.0 + k * (ANT_CAP + 4.0)
        for layer, count in mim(top, ant_x + 4.0, cy, ANT_CAP).items():
            ant_cuts[layer] = ant_cuts.get(layer, 0) + count
        plates.append(cy)
    # c_ant carries the core's largest current, about 70 ma rms at 20 dbm in receive, so its plates' metal-3
    # sheet runs at their full width straight down into the band
    box(top, M3, ant_x + 3.0, 0.0, ant_x + ANT_CAP + 5.0, plates[-1] + ANT_CAP + 1.0)
    cuts(top, CUTS[2], ant_x + 3.0, RAILS["vss"][0], ant_x + ANT_CAP + 5.0, RAILS["vss"][1])
    # the antenna's return band is the one rf vss piece tied to the bias rail and the substrate ring
    box(top, M4, ant_x + 3.0, 0.0, ant_x + ANT_CAP + 5.0, TX_BAND)
    box(top, M5, ant_x + 3.0, 0.0, ant_x + ANT_CAP + 5.0, TX_BAND)
    ant_band = {"via3": cuts(top, CUTS[3], ant_x + 3.0, 0.0, ant_x + ANT_CAP + 5.0, TX_BAND, space=0.6),
                "via4": cuts(top, CUTS[4], ant_x + 3.0, 0.0, ant_x + ANT_CAP + 5.0, TX_BAND, space=0.8)}
    vss_pins.append((ant_x + ANT_CAP / 2 + 4.0, TX_BAND / 2))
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
    c_ant = {"c_ant": 1.0}
    core_path(metal_path("c_ant plate", M5, ANT_CAP + 2.0, c_ant), "ant")
    for entry in cut_paths("c_ant plates", ant_cuts, c_ant) + cut_paths("c_ant band", ant_band, c_ant):
        core_path(entry, "vss")
    core_path(metal_path("c_ant sheet", M3, ANT_CAP + 2.0, c_ant), "vss")
    core_path(metal_path("c_ant band", M5, TX_BAND, {"c_ant": 0.5}), "vss")

    # receive arm, the near pair mirrored so that their pads meet across the inner node's capacitor
    rx_at = {}
    rx_left = cursor = ant_right + 12.0
    for name, mirrored, after in (("r1a", True, RX_NEAR_GAP), ("r1b", False, gap), ("r2", False, gap)):
        rx_at[name], cursor = place(top, rx, rx_pins, cursor, mirrored)
        gaps[name] = (cursor, cursor + after)
        cursor += after
    rx_right = cursor - gap
    for name in rx_at:
        instance_paths(name, rx_pins, {"drain": "rxp" if name == "r2" else "rxm", "source": "vss", "vss": "vss"})

    # inner node of the transmit arm: the arrays' plates joined over the gap, the capacitor under the join,
    # and its bottom plate's return down the gap into the near pair's band
    tx_top = tx_pins["top"] - tx_pins["base"]
    gap_x0, gap_x1 = gaps["t1b"]
    # the join is 40 um of metal 5 for the txm pin's current into both arrays and c_txm
    join = (tx_at["t1b"](array_left) - 2.0, tx_at["t1a"](array_left) + 2.0)
    box(top, M5, join[0], tx_top - 40.0, join[1], tx_top)
    txm_cuts, strip_cuts = gap_capacitor(top, gaps["t1b"], tx_top - 20.0 - TXM_CAP / 2, TXM_CAP, TX_BAND)
    vss_pins.append(((gap_x0 + gap_x1) / 2, TX_BAND / 2))
    vss_pins.append((tx_at["t2"](tx_pins["vss"][0]), TX_BAND / 2))
    label(top, "txm", M5, (gap_x0 + gap_x1) / 2, tx_top - 20.0)
    px = (tx_at["t2"](array_left) + tx_at["t2"](array_right)) / 2 - TXP_CAP / 2
    if TXP_CAP:
        mim(top, px, tx_top + 6.0, TXP_CAP)
        box(top, M5, px - 1.0, tx_top - 1.0, px + TXP_CAP + 1.0, tx_top + 7.0 + TXP_CAP)
        box(top, M3, px - 1.0, tx_top + 5.0, px + TXP_CAP + 1.0, tx_top + 7.0 + TXP_CAP)
    label(top, "txp", M5, px + TXP_CAP / 2, tx_top - 20.0)
    c_txm = {"c_txm": 1.0}
    core_path(metal_path("txm join", M5, 40.0, {"t1a": 1.0, "c_txm": 1.0}), "txm")
    for entry in cut_paths("c_txm plate", txm_cuts, c_txm) + cut_paths("c_txm strip", strip_cuts, c_txm):
        core_path(entry, "vss")
    core_path(metal_path("c_txm strip", M3, TXM_CAP + 2.0, c_txm), "vss")
    for name in ("t1a", "t1b"):
        core_path(metal_path(f"{name} band to pin", M5, TX_BAND, {name: 1.0}), "vss")
    core_path(metal_path("t2 band to pin", M5, TX_BAND, {"t2": 0.5}), "vss")

    # inner node of the receive arm: the pads joined over the gap, the capacitor under them, and its
    # bottom plate straight down into the near pair's band
    x0, y0, x1, y1 = rx_pins["pad"]
    pad_lo, pad_hi = y0 - rx_pins["base"], y1 - rx_pins["base"]
    gap_x0, gap_x1 = gaps["r1a"]
    box(top, M5, rx_at["r1a"](x0), pad_lo, rx_at["r1b"](x0), pad_hi)
    rx_cap_x = (gap_x0 + gap_x1) / 2 - RXM_CAP / 2
    rx_cap_y = RX_BAND + 2.5
    box(top, M5, rx_cap_x - 1.0, rx_cap_y, rx_cap_x + RXM_CAP + 1.0, pad_hi)
    rxm_cuts, rxm_strip = gap_capacitor(top, gaps["r1a"], rx_cap_y, RXM_CAP, RX_BAND)
    vss_pins.append(((gap_x0 + gap_x1) / 2, RX_BAND / 2))
    vss_pins.append((rx_at["r2"](rx_pins["vss"][0]), RX_BAND / 2))
    label(top, "rxm", M5, (gap_x0 + gap_x1) / 2, (pad_lo + pad_hi) / 2)
    label(top, "rxp", M5, rx_at["r2"]((x0 + x1) / 2), (pad_lo + pad_hi) / 2)
    c_rxm = {"c_rxm": 1.0}
    for name in ("r1a", "r1b"):
        core_path(metal_path(f"{name} pad to pin", M5, pad_hi - pad_lo, {name: 1.0}), "rxm")
        core_path(metal_path(f"{name} band to pin", M5, RX_BAND, {name: 1.0}), "vss")
    core_path(metal_path("r2 band to pin", M5, RX_BAND, {"r2": 0.5}), "vss")
    for entry in cut_paths("c_rxm plate", rxm_cuts, c_rxm) + cut_paths("c_rxm strip", rxm_strip, c_rxm):
        core_path(entry, "vss")
    core_path(metal_path("c_rxm strip", M3, RXM_CAP + 2.0, c_rxm), "vss")

    # rails and ring, the bias vss
    ring_top = tx_top + 6.0
    ring = (0.0, -8.0, rx_right + 8.0, ring_top + 3.0)
    box(top, M2, ring[0], RAILS["vss"][0], ring[2], RAILS["vss"][1])
    box(top, M2, ring[0] + 5.0, RAILS["vdd"][0], ring[2] - 5.0, RAILS["vdd"][1])
    for name in ("g", "b"):
        box(top, M2, tx_left, RAILS[name][0], tx_right, RAILS[name][1])
    box(top, M2, rx_left, RAILS["g"][0], rx_right, RAILS["g"][1])
    vss_ring(top, *ring)

    # pins. vss is drawn in five pieces, each beside the shunts that return through it, and the level
    # above joins them
    for x, y in vss_pins:
        label(top, "vss", M5, x, y)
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
    return top, paths


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hurpi_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("hurpi", unit=1e-6, precision=1e-9)
    top, paths = core()
    library.add(top, *top.dependencies(True))
    library.write_gds(out)
    out.with_name(f"{out.stem}_paths.json").write_text(json.dumps({"paths": paths}, indent=1) + "\n")


if __name__ == "__main__":
    main()
