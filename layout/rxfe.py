"""Layout of the rxfe macro: the core, the offset loop above it and the bias cell on top, wired by hand."""

import sys
from pathlib import Path

import klayout.db as db

from layout.draw import Drawing, LAYERS
from layout.lef import LEF_LAYERS, abstract, write

CELLS = ("core", "ocl", "ptat")

# Floorplan, in the core's coordinates; the origin moves to the macro's lower-left corner last.
# The ocl's right edge stays inside the core's, so outp and outn climb to its inputs in a short
# right channel. The bias cell goes on top at the left, next to the channel that carries vbs.
OCL_X = -12.0
GAP = 3.0           # between the core's vcc rail and the ocl
TRACK = 1.5         # pitch of the two tracks between the ocl and the ptat

# left channel, Metal4 risers
X_VBS = -13.5
X_GND = -16.0
X_VCC = -19.0
X_LEFT = -21.0

# right channel, Metal4 risers
X_OUTP = 130.5
X_OUTN = 134.0
X_VCC_RIGHT = 137.0
X_VBT = 140.0
X_RIGHT = 142.0

Y_VBT_LOW = -3.0    # vbt under the core, to its Metal4 drop
X_VBS_DROP = 47.0   # vbs and vbt leave the ptat's right edge downwards
X_VBT_DROP = 49.0

SIGNAL = 0.5
SUPPLY = 2.0


def read_cells(drawing):
    """Each drawn cell's GDS into the macro's layout, its ports as {name: (layer, x, y)}."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    metal = {number: name for name, (number, datatype) in LAYERS.items() if datatype == 0}
    cells = {}
    for name in CELLS:
        path = Path("build/layout") / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"rxfe: {path} is missing; draw the cells first")
        drawing.layout.read(str(path), options)
        cell = drawing.layout.cell(name)
        ports = {}
        for index in drawing.layout.layer_indexes():
            info = drawing.layout.get_info(index)
            if info.datatype != 25 or info.layer not in metal:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    position = shape.dtext.trans.disp
                    ports[shape.dtext.string] = (metal[info.layer], position.x, position.y)
        cells[name] = (cell, ports)
    return cells


def place(drawing, cell, x, y):
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell.dbbox().moved(x, y)


def build(path, lef_path):
    macro = Drawing("rxfe")
    cells = read_cells(macro)

    # placement
    core_box = place(macro, cells["core"][0], 0.0, 0.0)
    ocl_y = core_box.top + GAP - cells["ocl"][0].dbbox().bottom
    ocl_box = place(macro, cells["ocl"][0], OCL_X, ocl_y)
    ptat_cell = cells["ptat"][0]
    ptat_x = OCL_X - ptat_cell.dbbox().left
    ptat_y = ocl_box.top + 3 * TRACK - ptat_cell.dbbox().bottom
    place(macro, ptat_cell, ptat_x, ptat_y)
    y_vbs_track, y_vbt_track = ocl_box.top + TRACK, ocl_box.top + 2 * TRACK

    def port(cell, name, dx, dy):
        layer, x, y = cells[cell][1][name]
        return layer, x + dx, y + dy

    core = {name: port("core", name, 0.0, 0.0) for name in cells["core"][1]}
    ocl = {name: port("ocl", name, OCL_X, ocl_y) for name in cells["ocl"][1]}
    ptat = {name: port("ptat", name, ptat_x, ptat_y) for name in cells["ptat"][1]}
    ocl_right = ocl_box.right
    ptat_left, ptat_right = ptat_x + ptat_cell.dbbox().left, ptat_x + ptat_cell.dbbox().right

    # steering wires: down the left channel from the ocl's trunks to the core's left side
    for net in ("vsteerp", "vsteern"):
        _, x, y_top = ocl[net]
        _, x_core, y = core[net]
        macro.via("m3", "m4", x, y_top)
        macro.vwire("m4", x, y, y_top, SIGNAL)
        macro.via("m3", "m4", x, y)
        macro.hwire("m3", x, x_core, y, 0.4)

    # vbs: from the ptat's right edge along the ocl's top, down the left channel, in on Metal2
    _, x, y = ptat["vbs"]
    macro.hwire("m3", x, X_VBS_DROP, y, 0.4)
    macro.via("m3", "m4", X_VBS_DROP, y)
    macro.vwire("m4", X_VBS_DROP, y, y_vbs_track, SIGNAL)
    macro.via("m3", "m4", X_VBS_DROP, y_vbs_track)
    macro.hwire("m3", X_VBS_DROP, X_VBS, y_vbs_track, SIGNAL)
    macro.via("m3", "m4", X_VBS, y_vbs_track)
    _, x_core, y_core = core["vbs"]
    macro.vwire("m4", X_VBS, y_core, y_vbs_track, SIGNAL)
    macro.via("m2", "m4", X_VBS, y_core)
    macro.hwire("m2", X_VBS, x_core, y_core, 0.4)

    # vbt: from the ptat's right edge over to the right channel, into the ocl, under the core
    _, x, y = ptat["vbt"]
    macro.hwire("m3", x, X_VBT_DROP, y, 0.4)
    macro.via("m3", "m4", X_VBT_DROP, y)
    macro.vwire("m4", X_VBT_DROP, y, y_vbt_track, SIGNAL)
    macro.via("m3", "m4", X_VBT_DROP, y_vbt_track)
    macro.hwire("m3", X_VBT_DROP, X_VBT, y_vbt_track, SIGNAL)
    macro.via("m3", "m4", X_VBT, y_vbt_track)
    macro.vwire("m4", X_VBT, Y_VBT_LOW, y_vbt_track, SIGNAL)
    _, _, y = ocl["vbt"]
    macro.hwire("m3", ocl_right, X_VBT, y, 0.4)
    macro.via("m3", "m4", X_VBT, y)
    macro.via("m3", "m4", X_VBT, Y_VBT_LOW)
    _, x_core, y_core = core["vbt"]
    macro.hwire("m3", x_core, X_VBT, Y_VBT_LOW, SIGNAL)
    macro.via("m3", "m4", x_core, Y_VBT_LOW)
    macro.vwire("m4", x_core, Y_VBT_LOW, y_core, 0.4)

    # outputs: to the pins at the right edge and up to the ocl's inputs, kept 3.5 um apart
    for net, sense, x_riser in (("outp", "senp", X_OUTP), ("outn", "senn", X_OUTN)):
        _, x_core, y = core[net]
        _, _, y_sense = ocl[sense]
        macro.hwire("m3", x_core, X_RIGHT, y, 0.4)
        macro.via("m3", "m4", x_riser, y)
        macro.vwire("m4", x_riser, y, y_sense, SIGNAL)
        macro.via("m3", "m4", x_riser, y_sense)
        macro.hwire("m3", ocl_right - 0.2, x_riser, y_sense, 0.3)

    # vcc: the core's top rail runs out to both channels
    _, _, y_rail = core["vcc"]
    macro.hwire("m3", X_LEFT + 0.75, X_VCC_RIGHT, y_rail, 1.5)
    macro.via("m3", "m4", X_VCC, y_rail, columns=4, rows=3)
    _, _, y = ptat["vcc"]
    macro.vwire("m4", X_VCC, y_rail, y, SUPPLY)
    macro.via("m3", "m4", X_VCC, y, columns=4, rows=2)
    macro.hwire("m3", X_VCC, ptat_left + 0.6, y, 1.2)
    macro.via("m3", "m4", X_VCC_RIGHT, y_rail, columns=2, rows=3)
    _, _, y = ocl["vcc"]
    macro.vwire("m4", X_VCC_RIGHT, y_rail, y, 1.0)
    macro.via("m3", "m4", X_VCC_RIGHT, y, columns=2)
    macro.hwire("m3", ocl_right - 0.2, X_VCC_RIGHT, y, 0.4)

    # gnd: one riser from the core's ground trunk up to the ptat's bottom rail, the ocl's
    # ground dropping to it below the ocl
    _, x_core, y_core = core["gnd"]
    macro.hwire("m3", X_LEFT + 0.5, x_core, y_core, 1.0)
    macro.via("m3", "m4", X_GND, y_core, columns=4, rows=2)
    _, _, y = ptat["gnd"]
    macro.vwire("m4", X_GND, y_core, y, SUPPLY)
    macro.via("m3", "m4", X_GND, y, columns=4, rows=2)
    macro.hwire("m3", X_GND, ptat_left + 0.6, y, 1.2)
    _, x, y = ocl["gnd"]
    y_ground = (core_box.top + ocl_box.bottom) / 2
    macro.via("m3", "m4", x, y)
    macro.vwire("m4", x, y_ground, y, SIGNAL)
    macro.via("m3", "m4", x, y_ground)
    macro.hwire("m3", X_GND, x, y_ground, SIGNAL)
    macro.via("m3", "m4", X_GND, y_ground, columns=4)

    # input: straight out of the core's left side
    _, x_core, y = core["in"]
    macro.hwire("m3", X_LEFT + 0.2, x_core, y, 0.4)

    # pins at the edges, then the origin to the lower-left corner
    pins = {
        "in": (X_LEFT, core["in"][2], 0.4),
        "gnd": (X_LEFT, core["gnd"][2], 1.0),
        "vcc": (X_LEFT, y_rail, 1.5),
        "outp": (X_RIGHT, core["outp"][2], 0.4),
        "outn": (X_RIGHT, core["outn"][2], 0.4),
    }
    for name, (x, y, _) in pins.items():
        macro.label("m3", name, x + (0.2 if x == X_LEFT else -0.2), y)
    frame = macro.top.dbbox()
    macro.top.transform(db.DTrans(db.DVector(-frame.left, -frame.bottom)))
    macro.write(path)

    size = (frame.width(), frame.height())
    boxes = {}
    for name, (x, y, width) in pins.items():
        x0 = x - frame.left
        inner = x0 + 1.0 if x == X_LEFT else x0 - 1.0
        boxes[name] = ((30, 0), (min(x0, inner), y - width / 2 - frame.bottom, max(x0, inner), y + width / 2 - frame.bottom))
    metals = [pair for pair in LEF_LAYERS
              if not db.Region(macro.top.begin_shapes_rec(macro.layout.layer(*pair))).is_empty()]
    directions = {"in": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT"}
    write(lef_path, abstract("rxfe", size, boxes, metals, directions))
    print(f"rxfe: {size[0]:.2f} x {size[1]:.2f} um, {size[0] * size[1] / 1e6:.4f} mm2")


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rxfe.gds"
    build(gds, str(Path(gds).with_suffix(".lef")))
