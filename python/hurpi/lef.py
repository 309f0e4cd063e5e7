import re

MACRO = re.compile(r"^\s*MACRO\s+(\S+)")
SIZE = re.compile(r"^\s*SIZE\s+([-0-9.]+)\s+BY\s+([-0-9.]+)\s*;")
PIN = re.compile(r"^\s*PIN\s+(\S+)")
LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;")
RECT = re.compile(r"^\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;")


class LefError(ValueError):
    pass


def read(text, macro):
    """Size and pin shapes of one macro: ((width, height), {pin: [(layer, x0, y0, x1, y1), ...]})."""
    size = None
    pins = {}
    inside = False
    pin = None
    layer = None
    for line in text.splitlines():
        found = MACRO.match(line)
        if found:
            inside = found.group(1) == macro
            continue
        if not inside:
            continue
        if line.strip() == f"END {macro}":
            break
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
