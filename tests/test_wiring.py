from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# The stab bench opens the loop between the ocl's outputs and the steered gates
OPENED = {"vsteerxp": "vsteerp", "vsteerxn": "vsteern"}


def instances(path):
    lines = {}
    for text in Path(path).read_text().splitlines()[1:]:
        words = text.lower().split()
        if words and words[0].startswith("x"):
            if words[0] in lines:
                raise ValueError(f"{path}: instance {words[0]} twice")
            lines[words[0]] = words[1:]
    if not lines:
        raise ValueError(f"{path} holds no instance line")
    return lines


def closed(lines):
    return {name: [OPENED.get(word, word) for word in words] for name, words in lines.items()}


def test_stab_wiring_matches_the_top():
    assert closed(instances(ROOT / "benches/stab.sp")) == instances(ROOT / "cells/rxfe.sp")


def test_stab_opens_both_steering_wires():
    ocl = instances(ROOT / "benches/stab.sp")["xol"]
    assert "vsteerxp" in ocl and "vsteerxn" in ocl


def test_a_drifted_line_is_seen(tmp_path):
    drifted = tmp_path / "stab.sp"
    text = (ROOT / "benches/stab.sp").read_text().replace("xbias vbt vbs vcc gnd ptat", "xbias vbt vbt vcc gnd ptat")
    assert text != (ROOT / "benches/stab.sp").read_text()
    drifted.write_text(text)
    assert closed(instances(drifted)) != instances(ROOT / "cells/rxfe.sp")


def test_a_file_with_no_instances_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("title\n* nothing\n")
    with pytest.raises(ValueError):
        instances(empty)
