import argparse
import os
import pathlib
import subprocess

import gdstk
from hurpi import lef as lef_reader

import layout_core
import layout_driver
from layout_core import CUTS, M3, M4, M5, RAILS, box, cuts, snap
from layout_devices import write_gds

PINS = ("ant", "txm", "txp", "rxm", "rxp", "en", "tx_en", "vdd", "vss")

# core rail reached by each driver output, and which of that rail's metal-3 lines (counted from the left)
# carries it down to the ring: the t2 and t1b lines beside the first tx gap, and the rx arm's first line
HOPS = {"vdd": ("vdd", 0), "gtx": ("g", 0), "btx": ("b", 1), "grx": ("g", 3)}

# the control lines carry gate and island charge only, tens of microamperes on average
CONTROL_WIDTH = 0.5
# metal-5 columns over the ring's bottom side, at the layer's minimum width
COLUMN = 1.6
# channel between the ring and the driver, one metal-4 track a net
TRACK_PITCH = 2.0
TRACK_WIDTH = 0.6
# below the ring's metal 4 and clear of the bands' metal 5 above
HOP_PAD = (-4.6, -1.8)
# metal 5 of the channel stays 1.6 um from any metal 5 of the driver
DRIVER_GAP = 2.2
# pin purpose of the kit's metals
PIN_TYPE = 16


def core_lines(core):
    """x0 of every 1 um metal-3 line that rises from a rail, by rail, left to right."""
    lines = {name: [] for name in RAILS}
    for polygon in core.get_polygons(layer=M3[0], datatype=M3[1]):
        (x0, y0), (x1, _y1) = polygon.bounding_box()
        for name, (lo, _hi) in RAILS.items():
            if abs(y0 - lo) < 1e-6 and abs(x1 - x0 - 1.0) < 1e-6:
                lines[name].append(snap(x0))
    return {name: sorted(xs) for name, xs in lines.items()}


def via3(cell, x0, y0, x1, y1):
    box(cell, M3, x0, y0, x1, y1)
    box(cell, M4, x0, y0, x1, y1)
    cuts(cell, CUTS[3], x0, y0, x1, y1)


def via4(cell, x, y):
    """Metal 4 to metal 5, one cut centred at (x, y), both pads at metal 5's minimum."""
    half = COLUMN / 2
    box(cell, M4, x - half, y - half, x + half, y + half)
    box(cell, M5, x - half, y - half, x + half, y + half)
    cuts(cell, CUTS[4], x - half, y - half, x + half, y + half)


def hop(cell, line_x, rail_lo, track_y):
    """A core line carried down past its rail, up to metal 5 below the bands, over the ring's bottom side
    and down to its channel track: the column's centre."""
    x = snap(line_x + 0.5)
    half = COLUMN / 2
    pad_lo, pad_hi = HOP_PAD
    box(cell, M3, line_x, pad_lo, line_x + 1.0, rail_lo + 1.0)
    box(cell, M4, x - half, pad_lo, x + half, pad_hi)
    cuts(cell, CUTS[3], line_x, pad_lo, line_x + 1.0, pad_lo + 1.2)
    box(cell, M5, x - half, track_y - half, x + half, pad_hi)
    cuts(cell, CUTS[4], x - half, pad_hi - COLUMN, x + half, pad_hi)
    via4(cell, x, track_y)
    return x


def pin(cell, net, layer, at, shapes):
    """A label on the pin purpose of its metal, over a copy of the metal that the pin offers."""
    if len(shapes) != 1:
        raise SystemExit(f"layout_macro: {len(shapes)} {layer} shapes under the {net} label at {at}")
    shape = shapes[0].copy()
    shape.layer, shape.datatype = layer[0], PIN_TYPE
    cell.add(shape)
    cell.add(gdstk.Label(net, at, layer=layer[0], texttype=PIN_TYPE))


def macro():
    core, _paths = layout_core.core()
    driver, pins = layout_driver.driver()
    top = gdstk.Cell("hurpi")
    top.add(gdstk.Reference(core))
    (core_x0, ring_y0), (core_x1, _core_y1) = core.bounding_box()

    # columns first, so that the driver can sit centred under them
    lines = core_lines(core)
    columns = {}
    for net, (rail, index) in HOPS.items():
        columns[net] = lines[rail][index] + 0.5
    order = sorted(columns, key=columns.get)
    for left, right in zip(order, order[1:]):
        if columns[right] - columns[left] < 2 * COLUMN:
            raise SystemExit(f"layout_macro: the {left} and {right} columns are too close for metal 5")

    # channel tracks, one for each net, then the driver below them
    tracks = {net: snap(ring_y0 - TRACK_PITCH * (k + 1)) for k, net in enumerate(order)}
    driver_top = snap(min(tracks.values()) - COLUMN / 2 - DRIVER_GAP)
    bx0, by0, bx1, by1 = pins["bbox"]
    centre = (min(columns.values()) + max(columns.values())) / 2
    dx = snap(min(max(centre - (bx0 + bx1) / 2, core_x0 - bx0), core_x1 - bx1))
    dy = snap(driver_top - by1)
    top.add(gdstk.Reference(driver, (dx, dy)))

    def pad(name):
        layer, x0, y0, x1, y1 = pins[name]
        return layer, snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)

    # driver outputs and supply to the core's rails
    half = CONTROL_WIDTH / 2
    for net in order:
        rail, index = HOPS[net]
        track_y = tracks[net]
        column = hop(top, lines[rail][index], RAILS[rail][0], track_y)
        _layer, x0, _y0, x1, y1 = pad(net)
        px = snap((x0 + x1) / 2)
        box(top, M3, px - half, y1 - 0.5, px + half, track_y + 0.3)
        via3(top, px - 0.3, track_y - 0.3, px + 0.3, track_y + 0.3)
        box(top, M4, min(px, column) - 0.3, track_y - TRACK_WIDTH / 2, max(px, column) + 0.3,
            track_y + TRACK_WIDTH / 2)

    # the driver's vss meets the core's at the ring, which ties the substrate and the antenna's return.
    # the run is as wide as the driver's pad, ample for microamperes and edges of a few milliamperes
    _layer, x0, _y0, x1, y1 = pad("vss")
    box(top, M3, x0, y1 - 0.5, x1, ring_y0 + 1.5)

    # pins. the rf pins and the vss pieces are the core's own metal-5 plates, vdd its column over the ring.
    # each pin shape covers the whole plate, because magic gives a pin only the metal of its pin shape
    plates = gdstk.boolean(core.get_polygons(layer=M5[0], datatype=M5[1]), [], "or")
    for text in core.labels:
        if text.text in ("ant", "txm", "txp", "rxm", "rxp", "vss"):
            pin(top, text.text, M5, text.origin, [p for p in plates if p.contain(text.origin)])
    column = [p for p in top.polygons if (p.layer, p.datatype) == M5 and p.contain((columns["vdd"], ring_y0 + 1.5))]
    pin(top, "vdd", M5, (columns["vdd"], ring_y0 + 1.5), column)
    for net in ("en", "tx_en"):
        layer, x0, y0, x1, y1 = pad(net)
        pin(top, net, layer, ((x0 + x1) / 2, (y0 + y1) / 2), [gdstk.rectangle((x0, y0), (x1, y1))])

    # lower-left corner to the origin, which lef readers expect
    (x0, y0), _corner = top.bounding_box()
    dx, dy = snap(-x0), snap(-y0)
    for polygon in top.polygons:
        polygon.translate(dx, dy)
    for text in top.labels:
        text.origin = (snap(text.origin[0] + dx), snap(text.origin[1] + dy))
    for reference in top.references:
        reference.origin = (snap(reference.origin[0] + dx), snap(reference.origin[1] + dy))
    return top


# magic gives a point label only the tile under it, so each pin is labelled again over its whole pin shape
LEF_SCRIPT = """crashbackups stop
gds read {gds}
load hurpi
select top cell
erase labels
{labels}
select top cell
port makeall
lef write {lef} -pinonly
quit -noprompt
"""
MAGIC_LAYERS = {M3[0]: "m3", M5[0]: "m5"}


def rectangles(polygon):
    """A rectilinear polygon as rectangles, bands of equal x spans joined upwards."""
    points = polygon.points
    ys = sorted({round(y, 4) for _x, y in points})
    edges = [(a, b) for a, b in zip(points, list(points[1:]) + [points[0]]) if abs(a[0] - b[0]) < 1e-6]
    bands = []
    for y0, y1 in zip(ys, ys[1:]):
        mid = (y0 + y1) / 2
        xs = sorted(a[0] for a, b in edges if min(a[1], b[1]) < mid < max(a[1], b[1]))
        spans = tuple((round(xs[k], 4), round(xs[k + 1], 4)) for k in range(0, len(xs), 2))
        if bands and bands[-1][2] == spans and bands[-1][1] == y0:
            bands[-1][1] = y1
        else:
            bands.append([y0, y1, spans])
    return [(x0, y0, x1, y1) for y0, y1, spans in bands for x0, x1 in spans]


def pin_rectangles(gds):
    """Every pin shape of the top cell as rectangles: net, magic layer and corners."""
    top = [cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "hurpi"][0]
    shapes = [polygon for polygon in top.polygons if polygon.datatype == PIN_TYPE]
    pins = []
    for text in top.labels:
        if text.texttype != PIN_TYPE:
            continue
        under = [shape for shape in shapes if shape.layer == text.layer and shape.contain(text.origin)]
        pins += [(text.text, MAGIC_LAYERS[text.layer], *corners) for corners in rectangles(under[0])]
    return pins


def pin_area_check(pins, text):
    """Each lef pin must be its whole pin shape, so that no pin shrinks to a sliver of its plate."""
    drawn, written = {}, {}
    for net, _layer, x0, y0, x1, y1 in pins:
        drawn[net] = drawn.get(net, 0.0) + (x1 - x0) * (y1 - y0)
    for net, shapes in lef_reader.read(text, "hurpi")[1].items():
        written[net] = sum((x1 - x0) * (y1 - y0) for _layer, x0, y0, x1, y1 in shapes)
    return [f"{net} {written.get(net, 0.0):.1f} of {area:.1f} um2" for net, area in drawn.items()
            if abs(written.get(net, 0.0) - area) > 0.005 * area]


def write_lef(gds, lef):
    """The abstract, written by Magic from the drawn top cell: pins on their pin shapes, obstructions as drawn."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("layout_macro: PDK_ROOT is not set, so Magic's sky130A setup can't be found")
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.unlink(missing_ok=True)
    script = lef.with_suffix(".tcl")
    pins = pin_rectangles(gds)
    labels = "\n".join(f"box values {x0}um {y0}um {x1}um {y1}um\nlabel {net} c {layer}"
                        for net, layer, x0, y0, x1, y1 in pins)
    script.write_text(LEF_SCRIPT.format(gds=gds.resolve(), lef=lef.resolve(), labels=labels))
    rc = f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script.resolve())], cwd=lef.parent,
                         capture_output=True, text=True)
    lef.with_suffix(".log").write_text(run.stdout + run.stderr)
    text = lef.read_text() if lef.is_file() else ""
    missing = [pin for pin in PINS if f"PIN {pin}\n" not in text]
    if run.returncode or "MACRO hurpi" not in text or missing:
        raise SystemExit(f"layout_macro: Magic wrote no complete {lef} (pins missing: {', '.join(missing) or 'none'}),"
                         f" see {lef.with_suffix('.log')}")
    short = pin_area_check(pins, text)
    if short:
        raise SystemExit(f"layout_macro: {lef} pins differ from their pin shapes: {', '.join(short)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the macro's top cell hurpi, and its lef abstract")
    parser.add_argument("gds", type=pathlib.Path, nargs="?", default=pathlib.Path("build/gds/hurpi.gds"))
    parser.add_argument("--lef", type=pathlib.Path, help="write the abstract here from the written gds")
    args = parser.parse_args(argv)
    out = args.gds
    width, height = write_gds(macro(), out, "layout_macro")
    print(f"layout_macro: {out}: {width:.2f} x {height:.2f} um, {width * height * 1e-6:.4f} mm2")
    if args.lef:
        write_lef(out, args.lef)
        print(f"layout_macro: {args.lef}")


if __name__ == "__main__":
    main()
