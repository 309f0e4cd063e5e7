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


def test_obstructions_by_layer():
    obstructions = lef.obstructions((CASES / "macro_small.lef").read_text(), "hurpi")
    assert obstructions == {"met1": [(0.0, 0.0, 20.0, 10.0)]}


def test_pin_clear_of_obstructions_is_reached():
    text = (CASES / "macro_small.lef").read_text()
    size, pins = lef.read(text, "hurpi")
    reach = lef.reachable(size, pins, lef.obstructions(text, "hurpi"), "met5", 0.8)
    assert reach == {"ant": [True], "vss": [True, True]}


def test_pin_walled_in_by_obstructions_is_not_reached():
    frame = ["5 1 13 2", "5 8 13 9", "5 1 6 9", "12 1 13 9"]
    text = ("MACRO hurpi\n  SIZE 20 BY 10 ;\n"
            "  PIN a\n    PORT\n      LAYER met5 ;\n        RECT 8 4 10 6 ;\n    END\n  END a\n"
            "  PIN b\n    PORT\n      LAYER met5 ;\n        RECT 1 1 2 2 ;\n    END\n  END b\n"
            "  OBS\n      LAYER met5 ;\n" + "".join(f"        RECT {rect} ;\n" for rect in frame) +
            "  END\nEND hurpi\n")
    size, pins = lef.read(text, "hurpi")
    reach = lef.reachable(size, pins, lef.obstructions(text, "hurpi"), "met5", 0.5)
    assert reach == {"a": [False], "b": [True]}
