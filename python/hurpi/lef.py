import re
from collections import deque

MACRO = re.compile(r"^\s*MACRO\s+(\S+)")
SIZE = re.compile(r"^\s*SIZE\s+([-0-9.]+)\s+BY\s+([-0-9.]+)\s*;")
PIN = re.compile(r"^\s*PIN\s+(\S+)")
LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;")
RECT = re.compile(r"^\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;")


class LefError(ValueError):
    pass


def macro_lines(text, macro):
    """The lines of one macro's body, between its MACRO line and its END."""
    inside = False
    for line in text.splitlines():
        found = MACRO.match(line)
        if found:
            inside = found.group(1) == macro
            continue
        if not inside:
            continue
        if line.strip() == f"END {macro}":
            return
        yield line


def read(text, macro):
    """Size and pin shapes of one macro: ((width, height), {pin: [(layer, x0, y0, x1, y1), ...]})."""
    size = None
    pins = {}
    pin = None
    layer = None
    for line in macro_lines(text, macro):
        if (found := SIZE.match(line)):
            size = (float(found.group(1)), float(found.group(2)))
        elif (found := PIN.match(line)):
            pin, layer = found.group(1), None
            pins[pin] = []
        elif line.strip().startswith("OBS"):
            pin = None
        elif pin and (found := LAYER.match(line)):
            layer = found.group(1)
        elif pin and (found := RECT.match(line)):
            if layer is None:
                raise LefError(f"pin {pin}: a RECT before any LAYER")
            pins[pin].append((layer, *(float(value) for value in found.groups())))
        elif line.strip() == f"END {pin}":
            pin = None
    if size is None:
        raise LefError(f"no SIZE of macro {macro}")
    for name, shapes in pins.items():
        if not shapes:
            raise LefError(f"pin {name} has no shape")
    return size, pins


def obstructions(text, macro):
    """OBS rectangles of one macro by layer: {layer: [(x0, y0, x1, y1), ...]}."""
    shapes = {}
    obs = False
    layer = None
    for line in macro_lines(text, macro):
        if line.strip() == "OBS":
            obs = True
        elif obs and line.strip() == "END":
            obs = False
        elif obs and (found := LAYER.match(line)):
            layer = found.group(1)
        elif obs and (found := RECT.match(line)):
            if layer is None:
                raise LefError("obstruction: a RECT before any LAYER")
            shapes.setdefault(layer, []).append(tuple(float(value) for value in found.groups()))
    return shapes


def reachable(size, pins, obstructions, layer, clearance, step=0.5):
    """Which pin shapes on a layer a wire's centre line can reach from outside the macro.

    Obstructions and other pins' shapes are grown by the clearance (the layer's spacing and half its width)
    on a grid of the given step, rounded outwards. Returns {pin: [True or False for each shape on the layer]}.
    """
    width, height = size
    nx, ny = int(width / step) + 3, int(height / step) + 3

    def cells(x0, y0, x1, y1, grow):
        return (max(int((x0 - grow) // step) + 1, 0), max(int((y0 - grow) // step) + 1, 0),
                min(int(-(-(x1 + grow) // step)) + 2, nx), min(int(-(-(y1 + grow) // step)) + 2, ny))

    def block(mask, rect, grow):
        i0, j0, i1, j1 = cells(*rect, grow)
        for j in range(j0, j1):
            mask[j * nx + i0:j * nx + i1] = b"\x01" * (i1 - i0)

    fixed = bytearray(nx * ny)
    for rect in obstructions.get(layer, []):
        block(fixed, rect, clearance)
    border = sorted({*range(nx), *range((ny - 1) * nx, ny * nx), *range(0, nx * ny, nx),
                     *range(nx - 1, nx * ny, nx)})

    result = {}
    for name in pins:
        own = [rect for shape_layer, *rect in pins[name] if shape_layer == layer]
        if not own:
            continue
        blocked = bytearray(fixed)
        for other, shapes in pins.items():
            for shape_layer, *rect in shapes:
                if other != name and shape_layer == layer:
                    block(blocked, rect, clearance)

        # flood from the ring of cells outside the macro
        reached = bytearray(nx * ny)
        queue = deque(index for index in border if not blocked[index])
        for index in queue:
            reached[index] = 1
        while queue:
            index = queue.popleft()
            i = index % nx
            for step_to in (index - nx, index + nx, index - 1 if i else -1, index + 1 if i < nx - 1 else -1):
                if 0 <= step_to < nx * ny and not reached[step_to] and not blocked[step_to]:
                    reached[step_to] = 1
                    queue.append(step_to)

        hits = []
        for rect in own:
            i0, j0, i1, j1 = cells(*rect, 0.0)
            hits.append(any(any(reached[j * nx + i0:j * nx + i1]) for j in range(j0, j1)))
        result[name] = hits
    return result
