import pathlib
import sys

import gdstk

from layout_core import M1, M2, M3, NPC, NWELL, PSDM, RPM, box, label, resistor, snap, stack
from layout_devices import mos, place, tap, write_gds

# one segment length per divider, so that its ratio holds whatever the sheet resistance
GATE_SEGMENT = 160.0  # 480 = 3 x 160, 15520 = 97 x 160
HOLD_SEGMENT = 200.0  # 3000 = 15 x 200, 4000 = 20 x 200
THIN_PITCH = 0.6  # set by metal 2, a head's via stack to the next row's head
WIDE_PITCH = 1.1
# interleaved resistors are offset by this much, so that each has head columns and jumpers of its own
STAGGER = 2.6
# the gate level divider is folded into two arrays of 50 rows side by side, joined through the channel
GATE_ROWS = 50
ARRAY_GAP = 3.5

LINE = 0.4
VIA = 0.45
TRACK_PITCH = 1.0
PAD = 1.6

# metal levels in layout_core.METALS
LEVEL_M1, LEVEL_M2, LEVEL_M3 = 1, 2, 3

PIN_NETS = ["gate_top", "gate_strong", "gate_strong_b", "island_ground", "strong", "strong_b", "vdd", "vss"]
INNER_NETS = ["gate_strong_top", "gate_strong_bottom", "hold_top", "upper", "strong_top", "center", "lower",
              "strong_bottom", "btx", "gate_upper_join", "gate_lower_join"]

# name, kind, finger w, l, nf, lvt, well, d, g, s
DEVICES = [
    ("xgate_strong_switch", "p", 10.0, 0.18, 2, False, "vdd", "gate_strong_top", "gate_strong_b", "vdd"),
    ("xstrong_switch", "p", 10.0, 0.18, 1, False, "vdd", "strong_top", "strong_b", "vdd"),
    ("xhold_switch", "p", 1.0, 0.18, 1, False, "vdd", "hold_top", "island_ground", "vdd"),
    ("xlower_diode", "p", 10.0, 0.18, 2, False, "center", "lower", "lower", "center"),
    ("xsink", "p", 10.0, 0.18, 1, False, "btx", "vss", "lower", "btx"),
    ("xupper_diode", "n", 10.0, 0.18, 12, True, "vss", "upper", "upper", "center"),
    ("xsource", "n", 10.0, 0.18, 6, True, "vss", "vdd", "upper", "btx"),
    ("xisland_ground", "n", 8.0, 0.18, 4, False, "vss", "btx", "island_ground", "vss"),
    ("xstrong_return", "n", 2.0, 0.18, 1, False, "vss", "strong_bottom", "strong", "vss"),
    ("xgate_strong_return", "n", 2.0, 0.18, 1, False, "vss", "gate_strong_bottom", "gate_strong", "vss"),
    ("xupper_clear", "n", 1.0, 0.5, 1, False, "vss", "upper", "island_ground", "vss"),
]
DEVICE_GAP = 3.0
GROUP_GAP = 4.5
TOP_PADS = ("vdd", "btx", "vss")


class Wiring:
    """Metal-2 tracks in one channel, metal-3 lines down or up to them."""

    def __init__(self, cell, base):
        self.cell = cell
        # pins on every other one of the upper tracks, so that their pads clear each other and sit above the
        # logic block's facing pads, whose joins across the gap would otherwise cross
        extra = len(INNER_NETS) - len(PIN_NETS)
        order = INNER_NETS[:extra]
        for inner, pin in zip(INNER_NETS[extra:], PIN_NETS):
            order += [inner, pin]
        self.track = {net: snap(base + k * TRACK_PITCH) for k, net in enumerate(order)}
        self.top = self.track[order[-1]]
        self.reach = {net: [VIA / 2] if net in PIN_NETS else [] for net in order}
        self.lines = []

    def drop(self, net, x, y, level=None):
        """A via stack at (x, y) from the given metal level (none on a pad), and a metal-3 line to the net's track."""
        half = VIA / 2
        if level is not None:
            stack(self.cell, x - half, y - half, x + half, y + half, level, LEVEL_M3)
        yt = self.track[net]
        stack(self.cell, x - half, yt - half, x + half, yt + half, LEVEL_M2, LEVEL_M3)
        box(self.cell, M3, x - LINE / 2, min(y, yt), x + LINE / 2, max(y, yt))
        self.lines.append((net, x - half, min(y, yt) - half, x + half, max(y, yt) + half))
        self.reach[net].append(x)

    def finish(self):
        for net, xs in self.reach.items():
            if not xs:
                raise ValueError(f"no connection on {net}")
            yt = self.track[net]
            box(self.cell, M2, min(xs) - VIA / 2, yt - LINE / 2, max(xs) + VIA / 2, yt + LINE / 2)
        for k, (net, *a) in enumerate(self.lines):
            for other, *b in self.lines[k + 1:]:
                if net != other and a[0] < b[2] + 0.3 and b[0] < a[2] + 0.3 and a[1] < b[3] + 0.3 and b[1] < a[3] + 0.3:
                    raise ValueError(f"metal-3 lines of {net} and {other} too close at x = {a[0]:.2f}, {b[0]:.2f}")


def interleaved(cell, x, y, w, pitch, rows, lengths, offsets, starts):
    """Straight res_high_po rows, bottom up, each a segment of the resistor named in rows, in series with
    that resistor's next segment through a metal-2 jumper at alternate ends. starts gives the side where each
    resistor begins (0 left, 1 right). Returns its ends as {name: ((side, head, y), (side, head, y))} and
    the top of the array."""
    segments = {name: [] for name in lengths}
    for k, name in enumerate(rows):
        yk = snap(y + k * pitch)
        heads = resistor(cell, x + offsets[name], yk, w, lengths[name])
        for x0, x1 in heads:
            box(cell, M2, x0, yk - 0.2, x1, yk + 0.2)
        segments[name].append((yk, heads))
    ends = {}
    for name, chain in segments.items():
        side = starts[name]
        first = (side, chain[0][1][side], chain[0][0])
        for (y0, heads), (y1, _next) in zip(chain, chain[1:]):
            side = 1 - side
            x0, x1 = heads[side]
            box(cell, M2, x0, y0 - 0.2, x1, y1 + 0.2)
        last_side = 1 - side
        ends[name] = (first, (last_side, chain[-1][1][last_side], chain[-1][0]))
    # implants merged over the rows, which are closer than their own spacing
    right = x + max(offsets[name] + lengths[name] for name in lengths) + 4.16
    top = y + (len(rows) - 1) * pitch
    box(cell, PSDM, x - 0.11, y - w / 2 - 0.11, right + 0.11, top + w / 2 + 0.11)
    box(cell, NPC, x - 0.095, y - w / 2 - 0.095, right + 0.095, top + w / 2 + 0.095)
    half = max(w / 2 + 0.2, 0.635)
    box(cell, RPM, x - 0.2, y - half, right + 0.2, top + half)
    return ends, top + half


def centre(head):
    return snap((head[0] + head[1]) / 2)


def stub(cell, wiring, net, end, column):
    """Metal 2 from a head along its row to a column outside the array, then up."""
    _side, head, y = end
    box(cell, M2, min(column, head[0]), y - 0.2, max(column, head[1]), y + 0.2)
    wiring.drop(net, column, y, LEVEL_M2)


def rise(cell, wiring, ends, nets, x, span):
    """Both ends of each interleaved resistor up to the channel. When both are on one side, the first end
    leaves the array outwards, the lower resistor's to the left and the upper's to the right."""
    for name, (first, last) in ends.items():
        first_net, last_net = nets[name]
        if first[0] == last[0]:
            stub(cell, wiring, first_net, first, snap(x - 1.5) if name == "lower" else snap(x + span + 1.5))
        else:
            wiring.drop(first_net, centre(first[1]), first[2], LEVEL_M2)
        wiring.drop(last_net, centre(last[1]), last[2], LEVEL_M2)


def device_row(cell, wiring, x, y):
    """Devices side by side on one diffusion baseline, grouped by well, with the taps along the top."""
    tap_y = snap(y + max(d[2] for d in DEVICES) + 1.3)
    groups = []
    for spec in DEVICES:
        if not groups or groups[-1][0] != spec[6]:
            groups.append((spec[6], []))
        groups[-1][1].append(spec)

    pads = {}
    cursor = x
    for group, (well, specs) in enumerate(groups):
        if group:
            cursor += GROUP_GAP - DEVICE_GAP
        line_x = snap(cursor - 2.1)
        first = cursor
        for name, kind, finger_w, l, nf, lvt, _well, drain, gate, source in specs:
            device, pins = mos(f"hurpi_driver_strings_{name}", kind, finger_w, l, nf, lvt)
            place(cell, device, cursor, y)
            x_end = pins["diff"][2]

            # source bus out to the left, drain bus in the middle, gate pad out to the right
            s_y = snap(y + (pins["s"][1] + pins["s"][3]) / 2)
            box(cell, M1, cursor - 0.9, y + pins["s"][1], cursor, y + pins["s"][3])
            wiring.drop(source, snap(cursor - 0.9), s_y, LEVEL_M1)
            # drain stack on the bus, clear of the strips below it
            wiring.drop(drain, snap(cursor + x_end / 2), snap(y + pins["d"][1] + VIA / 2), LEVEL_M1)
            g_y = snap(y + (pins["g"][1] + pins["g"][3]) / 2)
            box(cell, M1, cursor + pins["g"][0], y + pins["g"][1], cursor + x_end + 1.2, y + pins["g"][3])
            wiring.drop(gate, snap(cursor + x_end + 1.2), g_y, LEVEL_M1)
            last = cursor + x_end
            cursor = last + DEVICE_GAP

        # well and tap, tied down at the gap on the group's left
        x0, x1 = first - 1.0, last + 1.0
        if well != "vss":
            box(cell, NWELL, x0, y - 0.4, x1, tap_y + 0.9)
        tap(cell, "n" if well != "vss" else "p", x0 + 0.4, tap_y, x1 - 0.4, tap_y + 0.5)
        box(cell, M1, line_x, tap_y - 0.03, x0 + 0.4, tap_y + 0.53)
        if well in TOP_PADS:
            pad = (line_x - PAD / 2, tap_y, line_x + PAD / 2, tap_y + PAD)
            stack(cell, *pad, LEVEL_M1, LEVEL_M3)
            pads[well] = pad
            wiring.drop(well, line_x, snap(tap_y + 0.25))
        else:
            wiring.drop(well, line_x, snap(tap_y + 0.25), LEVEL_M1)
    return pads, tap_y + PAD


def strings_block():
    cell = gdstk.Cell("hurpi_driver_strings")
    left = 5.0
    y0 = 1.0
    span = GATE_SEGMENT + 4.16 + STAGGER

    # gate level divider in two arrays, upper segments spread through the lower ones
    gate_ends = []
    gate_top = y0
    for column, upper_rows in enumerate(((12, 37), (25,))):
        rows = ["upper" if k in upper_rows else "lower" for k in range(GATE_ROWS)]
        ends, top = interleaved(cell, left + column * (span + ARRAY_GAP), y0, 0.35, THIN_PITCH, rows,
                                {"lower": GATE_SEGMENT, "upper": GATE_SEGMENT}, {"lower": 0.0, "upper": STAGGER},
                                {"lower": 0, "upper": 1})
        gate_ends.append(ends)
        gate_top = max(gate_top, top)

    # v_off hold string beside them, in a 3:4 pattern
    hold_x = snap(left + 2 * (span + ARRAY_GAP))
    hold_rows = ["upper" if k % 7 in (1, 3, 5) else "lower" for k in range(35)]
    hold_ends, top = interleaved(cell, hold_x, y0, 0.35, THIN_PITCH, hold_rows,
                                 {"lower": HOLD_SEGMENT, "upper": HOLD_SEGMENT}, {"lower": 0.0, "upper": STAGGER},
                                 {"lower": 0, "upper": 1})

    # strong pairs over the hold string
    strong_x = hold_x + 10.5
    strong_rows = ["gate_upper", "gate_lower", "gate_lower", "upper", "lower"]
    strong_ends, top = interleaved(cell, strong_x, top + 1.9, 0.69, WIDE_PITCH, strong_rows,
                                   {"gate_upper": 5.3, "gate_lower": 110.0, "upper": 6.5, "lower": 8.0},
                                   dict.fromkeys(strong_rows, 0.0), dict.fromkeys(strong_rows, 0))
    top = max(top, gate_top)

    wiring = Wiring(cell, snap(top + 2.0))

    # resistor ends up to the channel
    nets = [{"lower": ("gate_top", "gate_lower_join"), "upper": ("vdd", "gate_upper_join")},
            {"lower": ("gate_lower_join", "vss"), "upper": ("gate_upper_join", "gate_top")}]
    for column, ends in enumerate(gate_ends):
        rise(cell, wiring, ends, nets[column], left + column * (span + ARRAY_GAP), span)
    rise(cell, wiring, hold_ends, {"lower": ("lower", "vss"), "upper": ("hold_top", "upper")}, hold_x,
         HOLD_SEGMENT + 4.16 + STAGGER)
    nets = {"gate_upper": ("gate_strong_top", "gate_top"), "gate_lower": ("gate_top", "gate_strong_bottom"),
            "upper": ("strong_top", "upper"), "lower": ("lower", "strong_bottom")}
    column = strong_x - 1.5
    for name, (first, last) in strong_ends.items():
        for net, end in zip(nets[name], (first, last)):
            if end[0] == 0:
                stub(cell, wiring, net, end, snap(column))
                column -= 1.0
            else:
                wiring.drop(net, centre(end[1]), end[2], LEVEL_M2)

    # devices above the channel
    pads, height = device_row(cell, wiring, strong_x + 20.0, snap(wiring.top + 3.2))
    wiring.finish()

    # pins
    pins = {}
    for net in PIN_NETS:
        yt = wiring.track[net]
        pad = (0.0, snap(yt - PAD / 2), PAD, snap(yt + PAD / 2))
        stack(cell, *pad, LEVEL_M2, LEVEL_M3)
        pins[f"{net}_left" if net in TOP_PADS else net] = (M3, *pad)
    for net, pad in pads.items():
        pins[net] = (M3, *(snap(v) for v in pad))
    (x0, y0), (x1, y1) = cell.bounding_box()
    pins["bbox"] = (0.0, 0.0, snap(x1 + 1.0), snap(max(y1, height)))
    return cell, pins


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hurpi_driver_strings.gds")
    cell, pins = strings_block()
    for name, shape in pins.items():
        if name != "bbox":
            layer, x0, y0, x1, y1 = shape
            label(cell, name.removesuffix("_left"), layer, (x0 + x1) / 2, (y0 + y1) / 2)
    width, height = write_gds(cell, out, "layout_strings")
    print(f"layout_strings: wrote {out}, {width:.1f} x {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
