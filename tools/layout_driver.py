import math
import pathlib
import sys

import gdstk

from layout_core import CUTS, M1, M2, M3, M5, NWELL, box, label, mim, snap, stack
from layout_devices import diode, mos, moved, place, resistor_chain, tap, via2, write_gds
from layout_strings import strings_block

LENGTH = 0.18

# device sites. n devices sit at the site, p devices half a pitch over, so that no n column shares an x with a
# p column and the metal-2 verticals of both rows can run into one channel
X0 = 10.0
PITCH = 3.1
SHIFT = 1.55
# metal-2 columns over a device: source bus, drain bus, gate pad
COLUMNS = {"s": 0.16, "d": 0.59, "g": 1.235}
# antenna diode on each ramp. magic's check still fails the strong timer's 30 um mim at 0.65 um and passes from 0.7
DIODE_SIDE = 0.8

# rows and channel
VSS_TAP = (2.0, 2.5)
N_BASE = 4.58
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.4

# channel tracks from the bottom. pins on the right edge sit on every third track, so their pads clear each other,
# and the four nets that leave by the top have the highest tracks but vdd, whose column is outermost
# a gate's own nets share one track with the same net of every other such gate, checked for overlap below
SHARED = {"na", "nb", "pa", "other_low", "charge", "ramp", "blocked", "lower", "upper"}
TRACKS = ["en", "tx_en", "gate_top", "rx_select", "tx_isolate", "gate_strong", "tx_isolate_b", "gate_done",
          "gate_strong_b", "rx_isolate", "rx_isolate_b", "island_ground", "grx_b", "tx_ready", "strong", "tx_permit",
          "rx_permit", "strong_b", "ground_permit", "charge_permit", "vdd", "charge_b", "island_on", "strong_done",
          "na", "nb", "pa", "other_low", "charge", "ramp", "blocked", "lower", "upper", "gtx", "grx", "vss"]
RIGHT_PINS = ["gate_top", "gate_strong", "gate_strong_b", "island_ground", "strong", "strong_b"]
# left margin columns of metal 3: up to the top edge, and down to the bottom edge
UP = {"vdd": 1.0, "gtx": 3.0, "grx": 5.0, "vss": 7.0}
DOWN = {"en": 7.0, "tx_en": 5.0}
PAD = 1.5

# permit delay elements (name, resistor length, mim side), left to right
CHAIN_W = 0.35
CHAIN_PITCH = 1.2
# segment lengths near 40 um for the long resistors keep their tiles as tall as the 30 um mim
SEGMENT = {1000: 40.0, 250: 20.0, 100: 20.0}
TIMERS = [("strong_timer", 1000, 30), ("gate_timer", 1000, 22), ("tx_permit", 250, 22), ("rx_permit", 100, 22),
          ("ground_permit", 100, 22), ("charge_permit", 100, 22)]


def n_x(site):
    return snap(X0 + site * PITCH)


def p_x(site):
    return snap(X0 + site * PITCH + SHIFT)


class Row:
    def __init__(self, kind):
        self.kind = kind
        self.sites = {}
        # sites whose source column carries a tile's vertical, open only to devices sourced from the rail
        self.crossed = set()
        self.cursor = 0

    def at(self, site):
        self.cursor = max(self.cursor, site)

    def add(self, entry, site=None):
        if site is None:
            rail = "vss" if self.kind == "n" else "vdd"
            site = self.cursor
            while site in self.sites or (site in self.crossed and entry[0] == "mos" and entry[2] != rail):
                site += 1
            if site == self.cursor:
                self.cursor += 1
                while self.cursor in self.sites:
                    self.cursor += 1
        if site in self.sites:
            raise SystemExit(f"layout_driver: {self.kind} site {site} taken twice")
        self.sites[site] = entry
        return site


class Logic:
    def __init__(self):
        self.n = Row("n")
        self.p = Row("p")

    def nfet(self, w, rail, channel, gate):
        self.n.add(("mos", w, rail, channel, gate))

    def pfet(self, w, rail, channel, gate, site=None):
        self.p.add(("mos", w, rail, channel, gate), site)

    def diode(self, cathode):
        self.n.add(("diode", cathode))


def local(owner, name):
    return f"{owner}.{name}"


# gates. each one puts its devices on the next free sites: (w, rail-side terminal, channel-side terminal, gate)
def inverter(logic, a, y, wn=0.42, wp=0.84):
    logic.nfet(wn, "vss", y, a)
    logic.pfet(wp, "vdd", y, a)


def nand3(logic, owner, a, b, c, y):
    na, nb = local(owner, "na"), local(owner, "nb")
    logic.nfet(1.26, na, y, a)
    logic.nfet(1.26, nb, na, b)
    logic.nfet(1.26, "vss", nb, c)
    for gate in (a, b, c):
        logic.pfet(1.0, "vdd", y, gate)


def nor2(logic, owner, a, b, y):
    pa = local(owner, "pa")
    logic.nfet(0.42, "vss", y, a)
    logic.nfet(0.42, "vss", y, b)
    logic.pfet(1.68, "vdd", pa, a)
    logic.pfet(1.68, pa, y, b)


def schmitt(logic, owner, a, y):
    lower, upper = local(owner, "lower"), local(owner, "upper")
    logic.nfet(1.0, "vss", lower, a)
    logic.nfet(1.0, lower, y, a)
    logic.nfet(1.0, lower, "vdd", y)
    logic.pfet(2.0, "vdd", upper, a)
    logic.pfet(2.0, upper, y, a)
    logic.pfet(2.0, upper, "vss", y)


def permit(logic, owner, other, y):
    """Logic of one permit. Its resistor and mim are drawn in the tile above (timer_tile)."""
    other_low, charge, ramp, blocked = (local(owner, name) for name in ("other_low", "charge", "ramp", "blocked"))
    inverter(logic, other, other_low)
    logic.pfet(1.0, "vdd", charge, other_low)
    logic.nfet(1.0, "vss", ramp, other_low)
    logic.diode(ramp)
    schmitt(logic, owner, ramp, blocked)
    inverter(logic, blocked, y)


def timer_tile(cell, owner, length, side, site, bottom, top):
    """Resistor chain with the mim over it. The chain's first head drops to the channel in the source column of
    the n site, the last head and the mim's top plate in the lane on the right. Returns the two sites and the
    verticals [(net, x, y)]."""
    count = math.ceil(length / SEGMENT[length])
    count += 1 - count % 2
    base = snap(math.ceil(round(length / count / 0.005, 6)) * 0.005)
    lengths = [base] * (count - 1) + [snap(length - base * (count - 1))]
    charge_x = n_x(site) + COLUMNS["s"]
    x = snap(charge_x - 1.08)
    chain_y = bottom + 0.8
    first, last = resistor_chain(cell, x, chain_y, CHAIN_W, lengths, pitch=CHAIN_PITCH)
    chain_end = x + max(lengths) + 4.16

    # mim over the chain, its top plate level with the last head
    last_y = (last[1] + last[3]) / 2
    mim_x = x + 2.6
    mim_y = snap(max(bottom + 0.5, last_y - side + 1.0))
    mim(cell, mim_x, mim_y, side)
    box(cell, M3, mim_x - 0.5, mim_y - 0.5, mim_x + side + 0.5, top)
    box(cell, M5, mim_x + 0.2, mim_y + 0.2, mim_x + side - 0.2, mim_y + side - 0.2)

    # lane on the first site past the chain and the plate
    lane = site + 1
    while n_x(lane) + COLUMNS["s"] < max(chain_end + 1.1, mim_x + side + 1.6):
        lane += 1
    lane_x = n_x(lane) + COLUMNS["s"]
    stack(cell, lane_x - 0.8, last_y - 0.8, lane_x + 0.8, last_y + 0.8, 2, 5)
    box(cell, M2, last[0], last[1], lane_x, last[3])
    box(cell, M5, mim_x + side - 1.0, last_y - 0.8, lane_x, last_y + 0.8)
    verticals = [(local(owner, "charge"), charge_x, (first[1] + first[3]) / 2),
                 (local(owner, "ramp"), lane_x, last_y)]
    return site, lane, verticals


def logic_block():
    cell = gdstk.Cell("hurpi_driver_logic")
    logic = Logic()

    # rows, channel and tile heights
    max_wn, max_wp = 4.0, 8.0  # tx drive
    n_top = N_BASE + max_wn + 0.6
    channel = snap(n_top + 0.6)
    track_y = {name: snap(channel + TRACK_PITCH * (k + 0.5)) for k, name in enumerate(TRACKS)}
    channel_top = channel + TRACK_PITCH * len(TRACKS)
    p_base = snap(channel_top + 0.6 + max_wp + 0.6)
    vdd_tap = (p_base + 2.08, p_base + 2.58)
    tile_bottom = snap(p_base + 2.9 + 1.5)
    strip = (snap(tile_bottom + 32.0), snap(tile_bottom + 33.4))
    top_edge = strip[1]

    # timer tiles, each crossing the source columns of two n sites
    verticals = []
    site = 0
    starts = {}
    for name, length, side in TIMERS:
        first, lane, tile_verticals = timer_tile(cell, name, length, side, site, tile_bottom, strip[1])
        logic.n.crossed |= {first, lane}
        verticals += [(net, x, y, "tile") for net, x, y in tile_verticals]
        starts[name] = (first, lane)
        site = lane + 1

    # gates, each permit starting under its own tile
    def start(name):
        logic.n.at(starts[name][0])
        logic.p.at(starts[name][0])

    start("strong_timer")
    permit(logic, "strong_timer", "tx_isolate_b", "strong_done")
    nor2(logic, "strong_gate", "island_ground", "strong_done", "strong")
    inverter(logic, "strong", "strong_b")
    nand3(logic, "island_gate", "ground_permit", "charge_b", "vdd", "island_on")
    inverter(logic, "island_on", "island_ground")
    nand3(logic, "tx_gate", "en", "tx_en", "tx_permit", "tx_isolate")

    start("gate_timer")
    permit(logic, "gate_timer", "tx_isolate", "gate_done")
    nor2(logic, "gate_strong_gate", "tx_isolate_b", "gate_done", "gate_strong")
    inverter(logic, "gate_strong", "gate_strong_b")
    nand3(logic, "charge_gate", "en", "tx_en", "charge_permit", "charge_b")
    inverter(logic, "tx_en", "rx_select")
    inverter(logic, "grx", "grx_b")

    start("tx_permit")
    permit(logic, "tx_permit", "tx_ready", "tx_permit")
    inverter(logic, "tx_isolate", "tx_isolate_b", wn=1, wp=2)
    nand3(logic, "rx_gate", "en", "rx_select", "rx_permit", "rx_isolate")

    start("rx_permit")
    permit(logic, "rx_permit", "island_ground", "rx_permit")
    inverter(logic, "rx_isolate", "rx_isolate_b", wn=1, wp=2)
    inverter(logic, "rx_isolate_b", "grx", wn=3, wp=6)

    start("ground_permit")
    permit(logic, "ground_permit", "gtx", "ground_permit")
    nor2(logic, "tx_ready", "grx_b", "island_ground", "tx_ready")

    start("charge_permit")
    permit(logic, "charge_permit", "grx", "charge_permit")
    # tx drive, its pfet in an n-well of its own on gate_top
    logic.nfet(4.0, "vss", "gtx", "tx_isolate_b")

    # rail slots, then the gate_top well past a free site
    vdd_last = max(max(logic.p.sites), logic.p.cursor)
    vdd_slot = logic.p.add(("slot",))
    vdd_last = max(vdd_last, vdd_slot)
    drive_site = vdd_last + 2
    logic.pfet(8.0, "gate_top", "gtx", "tx_isolate_b", site=drive_site)
    top_slot = logic.p.add(("slot",), drive_site + 1)
    vss_slot = logic.n.add(("slot",))
    last_site = max(max(logic.n.sites), max(logic.p.sites))
    wells = [(0, vdd_last, "vdd"), (drive_site, top_slot, "gate_top")]

    def rail_of(site):
        for first, last, net in wells:
            if first <= site <= last:
                return net
        raise SystemExit(f"layout_driver: p site {site} is in no well")

    # vss rail on the p-taps, vdd and gate_top rails on the n-taps
    tap(cell, "p", n_x(0) - 0.3, VSS_TAP[0], n_x(last_site) + 1.7, VSS_TAP[1])
    for first, last, net in wells:
        x0, x1 = p_x(first) - 0.4, p_x(last) + 1.15
        tap(cell, "n", x0, vdd_tap[0], x1, vdd_tap[1])
        box(cell, NWELL, x0 - 0.2, p_base - max_wp - 0.8, x1 + 0.2, vdd_tap[1] + 0.3)
    verticals.append(("vss", n_x(vss_slot) + COLUMNS["d"], sum(VSS_TAP) / 2, "n"))
    verticals.append(("vdd", p_x(vdd_slot) + COLUMNS["d"], sum(vdd_tap) / 2, "p"))
    verticals.append(("gate_top", p_x(top_slot) + COLUMNS["d"], sum(vdd_tap) / 2, "p"))

    # devices
    devices = {}
    antenna, antenna_pins = diode("hurpi_driver_logic_diode", DIODE_SIDE, COLUMNS["d"] + 0.16)
    for row, x_of, base, flip in ((logic.n, n_x, N_BASE, False), (logic.p, p_x, p_base, True)):
        for site, entry in sorted(row.sites.items()):
            if entry[0] == "diode":
                x = x_of(site)
                place(cell, antenna, x, base)
                cathode = moved(antenna_pins["c"], x, base)
                verticals.append((entry[1], x + COLUMNS["d"], (cathode[1] + cathode[3]) / 2, row.kind))
                continue
            if entry[0] != "mos":
                continue
            _, w, rail, channel_net, gate = entry
            if w > (max_wn if row.kind == "n" else max_wp):
                raise SystemExit(f"layout_driver: a {w} um {row.kind}fet is wider than its row")
            key = (row.kind, w)
            if key not in devices:
                size = f"{w:g}".replace(".", "p")
                devices[key] = mos(f"hurpi_driver_logic_{row.kind}fet_{size}", row.kind, w, LENGTH, 1)
            device, pins = devices[key]
            x = x_of(site)
            place(cell, device, x, base, flip)
            s, d, g = (moved(pins[k], x, base, flip) for k in "sdg")
            rail_net = "vss" if row.kind == "n" else rail_of(site)
            if rail == rail_net:
                if flip:
                    box(cell, M1, s[0], s[3] - 0.1, s[2], vdd_tap[0])
                else:
                    box(cell, M1, s[0], VSS_TAP[1], s[2], s[1] + 0.1)
            else:
                verticals.append((rail, x + COLUMNS["s"], (s[1] + s[3]) / 2, row.kind))
            verticals.append((channel_net, x + COLUMNS["d"], (d[1] + d[3]) / 2, row.kind))
            cx, cy = (g[0] + g[2]) / 2, (g[1] + g[3]) / 2
            box(cell, M1, cx - 0.16, cy - 0.145, cx + 0.16, cy + 0.145)
            verticals.append((gate, x + COLUMNS["g"], cy, row.kind))

    # verticals: via 1 at the terminal (none on a tile head, which is metal 2 already), via 2 at the track
    extents = {}
    for net, x, y, origin in verticals:
        track = track_of(net)
        ty = track_y[track]
        if origin != "tile":
            box(cell, M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            box(cell, CUTS[1][0], x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box(cell, M2, x - 0.13, min(y, ty), x + 0.13, max(y, ty))
        box(cell, M2, x - 0.14, ty - 0.185, x + 0.14, ty + 0.185)
        box(cell, CUTS[2][0], x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
        low, high = extents.get(net, (x, x))
        extents[net] = (min(low, x), max(high, x))

    # edges
    right_edge = snap(max(n_x(last_site), p_x(last_site)) + 1.6 + 1.0 + PAD + 1.0)
    right_edge = max(right_edge, snap(max(x for _n, x, _y, _o in verticals) + 3.5))
    pins = {}
    for net in RIGHT_PINS + ["vdd", "vss"]:
        low, _high = extents[net]
        extents[net] = (low, right_edge - 0.2)
        ty = track_y[net]
        key = net if net in RIGHT_PINS else f"{net}_right"
        pins[key] = (M3, right_edge - PAD, ty - PAD / 2, right_edge, ty + PAD / 2)
    for net, column in UP.items():
        _low, high = extents[net]
        extents[net] = (column, high)
        ty = track_y[net]
        box(cell, M3, column - 0.3, ty, column + 0.3, top_edge)
        pins[net] = (M3, column - PAD / 2, top_edge - PAD, column + PAD / 2, top_edge)
    for net, column in DOWN.items():
        _low, high = extents[net]
        extents[net] = (column, high)
        ty = track_y[net]
        box(cell, M3, column - 0.3, 0.0, column + 0.3, ty)
        pins[net] = (M3, column - PAD / 2, 0.0, column + PAD / 2, PAD)
    # vss along the top, over the mims' bottom plates
    box(cell, M3, UP["vss"] - PAD / 2, strip[0], right_edge, strip[1])

    # tracks, the shared ones checked for overlap
    taken = {}
    for net, (low, high) in extents.items():
        track = track_of(net)
        ty = track_y[track]
        for other, (other_low, other_high) in taken.get(track, []):
            if low < other_high + 1.0 and other_low < high + 1.0:
                raise SystemExit(f"layout_driver: {net} and {other} overlap on the {track} track")
        taken.setdefault(track, []).append((net, (low, high)))
        box(cell, M3, low - 0.2, ty - TRACK_WIDTH / 2, high + 0.2, ty + TRACK_WIDTH / 2)

    for name, shape in pins.items():
        layer, x0, y0, x1, y1 = shape
        box(cell, layer, x0, y0, x1, y1)
    pins["bbox"] = (0.0, 0.0, right_edge, top_edge)
    return cell, pins


def track_of(net):
    name = net.split(".")[-1]
    return name if name in SHARED else net


# nets between the blocks, in the order of both blocks' facing pads from the bottom
CROSSING = ["gate_top", "gate_strong", "gate_strong_b", "island_ground", "strong", "strong_b", "vdd", "vss"]
# metal-2 columns of the gap, one a net
GAP_PITCH = 1.2
GAP_WIRE = 0.5
DRIVER_PINS = ["en", "tx_en", "gtx", "btx", "grx", "vdd", "vss"]


def driver():
    """The logic block with the strings block on its right, their facing pads joined across a gap of one
    metal-2 column a net. The top edge holds gtx, grx, vdd and vss over the logic block and btx over the strings
    block, the bottom edge en and tx_en."""
    cell = gdstk.Cell("hurpi_driver")
    logic, logic_pins = logic_block()
    strings, strings_pins = strings_block()
    place(cell, logic, 0, 0)
    gap_x0 = logic_pins["bbox"][2]
    columns = {net: snap(gap_x0 + 1.0 + k * GAP_PITCH) for k, net in enumerate(CROSSING)}
    strings_x = snap(gap_x0 + 2.0 + len(CROSSING) * GAP_PITCH)
    place(cell, strings, strings_x, 0)
    top = snap(max(logic_pins["bbox"][3], strings_pins["bbox"][3]))

    # gap
    for net, column in columns.items():
        _layer, *left = logic_pins[net + "_right" if net in ("vdd", "vss") else net]
        _layer, *right = strings_pins[net + "_left" if net in ("vdd", "vss") else net]
        left_y = snap((left[1] + left[3]) / 2)
        right_y = snap((right[1] + right[3]) / 2)
        half = GAP_WIRE / 2
        box(cell, M3, left[2] - 0.5, left_y - half, column + half, left_y + half)
        box(cell, M3, column - half, right_y - half, strings_x + right[0] + 0.5, right_y + half)
        box(cell, M2, column - half, min(left_y, right_y) - half, column + half, max(left_y, right_y) + half)
        for y in (left_y, right_y):
            via2(cell, column - half, y - half, column + half, y + half)

    # pins, those of the logic block's top edge carried up to the driver's
    pins = {"bbox": (0.0, 0.0, snap(strings_x + strings_pins["bbox"][2]), top)}
    for net in ("gtx", "grx", "vdd", "vss"):
        layer, x0, y0, x1, y1 = logic_pins[net]
        box(cell, layer, x0, y0, x1, top)
        pins[net] = (layer, x0, snap(top - (x1 - x0)), x1, top)
    layer, x0, y0, x1, y1 = strings_pins["btx"]
    pins["btx"] = (layer, snap(strings_x + x0), y0, snap(strings_x + x1), y1)
    for net in ("en", "tx_en"):
        pins[net] = logic_pins[net]
    for net in DRIVER_PINS:
        layer, x0, y0, x1, y1 = pins[net]
        label(cell, net, layer, (x0 + x1) / 2, (y0 + y1) / 2)
    return cell, pins


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hurpi_driver.gds")
    cell, _pins = driver()
    width, height = write_gds(cell, out, "layout_driver")
    print(f"layout_driver: wrote {out}, {width:.1f} x {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
