from pathlib import Path

import pytest

from records import model_records
from records.model_records import RecordError, read_card

CASES = Path(__file__).resolve().parent / "cases"
CARD = (CASES / "model_records_card.inc").read_text()
HEADER = (CASES / "model_records_header.spice").read_text()


def test_card_and_corner():
    found = read_card(CARD, HEADER, "tt", "card")
    assert found["values"]["irn"] == pytest.approx(1.7e-11)
    assert found["values"]["zt"] == pytest.approx(1300)
    assert (found["temp"], found["vdd"]) == (85.0, 2.375)


def test_card_of_another_corner():
    with pytest.raises(RecordError, match="not the card of ss_hot"):
        read_card(CARD, HEADER, "ss_hot", "card")


@pytest.mark.parametrize("old, new, words", [
    ("+ irn=1.7e-11\n", "", "irn"),
    ("+ irn=1.7e-11", "+ irn=-1.7e-11", "irn"),
    ("+ q=8.7e-01", "+ q=8.7e-0x", ":5:"),
    ("+ q=8.7e-01", "+ q 8.7e-01", ":5:"),
    (".model rxfe_fit rxfe", ".model other rxfe", ".model rxfe_fit"),
])
def test_garbled_card(old, new, words):
    assert old in CARD
    with pytest.raises(RecordError, match=words):
        read_card(CARD.replace(old, new), HEADER, "tt", "card")


def test_empty_card():
    with pytest.raises(RecordError, match="empty"):
        read_card("", HEADER, "tt", "card")


def test_header_without_supply():
    with pytest.raises(RecordError, match="vdd"):
        read_card(CARD, HEADER.replace(".param vdd=2.375", ""), "tt", "card")


def corner_card(tmp_path):
    card = tmp_path / "rxfe_fit.inc"
    card.write_text(CARD)
    return dict(read_card(CARD, HEADER, "tt", card), card=card)


def test_deck_with_noise_and_spectrum(tmp_path, monkeypatch):
    osdi = tmp_path / "rxfe.osdi"
    osdi.write_text("")
    monkeypatch.setattr(model_records, "OSDI", osdi)
    folder = model_records.deck("test", corner_card(tmp_path), ["ipd 0 pd dc 0 ac 1 PWL(0 0 1n 1u)"], tmp_path / "run",
                                tran_ps=1000, noise_file=tmp_path / "noise.txt", spectrum=True)
    lines = (folder / "run.sp").read_text().splitlines()
    assert lines[0] == "rxfe model: test"
    assert f".include {tmp_path / 'rxfe_fit.inc'}" in lines
    assert ".temp 85" in lines and "vcc vcc 0 2.375" in lines
    assert "gnoise 0 in noise 0 1" in lines
    assert any(f'file="{tmp_path / "noise.txt"}"' in line for line in lines)
    assert "nrxfe in outp outn vcc 0 rxfe_fit" in lines
    assert f"pre_osdi {osdi}" in lines
    assert "noise v(outp, outn) ipd dec 20 10000 1.00001e+11 1" in lines
    assert "tran 1p 1000p 0 2p" in lines
    assert lines.index("op") < lines.index("tran 1p 1000p 0 2p")


def test_deck_without_the_compiled_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "OSDI", model_records.ROOT / "build" / "no_such" / "rxfe.osdi")
    with pytest.raises(RecordError, match="make model"):
        model_records.deck("test", corner_card(tmp_path), [], tmp_path / "run", tran_ps=1000)


def write_deck(folder, body):
    folder.mkdir()
    (folder / "run.sp").write_text("test\nv1 a 0 1\nr1 a 0 1\n.control\nop\n" + body + "\n.endc\n.end\n")
    return folder


def test_simulate_reads_its_figures(tmp_path):
    folder = write_deck(tmp_path / "good", "let x = 1.5\necho \"x = $&x\"")
    assert model_records.simulate(folder, ["x"]) == {"x": 1.5}
    assert (folder / "init" / ".spiceinit").read_text() == "set num_threads=1\n"


@pytest.mark.parametrize("body, words", [("echo \"y = 2\"", "printed no 'x"), ("no_such_command", "ngspice failed"),
                                         ("echo \"x = nan\"", "x = nan")])
def test_simulate_fails_loudly(tmp_path, body, words):
    with pytest.raises(RecordError, match=words):
        model_records.simulate(write_deck(tmp_path / "bad", body), ["x"])


def test_missing_tools_fail(tmp_path, monkeypatch):
    folder = write_deck(tmp_path / "good", "let x = 1.5\necho \"x = $&x\"")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(RecordError, match="ngspice is not on PATH"):
        model_records.simulate(folder, ["x"])
    with pytest.raises(RecordError, match="signoff is not on PATH"):
        model_records.fetch_card("tt", tmp_path / "card")
