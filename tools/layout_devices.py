import pathlib

import gdstk

from layout_core import (CUTS, DIFF, LI, LICON, M1, M2, M3, MCON, NPC, NSDM, NWELL, POLY, PSDM, RPM, TAP, VIA1,
                         VIA2, box, cuts, label, resistor, snap)

LVTN = (125, 44)
DIODE = (81, 23)

# contacted gate pitch is l plus this: two licon-to-gate spaces and one licon
STRIP = 0.28
# diffusion edge to the outer strips' licon
DIFF_END = 0.06
# gate bar below the diffusion, in the diffusion's frame
BAR_GAP = 0.58
BAR_HEIGHT = 0.57


def strip_centres(l, nf):
    pitch = l + STRIP
    return [snap(DIFF_END + 0.085 + i * pitch) for i in range(nf + 1)]


def mos(name, kind, w, l, nf, lvt=False):
    """Fingered mos in its own cell. The gate bar lies below the diffusion with its contact pad on the
    right, even strips (sources) reach down to a metal-1 bus below the bar, odd strips (drains) up to one
    above the diffusion. Returns (cell, pins) with pins as boxes in the cell's frame."""
    cell = gdstk.Cell(name)
    pitch = l + STRIP
    centres = strip_centres(l, nf)
    x_end = snap(centres[-1] + 0.085 + DIFF_END)

    box(cell, DIFF, 0, 0, x_end, w)
    box(cell, NSDM if kind == "n" else PSDM, -0.125, -0.125, x_end + 0.125, w + 0.125)
    for i in range(nf):
        gate = snap(0.285 + i * pitch)
        box(cell, POLY, gate, -BAR_GAP, gate + l, w + 0.13)

    # gate bar, its contacts and a pad on the right
    bar_y0, bar_y1 = -BAR_GAP - BAR_HEIGHT, -BAR_GAP
    box(cell, POLY, 0.2, bar_y0, x_end + 0.75, bar_y1)
    box(cell, NPC, 0.1, bar_y0 - 0.1, x_end + 0.85, bar_y1 + 0.1)
    contact_y = snap((bar_y0 + bar_y1) / 2 - 0.085)
    box(cell, LICON, x_end + 0.4, contact_y, x_end + 0.57, contact_y + 0.17)
    box(cell, LI, x_end + 0.32, contact_y - 0.0, x_end + 0.65, contact_y + 0.17)
    box(cell, MCON, x_end + 0.4, contact_y, x_end + 0.57, contact_y + 0.17)
    gate_pad = (x_end + 0.34, contact_y - 0.06, x_end + 0.63, contact_y + 0.23)
    box(cell, M1, *gate_pad)

    # strips
    contacts = int((w - 0.16 - 0.17) / 0.34 + 1e-9) + 1
    if contacts < 1:
        raise ValueError(f"{name}: w = {w} has no room for a contact")
    span = (contacts - 1) * 0.34 + 0.17
    low = snap((w - span) / 2)
    high = low + span
    vias = max(1, int((span - 0.17) / 0.36 + 1e-9) + 1)
    via_low = snap((w - (vias - 1) * 0.36 - 0.17) / 2)
    top_bus = (0.0, w + 0.3, x_end, w + 0.6)
    bottom_bus = (0.0, bar_y0 - 0.6, x_end, bar_y0 - 0.3)
    for i, centre in enumerate(centres):
        for j in range(contacts):
            box(cell, LICON, centre - 0.085, low + 0.34 * j, centre + 0.085, low + 0.34 * j + 0.17)
        box(cell, LI, centre - 0.085, low - 0.08, centre + 0.085, high + 0.08)
        for j in range(vias):
            box(cell, MCON, centre - 0.085, via_low + 0.36 * j, centre + 0.085, via_low + 0.36 * j + 0.17)
        if i % 2:
            box(cell, M1, centre - 0.115, min(low - 0.06, via_low - 0.06), centre + 0.115, top_bus[3])
        else:
            box(cell, M1, centre - 0.115, bottom_bus[1], centre + 0.115, max(high + 0.06, via_low + (vias - 1) * 0.36 + 0.23))
    box(cell, M1, *bottom_bus)
    box(cell, M1, *top_bus)

    if lvt:
        box(cell, LVTN, 0.285 - 0.18, -0.18 - 0.13, 0.285 + (nf - 1) * pitch + l + 0.18, w + 0.31)
    pins = {"s": bottom_bus, "d": top_bus, "g": gate_pad, "bbox": (-0.125, bottom_bus[1], x_end + 0.85, w + 0.6),
            "diff": (0, 0, x_end, w)}
    return cell, pins


def diode(name, side, reach):
    """pw2nd diode, a square of n+ diffusion in the substrate with one contact at its centre. The cathode's
    metal-1 pad runs right to x = reach for a via there. Returns (cell, pins) with pins as boxes in the cell's
    frame."""
    cell = gdstk.Cell(name)
    box(cell, DIFF, 0, 0, side, side)
    box(cell, DIODE, 0, 0, side, side)
    box(cell, NSDM, -0.125, -0.125, side + 0.125, side + 0.125)
    centre = snap(side / 2)
    box(cell, LICON, centre - 0.085, centre - 0.085, centre + 0.085, centre + 0.085)
    box(cell, LI, centre - 0.085, centre - 0.165, centre + 0.085, centre + 0.165)
    box(cell, MCON, centre - 0.085, centre - 0.085, centre + 0.085, centre + 0.085)
    pad = (centre - 0.115, centre - 0.16, reach, centre + 0.16)
    box(cell, M1, *pad)
    return cell, {"c": pad, "bbox": (-0.125, -0.125, max(side + 0.125, reach), side + 0.125)}


def resistor_chain(cell, x, y, w, lengths, pitch=1.5):
    """res_high_po segments of one width, straight along x and stacked upwards at pitch, in series through
    metal-2 jumpers at alternate ends. Returns the two end heads as metal-2 boxes (first, last)."""
    longest = max(lengths)
    heads = []
    for k, length in enumerate(lengths):
        yk = snap(y + k * pitch)
        # short segments keep their heads at the chain's ends, with metal 1 between
        left, right = resistor(cell, x, yk, w, length)
        if length < longest:
            shift = longest - length
            # move nothing: a short segment's right head sits inside the chain, joined by metal 1
            box(cell, M1, right[1], yk - 0.2, x + longest + 4.16 - 0.025, yk + 0.2)
            right = (x + longest + 2.08 - 0.055, x + longest + 4.16 - 0.025)
        heads.append((yk, left, right))
        for x0, x1 in (left, right):
            box(cell, M2, x0, yk - 0.2, x1, yk + 0.2)
    for k in range(len(lengths) - 1):
        y0, y1 = heads[k][0], heads[k + 1][0]
        x0, x1 = heads[k][2] if k % 2 == 0 else heads[k][1]
        box(cell, M2, x0, y0 - 0.2, x1, y1 + 0.2)
    half = max(w / 2 + 0.2, 0.635)
    box(cell, RPM, x - 0.2, y - half, x + longest + 4.36, y + (len(lengths) - 1) * pitch + half)
    first = heads[0][1]
    last_y, last_left, last_right = heads[-1]
    last = last_right if len(lengths) % 2 == 1 else last_left
    return ((first[0], heads[0][0] - 0.2, first[1], heads[0][0] + 0.2),
            (last[0], last_y - 0.2, last[1], last_y + 0.2))


def tap(cell, kind, x0, y0, x1, y1):
    """A substrate (p) or n-well (n) tap strip with licons, li, mcons and metal 1 over it."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, LI, x0, y0, x1, y1)
    cuts(cell, (LICON, 0.17, 0.17, 0.06), x0, y0, x1, y1)
    cuts(cell, (MCON, 0.17, 0.19, 0.0), x0, y0, x1, y1)
    box(cell, M1, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def via1(cell, x0, y0, x1, y1):
    """Metal 1 to metal 2 over a box at least 0.32 by 0.32."""
    box(cell, M1, x0, y0, x1, y1)
    box(cell, M2, x0, y0, x1, y1)
    return cuts(cell, CUTS[1], x0, y0, x1, y1)


def via2(cell, x0, y0, x1, y1):
    """Metal 2 to metal 3 over a box at least 0.37 by 0.37."""
    box(cell, M2, x0, y0, x1, y1)
    box(cell, M3, x0, y0, x1, y1)
    return cuts(cell, CUTS[2], x0, y0, x1, y1)


def place(top, cell, x, y, flip=False):
    """Reference at (x, y), flipped about the x axis if asked."""
    top.add(gdstk.Reference(cell, (x, y), x_reflection=flip))


def moved(pin, x, y, flip=False):
    x0, y0, x1, y1 = pin
    if flip:
        y0, y1 = -y1, -y0
    return (snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y))


def write_gds(cell, out, name):
    """The cell and everything under it into one gds, refusing a cell name used twice: its size in um."""
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cells = [cell, *cell.dependencies(True)]
    names = [one.name for one in cells]
    clashes = sorted({one for one in names if names.count(one) > 1})
    if clashes:
        raise SystemExit(f"{name}: cell names used twice: {', '.join(clashes)}")
    library = gdstk.Library("hurpi", unit=1e-6, precision=1e-9)
    library.add(*cells)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


__all__ = ["LVTN", "DIODE", "mos", "diode", "resistor_chain", "tap", "via1", "via2", "place", "moved", "write_gds",
           "label", "box", "cuts", "NWELL", "M1", "M2", "M3", "VIA1", "VIA2"]
