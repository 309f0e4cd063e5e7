import pathlib
import sys

import gdstk

import layout_core as core

PORTS = {"tx": ("rf", "g", "b", "vdd", "vss", "body1", "body2", "well"),
         "rx": ("rf", "g", "vdd", "vss", "body", "well")}
RF_LAYER = core.M5
PIN_LAYER = core.M2


def drawn_units():
    """{"tx": (cell, pins), "rx": (cell, pins)} as the core places them.

    The unit builders are wrapped while the core is drawn, so each unit is exactly the one in the core,
    whatever the core passes to its builder."""
    builders = {"tx": core.tx_unit, "rx": core.rx_unit}
    found = {}

    def recorder(kind):
        def record(*args, **kwargs):
            cell, pins = builders[kind](*args, **kwargs)
            found.setdefault(kind, (cell, pins))
            return cell, pins
        return record

    core.tx_unit, core.rx_unit = recorder("tx"), recorder("rx")
    try:
        core.core()
    finally:
        core.tx_unit, core.rx_unit = builders["tx"], builders["rx"]
    if set(found) != set(builders):
        raise SystemExit(f"layout_units: the core placed no {', '.join(sorted(set(builders) - set(found)))} unit")
    return found


def covered(unit, layer, point):
    polygons = unit.get_polygons(layer=layer[0], datatype=layer[1])
    return bool(polygons) and gdstk.inside([point], polygons)[0]


def top_metal(unit, point):
    for layer in reversed(core.METALS[1:]):
        if covered(unit, layer, point):
            return layer
    raise SystemExit(f"layout_units: no metal of {unit.name} at {point}")


def return_x(unit, pins):
    """Centre of the via 2 cuts that join the unit's vss metal to its vss rail.

    The vss label goes there rather than at the rail's end, so the unit's on resistance holds its own
    return path and none of the rail, which the core shares among the units."""
    low, high = (pins["base"] + offset for offset in core.RAILS["vss"])
    centres = [polygon.bounding_box() for polygon in unit.get_polygons(layer=core.VIA2[0], datatype=core.VIA2[1])]
    xs = [(x0 + x1) / 2 for (x0, y0), (x1, y1) in centres if low < (y0 + y1) / 2 < high]
    if not xs:
        raise SystemExit(f"layout_units: no via 2 on the vss rail of {unit.name}")
    return core.snap(sum(xs) / len(xs))


def pin_places(kind, unit, pins):
    """{port: (layer, x, y)} in the unit's frame."""
    places = {"rf": (RF_LAYER, *pins["rf"][:2])}
    for name in PORTS[kind]:
        if name in places:
            continue
        if name in pins and name not in core.RAILS:
            places[name] = (PIN_LAYER, *pins[name][:2])
        elif name == "vss" and "vss" in pins:
            # a vss pin of the unit itself sits on whichever metal carries the return there
            x, y = pins["vss"][:2]
            places[name] = (top_metal(unit, (x, y)), x, y)
        elif name == "vss":
            low, high = core.RAILS[name]
            places[name] = (PIN_LAYER, return_x(unit, pins), pins["base"] + (low + high) / 2)
        elif name in core.RAILS:
            low, high = core.RAILS[name]
            places[name] = (PIN_LAYER, pins["left"] + 1.0, pins["base"] + (low + high) / 2)
        else:
            raise SystemExit(f"layout_units: no place for the {kind} unit's port {name}")
    for name, (layer, x, y) in places.items():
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
    for name, (layer, x, y) in pin_places(kind, unit, pins).items():
        core.label(top, name, layer, x, y)
    return top


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for kind, (unit, pins) in drawn_units().items():
        top = unit_top(kind, unit, pins)
        library = gdstk.Library("hurpi", unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(folder / f"{top.name}.gds")
        print(f"layout_units: wrote {folder / top.name}.gds")


if __name__ == "__main__":
    main()
