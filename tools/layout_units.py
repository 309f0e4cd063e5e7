import pathlib
import sys

import gdstk

import layout_core as core

PORTS = {"tx": ("rf", "g", "b", "vdd", "vss", "body1", "body2", "well"),
         "rx": ("rf", "g", "vdd", "vss", "body", "well")}
RF_LAYER = core.M5
PIN_LAYER = core.M2


def covered(unit, layer, point):
    polygons = unit.get_polygons(layer=layer[0], datatype=layer[1])
    return bool(polygons) and gdstk.inside([point], polygons)[0]


def top_metal(unit, point):
    for layer in reversed(core.METALS[1:]):
        if covered(unit, layer, point):
            return layer
    raise SystemExit(f"layout_units: no metal of {unit.name} at {point}")


def return_x(unit, pins):
    """Centre of the via 2 cuts that join the unit's vss line to its vss rail."""
    low, high = (pins["base"] + offset for offset in core.RAILS["vss"])
    centres = [polygon.bounding_box() for polygon in unit.get_polygons(layer=core.VIA2[0], datatype=core.VIA2[1])]
    xs = [(x0 + x1) / 2 for (x0, y0), (x1, y1) in centres if low < (y0 + y1) / 2 < high]
    if not xs:
        raise SystemExit(f"layout_units: no via 2 on the vss rail of {unit.name}")
    return core.snap(sum(xs) / len(xs))


def pin_places(kind, unit, pins):
    """[(port, layer, x, y)] in the unit's frame. vss has two pieces, joined by the level above: the rf
    return band on the top metal and the bias rail, labelled where its via 2 cuts meet the unit's vss line."""
    places = [("rf", RF_LAYER, *pins["rf"][:2])]
    for name in PORTS[kind][1:]:
        if name == "vss":
            x, y = pins["vss"][:2]
            places.append((name, top_metal(unit, (x, y)), x, y))
            low, high = core.RAILS[name]
            places.append((name, PIN_LAYER, return_x(unit, pins), pins["base"] + (low + high) / 2))
        elif name in core.RAILS:
            low, high = core.RAILS[name]
            places.append((name, PIN_LAYER, pins["left"] + 1.0, pins["base"] + (low + high) / 2))
        elif name in pins:
            places.append((name, PIN_LAYER, *pins[name][:2]))
        else:
            raise SystemExit(f"layout_units: no place for the {kind} unit's port {name}")
    for name, layer, x, y in places:
        if not covered(unit, layer, (x, y)):
            raise SystemExit(f"layout_units: the {kind} unit's {name} label at ({x}, {y}) is on no shape of {layer}")
    return places


def substrate_tap(cell, unit, pins):
    """A p-tap under the vss rail, tied up to it, so the substrate is vss as in the core."""
    if "vss" not in core.RAILS:
        raise SystemExit("layout_units: no vss rail to tie the substrate tap to")
    low, high = core.RAILS["vss"]
    x0, x1 = pins["left"] + 3.0, pins["left"] + 7.0
    y0, y1 = pins["base"] + low + 0.5, pins["base"] + high - 0.5
    if not all(covered(unit, PIN_LAYER, point) for point in ((x0, y0), (x1, y1))):
        raise SystemExit(f"layout_units: no vss rail of {unit.name} over the substrate tap")
    core.box(cell, core.TAP, x0, y0, x1, y1)
    core.box(cell, core.PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    core.box(cell, core.LI, x0, y0, x1, y1)
    core.cuts(cell, (core.LICON, 0.17, 0.17, 0.12), x0, y0, x1, y1, space=0.5)
    core.cuts(cell, core.CUTS[0], x0, y0, x1, y1, space=0.5)
    core.stack(cell, x0, y0, x1, y1, 1, 2)


def unit_top(kind, unit, pins):
    top = gdstk.Cell(f"hurpi_{kind}_shunt")
    top.add(gdstk.Reference(unit, (0, 0)))
    substrate_tap(top, unit, pins)
    for name, layer, x, y in pin_places(kind, unit, pins):
        core.label(top, name, layer, x, y)
    return top


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for kind, (unit, pins) in zip(("tx", "rx"), core.units()):
        top = unit_top(kind, unit, pins)
        library = gdstk.Library("hurpi", unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(folder / f"{top.name}.gds")
        print(f"layout_units: wrote {folder / top.name}.gds")


if __name__ == "__main__":
    main()
