"""Shared pieces of the datasheet's plot scripts."""

import io
import pathlib

import matplotlib

matplotlib.use("Agg")
from PIL import Image


def read_tree(path):
    """The tree line that make plots wrote before its runs."""
    text = pathlib.Path(path).read_text().strip()
    if not text:
        raise SystemExit(f"{path} is empty, so the run's tree is unknown")
    return text


def save_png(figure, path, dpi=100):
    # an adaptive palette keeps a line plot under 100 kB without visible loss
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    image = Image.open(buffer).convert("RGB").quantize(colors=96, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    print(f"wrote {path} ({image.width} x {image.height}, {pathlib.Path(path).stat().st_size // 1024} kB)")
