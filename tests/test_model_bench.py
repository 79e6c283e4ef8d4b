from pathlib import Path

import pytest

from model import bench

ROOT = Path(__file__).resolve().parent.parent


def test_missing_environment_fails(capsys):
    assert bench.main([], environment={"SIGNOFF_CORNER": "tt"}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_photodiode_of_the_ac_deck():
    ipd, cpd, rpd = bench.photodiode(ROOT / "model" / "ac.sp")
    assert ipd == pytest.approx(10e-6)
    assert cpd == pytest.approx(150e-15)
    assert rpd == pytest.approx(25)


def test_deck_without_photodiode_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/rxfe.sp\nipd 0 pd dc 10u ac 1\nrpd pd in 25\n.end\n")
    with pytest.raises(bench.BenchError, match="cpd"):
        bench.photodiode(deck)


def test_circuit_swapped_for_the_model(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/rxfe.sp\n.control\nop\n.endc\n.end\n")
    text = bench.deck(deck, ["nrxfe in outp outn vcc 0 rxfe_fit"], "model at tt", osdi="/x/rxfe.osdi")
    lines = text.splitlines()
    assert lines[0] == "title (model at tt)"
    assert "cells/rxfe.sp" not in text
    assert lines[1] == "nrxfe in outp outn vcc 0 rxfe_fit"
    assert lines[lines.index(".control") + 1] == "pre_osdi /x/rxfe.osdi"


def test_the_top_wires_leave_with_the_circuit(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/rxfe.sp\n.include cells/rxfe_wires.sp\ncloadp outp 0 50f\n.end\n")
    model = bench.deck(deck, ["nrxfe in outp outn vcc 0 rxfe_fit"], "model at tt").splitlines()
    assert model[1:3] == ["nrxfe in outp outn vcc 0 rxfe_fit", "cloadp outp 0 50f"]
    transistors = bench.deck(deck, [".include cells.spice", ".include /x/rxfe.sp", ".include /x/rxfe_wires.sp"],
                             "transistors at tt").splitlines()
    assert [line for line in transistors if "rxfe_wires" in line] == [".include /x/rxfe_wires.sp"]


def test_deck_without_the_circuit_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/other.sp\n.end\n")
    with pytest.raises(bench.BenchError, match="does not include"):
        bench.deck(deck, [], "model at tt")


def test_figures_read():
    values = bench.figures_of("bw_ghz = 13.2\nzt_dbohm = 62.46\n", ["bw_ghz", "zt_dbohm"], "run")
    assert values == {"bw_ghz": 13.2, "zt_dbohm": 62.46}


@pytest.mark.parametrize("text, match", [
    ("zt_dbohm = 62.46\n", "no 'bw_ghz"),
    ("bw_ghz = nan\n", "nan"),
    ("bw_ghz = fast\n", "not a number"),
    ("Error: no such vector bw_hz\nbw_ghz = 13.2\n", "ngspice failed"),
    ("meas ac bw_hz failed!\nbw_ghz = 13.2\n", "measure failed"),
])
def test_bad_output_fails(text, match):
    with pytest.raises(bench.BenchError, match=match):
        bench.figures_of(text, ["bw_ghz"], "run")


def test_model_card_holds_every_parameter():
    card = bench.model_card({"zt": 1300.0, "f0": 1.1e10}, "tt")
    assert card.splitlines()[1] == ".model rxfe_fit rxfe"
    assert "+ zt=1.300000000e+03" in card
    assert "+ f0=1.100000000e+10" in card
