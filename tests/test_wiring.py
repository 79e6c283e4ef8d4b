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


def test_every_deck_with_the_top_wiring_has_the_top_wires():
    decks = [path for folder in ("benches", "model", "records") for path in sorted((ROOT / folder).glob("*.sp"))
             if ".include cells/rxfe.sp" in path.read_text().splitlines()]
    assert len(decks) >= 10
    for path in decks:
        lines = path.read_text().splitlines()
        assert lines[lines.index(".include cells/rxfe.sp") + 1] == ".include cells/rxfe_wires.sp", path


def test_the_macro_schematic_leaves_the_top_wires_out():
    text = (ROOT / "cells/rxfe_subckt.sp").read_text() + (ROOT / "cells/rxfe.sp").read_text()
    assert "rxfe_wires" not in text and "cw_" not in text


def test_the_stab_bench_has_the_top_wires():
    assert ".include cells/rxfe_wires.sp" in (ROOT / "benches/stab.sp").read_text().splitlines()


def wire_cards(path):
    return [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip() and not line.startswith("*")]


def test_the_top_wires_sit_on_top_nets():
    nets = {net for words in instances(ROOT / "cells/rxfe.sp").values() for net in words[:-1]}
    cards = wire_cards(ROOT / "cells/rxfe_wires.sp")
    assert len(cards) == 7
    for name, net_a, net_b, _ in cards:
        assert name.startswith("cw_") and {net_a, net_b} <= nets, name


def test_a_wire_on_an_inner_net_is_seen(tmp_path):
    wires = tmp_path / "wires.sp"
    wires.write_text((ROOT / "cells/rxfe_wires.sp").read_text() + "cw_outs xcore.outs gnd 1f\n")
    nets = {net for words in instances(ROOT / "cells/rxfe.sp").values() for net in words[:-1]}
    assert not all({net_a, net_b} <= nets for _, net_a, net_b, _ in wire_cards(wires))


# The amplifier's loop bench opens the bias wires between laol and la
LA_OPENED = {"biasxp": "biasp", "biasxn": "biasn"}


def test_la_stab_wiring_matches_la_ac():
    stab = {name: [LA_OPENED.get(word, word) for word in words]
            for name, words in instances(ROOT / "benches/la_stab.sp").items()}
    assert stab == instances(ROOT / "benches/la_ac.sp")


def test_la_stab_opens_both_bias_wires():
    laol = instances(ROOT / "benches/la_stab.sp")["xlaol"]
    assert "biasxp" in laol and "biasxn" in laol
