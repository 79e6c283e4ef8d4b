import subprocess
import sys
from pathlib import Path

import pytest

from records.crossings_table import read_run, table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def test_values_land_in_their_corner():
    corners, rows = read_run(CASES / "crossings_run")
    assert corners == ["ff_hot_low", "ss_bcs_hot"]
    assert rows["bw"]["values"] == {"ff_hot_low": [9.25], "ss_bcs_hot": [6.5]}
    assert rows["bw"]["limit"] == "at least 7"
    assert rows["bw"]["status"] == "fail"
    assert rows["offset"]["limit"] == "at least -3, at most 3"


def test_stretch_row_from_the_notes():
    corners, rows = read_run(CASES / "crossings_stretch")
    assert rows["zt"]["values"] == {"ff_hot_low": [61.5], "ss_bcs_hot": [59.3]}
    assert rows["zt"]["limit"] == "at least 60"
    assert rows["zt"]["status"] == "stretch, missed"


def test_table_columns():
    lines = table(*read_run(CASES / "crossings_run")).splitlines()
    header = lines[1].split()
    assert header == ["Row", "Limit", "Unit", "ff_hot_low", "ss_bcs_hot", "Status"]
    bw = lines[3].split()
    assert bw[-3:] == ["9.25", "6.5", "fail"]


def test_sigma_bounds_in_either_order():
    text = table(*read_run(CASES / "crossings_run"))
    offset = next(line for line in text.splitlines() if line.startswith("offset"))
    assert "-0.9 / +0.7" in offset
    assert "-0.6 / +0.8" in offset
    assert offset.index("-0.9 / +0.7") < offset.index("-0.6 / +0.8")


@pytest.mark.parametrize("case", ["crossings_garbled", "crossings_missing", "crossings_empty"])
def test_bad_run_fails(case):
    with pytest.raises((OSError, ValueError)):
        read_run(CASES / case)
    result = subprocess.run([sys.executable, "records/crossings_table.py", str(CASES / case)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "crossings_table" in result.stderr
