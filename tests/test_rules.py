import subprocess
import sys
from pathlib import Path

import klayout.db as db

from layout import rules

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

ROOT = Path(__file__).resolve().parent.parent


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, boxes in shapes:
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(tmp_path, capsys, shapes):
    code = rules.main([str(write_gds(tmp_path / "test.gds", shapes))])
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = None if value == "none" else float(value)
    return code, figures, lines


# Tie of P+ active at the origin, N+ active to its right
def latchup(nplus_right_edge):
    return [
        (ACTIV, [(0, 0, 1, 1), (nplus_right_edge - 1, 0, nplus_right_edge, 1)]),
        (PSD, [(0, 0, 1, 1)]),
    ]


# Wide Metal line with a neighbour at a given space and run
def beside(layer, width, length, space, run, neighbour_width=0.2):
    return [(layer, [(0, 0, width, length), (width + space, 0, width + space + neighbour_width, run)])]


def test_clean_layout_passes(tmp_path, capsys):
    shapes = latchup(15.5) + beside(METAL1, 0.5, 2, 0.23, 2)
    shapes.append((NWELL, [(100, 0, 110, 10)]))
    shapes.append((ACTIV, [(102, 2, 104, 4)]))
    code, figures, lines = check(tmp_path, capsys, shapes)
    assert code == 0
    assert abs(figures["lu_b_worst_um"] - 14.5) < 0.05
    assert abs(figures["spacing_metal1_worst_um"] - 0.23) < 0.005
    assert lines[-1] == "rules: PASS"


def test_latchup_just_outside_fails(tmp_path, capsys):
    code, figures, lines = check(tmp_path, capsys, latchup(21.5))
    assert code == 1
    assert abs(figures["lu_b_worst_um"] - 20.5) < 0.05
    assert lines[-1] == "rules: FAIL (1 violations)"


def test_latchup_just_inside_passes(tmp_path, capsys):
    code, figures, _ = check(tmp_path, capsys, latchup(20.5))
    assert code == 0
    assert abs(figures["lu_b_worst_um"] - 19.5) < 0.05


def test_latchup_distance_is_euclidean(tmp_path, capsys):
    shapes = [(ACTIV, [(0, 0, 1, 1), (15, 15, 16, 16)]), (PSD, [(0, 0, 1, 1)])]
    code, figures, _ = check(tmp_path, capsys, shapes)
    assert code == 1
    assert abs(figures["lu_b_worst_um"] - 15 * 2**0.5) < 0.05


def test_tie_inside_nwell_does_not_count(tmp_path, capsys):
    shapes = latchup(5) + [(ACTIV, [(30, 0, 31, 1)]), (PSD, [(30, 0, 31, 1)]), (NWELL, [(29, -1, 32, 2)])]
    code, figures, _ = check(tmp_path, capsys, shapes)
    assert code == 0
    assert abs(figures["lu_b_worst_um"] - 4.0) < 0.05

    shapes = [(ACTIV, [(4, 0, 5, 1), (30, 0, 31, 1)]), (PSD, [(30, 0, 31, 1)]), (NWELL, [(29, -1, 32, 2)])]
    code, figures, _ = check(tmp_path, capsys, shapes)
    assert code == 1
    assert figures["lu_b_worst_um"] == float("inf")


def test_spacing_violations(tmp_path, capsys):
    cases = [
        (beside(METAL1, 0.5, 2, 0.21, 2), "spacing_metal1_worst_um", 0.21),
        (beside(METAL3, 0.5, 2, 0.23, 2), "spacing_metal3_worst_um", 0.23),
        (beside(METAL2, 12, 12, 0.55, 12), "spacing_metal2_wide10_worst_um", 0.55),
        (beside(TOPMETAL2, 6, 60, 4.9, 60, 2), "spacing_topmetal2_worst_um", 4.9),
    ]
    for shapes, name, space in cases:
        code, figures, lines = check(tmp_path, capsys, shapes)
        assert code == 1, name
        assert abs(figures[name] - space) < 0.005
        assert lines[-1] == "rules: FAIL (1 violations)"


def test_spacing_where_rules_do_not_apply(tmp_path, capsys):
    cases = [
        beside(METAL1, 0.3, 2, 0.21, 2),
        beside(METAL1, 0.5, 10, 0.21, 0.8),
        beside(METAL2, 12, 12, 0.55, 9),
        beside(TOPMETAL2, 6, 60, 4.9, 40, 2),
        beside(TOPMETAL2, 6, 60, 5.1, 60, 2),
    ]
    for shapes in cases:
        code, _, lines = check(tmp_path, capsys, shapes)
        assert code == 0, shapes
        assert lines[-1] == "rules: PASS"


def test_worst_spacing_is_the_smallest(tmp_path, capsys):
    for left, right in [(0.27, 0.30), (0.30, 0.27)]:
        shapes = [(METAL2, [(-left - 0.2, 0, -left, 2), (0, 0, 0.5, 2), (0.5 + right, 0, 0.7 + right, 2)])]
        code, figures, _ = check(tmp_path, capsys, shapes)
        assert code == 0
        assert abs(figures["spacing_metal2_worst_um"] - 0.27) < 0.005


def test_missing_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "layout.rules", str(tmp_path / "absent.gds")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "no such GDS file" in result.stdout


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    assert rules.main([str(path)]) != 0
    assert "cannot read" in capsys.readouterr().out


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "test.gds", latchup(5))
    assert rules.main([str(path), "--top", "nocell"]) == 2
    assert "top cell nocell not found" in capsys.readouterr().out


def test_empty_layout_fails(tmp_path, capsys):
    code, _, lines = check(tmp_path, capsys, [(NWELL, [(0, 0, 10, 10)])])
    assert code != 0
    assert lines[-1].startswith("rules: ERROR")
