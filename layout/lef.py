"""LEF abstract of a drawn macro: its size, pins on their own metal, an obstruction over the rest."""

from pathlib import Path

# GDS layer of each routing metal, and its name in the kit's technology LEF
LEF_LAYERS = {
    (8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4",
    (67, 0): "Metal5", (126, 0): "TopMetal1", (134, 0): "TopMetal2",
}
SUPPLIES = {"vcc": "POWER", "vdd": "POWER", "gnd": "GROUND"}


class LefError(Exception):
    pass


def number(value):
    return f"{value:.3f}"


def rect(box):
    return f"RECT {number(box[0])} {number(box[1])} {number(box[2])} {number(box[3])} ;"


def abstract(name, size, pins, metals, directions):
    """LEF text. size is (width, height) from the origin; pins maps a port to (layer, box) in
    um; metals lists the GDS layers that carry metal anywhere in the macro."""
    width, height = size
    if width <= 0 or height <= 0:
        raise LefError(f"{name}: size {width} x {height} um")
    unknown = [layer for layer in metals if layer not in LEF_LAYERS]
    if unknown:
        raise LefError(f"{name}: no LEF name for layer(s) {unknown}")
    lines = [
        "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
        f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;", "  SYMMETRY X Y ;",
    ]
    for port, (layer, box) in pins.items():
        if layer not in LEF_LAYERS:
            raise LefError(f"{name}: pin {port} on layer {layer}, which is no routing metal")
        if not (0 <= box[0] < box[2] <= width and 0 <= box[1] < box[3] <= height):
            raise LefError(f"{name}: pin {port} lies outside the macro")
        lines += [f"  PIN {port}", f"    DIRECTION {directions.get(port, 'INOUT')} ;"]
        lines += [f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;", "    PORT", f"      LAYER {LEF_LAYERS[layer]} ;",
                  f"        {rect(box)}", "    END", f"  END {port}"]

    # every metal of the macro is covered; the pins sit at the edge, so the obstruction
    # keeps clear of a pin's own layer where the pin is
    lines.append("  OBS")
    for layer in sorted(metals, key=lambda item: list(LEF_LAYERS).index(item)):
        lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
        for box in obstruction(size, [pin_box for pin_layer, pin_box in pins.values() if pin_layer == layer]):
            lines.append(f"      {rect(box)}")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def obstruction(size, holes, clearance=0.0):
    """Rectangles that cover the macro but for the pin boxes in holes (each at an edge)."""
    width, height = size
    boxes = [(0.0, 0.0, width, height)]
    for hole in holes:
        x1, y1, x2, y2 = hole[0] - clearance, hole[1] - clearance, hole[2] + clearance, hole[3] + clearance
        cut = []
        for box in boxes:
            if x2 <= box[0] or x1 >= box[2] or y2 <= box[1] or y1 >= box[3]:
                cut.append(box)
                continue
            pieces = [
                (box[0], box[1], box[2], max(box[1], y1)),
                (box[0], min(box[3], y2), box[2], box[3]),
                (box[0], max(box[1], y1), max(box[0], x1), min(box[3], y2)),
                (min(box[2], x2), max(box[1], y1), box[2], min(box[3], y2)),
            ]
            cut += [piece for piece in pieces if piece[2] - piece[0] > 1e-6 and piece[3] - piece[1] > 1e-6]
        boxes = cut
    return boxes


def write(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
