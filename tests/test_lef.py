import pytest

from layout import lef


def area(boxes):
    return sum((box[2] - box[0]) * (box[3] - box[1]) for box in boxes)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def test_obstruction_leaves_exactly_the_pins():
    holes = [(0.0, 10.0, 2.0, 11.0), (48.0, 20.0, 50.0, 22.0)]
    boxes = lef.obstruction((50.0, 40.0), holes)
    assert area(boxes) == pytest.approx(50 * 40 - 2 - 4)
    assert not any(overlaps(box, hole) for box in boxes for hole in holes)
    assert not any(overlaps(a, b) for i, a in enumerate(boxes) for b in boxes[i + 1:])


def test_abstract_names_layers_and_uses():
    pins = {"in": ((30, 0), (0.0, 5.0, 1.0, 6.0)), "vcc": ((50, 0), (10.0, 39.0, 12.0, 40.0))}
    text = lef.abstract("demo", (20.0, 40.0), pins, [(8, 0), (30, 0), (50, 0)], {"in": "INPUT"})
    assert "SIZE 20.000 BY 40.000 ;" in text
    pin_in = text[text.index("PIN in"):text.index("END in")]
    assert "LAYER Metal3 ;" in pin_in and "DIRECTION INPUT ;" in pin_in and "USE SIGNAL ;" in pin_in
    pin_vcc = text[text.index("PIN vcc"):text.index("END vcc")]
    assert "LAYER Metal4 ;" in pin_vcc and "USE POWER ;" in pin_vcc
    obstruction = text[text.index("  OBS"):]
    assert "LAYER Metal1 ;" in obstruction and "LAYER Metal5 ;" not in obstruction


def test_pin_outside_the_macro_fails():
    with pytest.raises(lef.LefError, match="outside"):
        lef.abstract("demo", (20.0, 40.0), {"in": ((30, 0), (19.5, 5.0, 20.5, 6.0))}, [(30, 0)], {})


def test_unknown_layer_fails():
    with pytest.raises(lef.LefError, match="no LEF name"):
        lef.abstract("demo", (20.0, 40.0), {}, [(31, 0)], {})
    with pytest.raises(lef.LefError, match="no routing metal"):
        lef.abstract("demo", (20.0, 40.0), {"in": ((5, 0), (0.0, 5.0, 1.0, 6.0))}, [(8, 0)], {})


def test_empty_size_fails():
    with pytest.raises(lef.LefError, match="size"):
        lef.abstract("demo", (0.0, 40.0), {}, [(8, 0)], {})
