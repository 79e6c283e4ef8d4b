import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
MAX_ROW = {"name": "dj", "max": 12}
MIN_ROW = {"name": "bw", "min": 7}
BAND_ROW = {"name": "startup", "min": 0.95, "max": 1.05}


@pytest.mark.parametrize("values", [[9.9, 13.2], [13.2, 9.9]])
def test_worst_of_a_minimum_in_either_order(values):
    assert datasheet.worst(MIN_ROW, values) == 9.9


@pytest.mark.parametrize("values", [[0.43, 0.16], [0.16, 0.43]])
def test_worst_of_a_maximum_in_either_order(values):
    assert datasheet.worst(MAX_ROW, values) == 0.43


@pytest.mark.parametrize("values", [[0.97, 1.01], [1.01, 0.97]])
def test_worst_of_a_band_is_nearest_an_edge(values):
    assert datasheet.worst(BAND_ROW, values) == 0.97


def test_three_sigma_cell_gives_both_bounds():
    row = {"name": "offset", "min": -3, "max": 3, "statistic": "3sigma"}
    entries = [("tt, 3sigma of 30 samples", 0.79, "mV", "schematic"), ("tt, 3sigma of 30 samples", -0.61, "mV", "")]
    assert datasheet.cell_text(row, entries) == "-0.6100 / 0.7900"


def test_corner_of_where():
    assert datasheet.corner_of("ss_hot vdd=2.625") == "ss_hot"
    assert datasheet.corner_of("tt sample 6") == "tt"
    assert datasheet.corner_of("ff_cold, 3sigma of 10 samples") == "ff_cold"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nokit_hot")


def test_values_read():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["bw"] == [("tt", 13.2, "GHz", "schematic"), ("ss_hot", 9.9, "GHz", "schematic")]


def test_garbled_values_fail():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.read_values(tmp_path / "values.csv")


def test_noise_density_over_the_transimpedance(tmp_path):
    freq = np.geomspace(1e3, 1e11, 81)
    response = 1000 / (1 + 1j * freq / 1e10)
    (tmp_path / "response.txt").write_text("frequency re im\n" + "".join(
        f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(freq, response)))
    noise_freq = np.geomspace(7e3, 7e9, 61)
    output = 2e-8 * np.abs(1 / (1 + 1j * noise_freq / 1e10))
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n" + "".join(
        f"{f:.9e} {v:.9e}\n" for f, v in zip(noise_freq, output)))
    _, density = datasheet.noise_density(tmp_path / "noise.txt", tmp_path / "response.txt")
    assert np.allclose(density, 20e-12, rtol=2e-3)


def test_truncated_noise_spectrum_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e4 2e-8\n1e5\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(tmp_path / "noise.txt", 2)


@pytest.mark.parametrize("instants, phase", [([210.0, 310.0, 410.0], 10.0), ([299.0, 301.0], 0.0),
                                             ([301.0, 299.0], 0.0), ([245.0, 555.0], 50.0)])
def test_crossing_phase(instants, phase):
    found = datasheet.crossing_phase(np.array(instants))
    assert min(abs(found - phase), 100 - abs(found - phase)) < 1e-9


def test_no_crossing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing_phase(np.array([]))


DECK = "xcore in outp outn vsteerp vsteern vbt vbs vcc 0 core\nxol outp outn vsteerp vsteern vbt vcc 0 ocl\nxbias vbt vbs vcc 0 ptat\n"


def test_netlist_names_the_extracted_cells():
    cells = "* core, extracted by Magic\n.subckt core in\n.ends\n* ptat, extracted by Magic\n.subckt ptat vbt\n.ends\n.subckt ocl senp\n.ends\n"
    assert datasheet.netlist_kind(DECK, cells) == "extracted core, ptat; ocl schematic"


def test_netlist_all_extracted_or_none():
    extracted = "".join(f"* {cell}, extracted by Magic\n" for cell in ("ocl", "core", "ptat"))
    assert datasheet.netlist_kind(DECK, extracted) == "extracted core, ocl, ptat"
    assert datasheet.netlist_kind(DECK, ".subckt core in\n.ends\n") == "schematic"


def test_netlist_ignores_cells_the_deck_does_not_use():
    cells = "* core, extracted by Magic\n* ocl, extracted by Magic\n"
    assert datasheet.netlist_kind("xcore in outp outn a b c d vcc 0 core\n", cells) == "extracted core"


def test_netlist_names_rx_blocks_on_their_schematic():
    extracted = "".join(f"* {cell}, extracted by Magic\n" for cell in ("ocl", "core", "ptat"))
    deck = DECK + "xla outp outn dp dn tp tn bp bn sq vbt vcc_rx gnd la\nxlaol dp dn bp bn vbt vcc_rx gnd laol\n"
    assert datasheet.netlist_kind(deck, extracted) == "extracted core, ocl, ptat; la, laol schematic"


def test_netlist_reads_an_instance_with_parameters():
    extracted = "* core, extracted by Magic\n"
    deck = DECK + "xrxbias vbp vbf vpd vcc_rx gnd rxbias\nxla outp outn dp dn tp tn sp sn t bp bn sq vbp vbf vpd vcc_rx gnd la selft=0\n"
    assert datasheet.netlist_kind(deck, extracted) == "extracted core; ocl, ptat, rxbias, la schematic"


def rx_lines(skip=None):
    lines = []
    for _, ours, theirs in datasheet.RX_PAIRS:
        for name in (ours, theirs):
            if name and name != skip:
                row = {"name": name, "about": name, "max": 12, "unit": "ps"}
                lines.append({"row": row, "cells": ["1.5", "", "", "", ""], "worst": "2.5" if name == ours else "3.5",
                              "netlist": "extracted core; la schematic" if name == theirs else "extracted core"})
    return lines


def test_rx_table_puts_rxfe_beside_the_chain():
    table, netlists = datasheet.rx_table(rx_lines())
    assert table[2] == ("| Bit errors, PRBS7 at 20 uApp | `function` | at most 12 | 1.5 | 2.5 | `chain_errors` | at most 12 "
                        "| 1.5 | 3.5 | ps |")
    assert table[3].startswith("| Bit errors, PRBS7 at 1 mApp |  |  |  |  | `chain_overload_errors` |")
    assert all(line.count("|") == 11 for line in table)
    assert netlists == ["extracted core; la schematic"]


def test_rx_table_fails_on_a_missing_row():
    with pytest.raises(datasheet.DatasheetError, match="chain_dj"):
        datasheet.rx_table(rx_lines(skip="chain_dj"))


def test_rx_table_needs_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError, match="rx table markers"):
        datasheet.write_rx_table(readme, "a run", rx_lines())


def test_netlist_of_the_logic_bench_is_its_rtl(tmp_path):
    (tmp_path / "spec" / "logic" / "tt").mkdir(parents=True)
    assert datasheet.netlist_of(tmp_path, "logic") == "RTL in Icarus"


def test_netlist_of_a_bench_without_runs_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no folder of bench logic"):
        datasheet.netlist_of(tmp_path, "logic")


def test_whole_figures_without_a_unit_print_as_counts():
    count = {"name": "logic_bench", "figure": "logic.failures", "max": 0}
    ratio = {"name": "startup", "figure": "startup.ref_ratio", "min": 0.95, "max": 1.05}
    volts = {"name": "los_clears", "figure": "los.los_on_v", "max": 0.1, "unit": "V"}
    assert datasheet.cell_text(count, [("tt", 0.0, "", "")]) == "0"
    assert datasheet.cell_text(count, [("tt", 3.0, "", ""), ("tt", 0.0, "", "")]) == "3"
    assert datasheet.cell_text(ratio, [("tt", 0.99871, "", "")]) == "0.9987"
    assert datasheet.cell_text(ratio, [("tt", 1.0, "", "")]) == "1.000"
    assert datasheet.cell_text(volts, [("tt", 0.0, "V", "")]) == "0.000"
