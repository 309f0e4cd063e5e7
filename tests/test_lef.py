import pathlib

import pytest

from hurpi import lef

CASES = pathlib.Path(__file__).parent / "cases"


def test_pins_and_size_of_the_named_macro():
    size, pins = lef.read((CASES / "macro_small.lef").read_text(), "hurpi")
    assert size == (20.0, 10.0)
    assert pins["ant"] == [("met5", 1.0, 2.0, 3.0, 4.0)]
    assert pins["vss"] == [("met4", 0.0, 0.0, 2.0, 1.0), ("met5", 0.0, 0.0, 2.0, 1.0),
                           ("met5", 10.0, 0.0, 12.0, 1.5)]
    assert "a" not in pins


def test_obstructions_are_not_pins():
    _size, pins = lef.read((CASES / "macro_small.lef").read_text(), "hurpi")
    assert all(shape[3] <= 12.0 for shapes in pins.values() for shape in shapes)


def test_missing_macro_fails():
    with pytest.raises(lef.LefError):
        lef.read((CASES / "macro_small.lef").read_text(), "nokit_macro")


def test_pin_without_shape_fails():
    text = "MACRO hurpi\n  SIZE 1 BY 1 ;\n  PIN ant\n  END ant\nEND hurpi\n"
    with pytest.raises(lef.LefError):
        lef.read(text, "hurpi")


def test_rect_before_layer_fails():
    text = "MACRO hurpi\n  SIZE 1 BY 1 ;\n  PIN ant\n    PORT\n        RECT 0 0 1 1 ;\n    END\n  END ant\nEND hurpi\n"
    with pytest.raises(lef.LefError):
        lef.read(text, "hurpi")
