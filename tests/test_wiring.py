from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# The stab benches open the loop between the ocl's outputs and the steered gates
OPENED = {"vsteerxp": "vsteerp", "vsteerxn": "vsteern"}
PROBE = ROOT / "benches/stab_probe.inc"
STAB_DECKS = ["benches/stab.sp", "benches/ocl_stab.sp"]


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
    assert closed(instances(PROBE)) == instances(ROOT / "cells/rxfe.sp")


def test_stab_opens_both_steering_wires():
    ocl = instances(PROBE)["xol"]
    assert "vsteerxp" in ocl and "vsteerxn" in ocl


@pytest.mark.parametrize("deck", STAB_DECKS)
def test_both_stab_decks_share_the_probe(deck):
    lines = [line.split() for line in (ROOT / deck).read_text().lower().splitlines()[1:]]
    assert [".include", "benches/stab_probe.inc"] in lines
    assert not any(words and words[0].startswith("x") for words in lines)


def test_a_drifted_line_is_seen(tmp_path):
    drifted = tmp_path / "stab_probe.inc"
    text = PROBE.read_text().replace("xbias vbt vbs vcc gnd ptat", "xbias vbt vbt vcc gnd ptat")
    assert text != PROBE.read_text()
    drifted.write_text(text)
    assert closed(instances(drifted)) != instances(ROOT / "cells/rxfe.sp")


def test_a_file_with_no_instances_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("title\n* nothing\n")
    with pytest.raises(ValueError):
        instances(empty)
