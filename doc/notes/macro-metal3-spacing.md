# Metal-3 spacing at the driver's pads

## Failure

The first top cell failed m3.2 (metal-3 spacing at least 0.3 um) in both DRC decks, once in KLayout's and four
times in Magic's, at (58.0, 81.7) um of the macro. Regenerated with tools/layout_macro.py changed back to
that run on 2026-12-24 and judged with `signoff run --only drc` on a copy of signoff/hurpi_macro.toml.

## Cause

The driver's VSS was carried from its 1.5 um pad to the core's ring on a 2 um metal-3 run centred on the pad.
The driver's pads on its top edge sit at a 2 um pitch, so the run's edge came within 0.25 um of the GRX pad
beside it. An earlier floorplan of the strings block met the same rule in the driver's gap, where the metal-2
columns climb to the strings block's pads and two jogs ran side by side.

## Fix

The VSS run is exactly as wide as its pad, which is ample for the driver's microamperes and the edges of a
few milliamperes. The strings block's pads in the gap sit above the logic block's, so the columns cross the gap
without jogging past each other. Both DRC decks then passed on the macro and the driver.
