import subprocess
import sys
from pathlib import Path

import pytest

from budget.netlist import Deck, NetlistError, evaluate, loads, read_estimates, variables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def by_name(deck):
    return {load.name: load for load in loads(CASES / deck)}


def test_flattened_names_and_nodes():
    found = by_name("tia_top.sp")
    assert list(found) == [
        "xtp_xs_cw_out", "xtp_xs_cw_in", "xtp_xs_cw_in__out", "xtp_xs_cw_e",
        "xtp_xr_cw_out", "xtp_xr_cw_in", "xtp_xr_cw_in__out", "xtp_xr_cw_e",
        "xtp_cw_tail", "cw_outs",
    ]
    # Ports follow the parent's nets, inner nets take ngspice's dotted names
    assert found["xtp_xs_cw_out"].nodes == ("outs", "0")
    assert found["xtp_xr_cw_out"].nodes == ("outr", "0")
    assert found["xtp_xs_cw_in__out"].nodes == ("in", "outs")
    assert found["xtp_xr_cw_in__out"].nodes == ("xtp.dummy", "outr")
    assert found["xtp_xs_cw_e"].nodes == ("xtp.xs.e", "0")
    assert found["xtp_cw_tail"].nodes == ("xtp.tail", "0")


def test_values_with_parameters_and_continuations():
    found = by_name("tia_top.sp")
    femtofarads = {name: variable.femtofarads for name, variable in found.items()}
    assert femtofarads["xtp_xs_cw_in"] == pytest.approx(3.0)
    assert femtofarads["xtp_xr_cw_in"] == pytest.approx(4.0)
    assert femtofarads["xtp_xs_cw_e"] == pytest.approx(6.0)
    assert femtofarads["xtp_xr_cw_e"] == pytest.approx(8.0)
    assert femtofarads["xtp_xs_cw_in__out"] == pytest.approx(1.5)
    assert femtofarads["xtp_xs_cw_out"] == pytest.approx(6.0)


@pytest.mark.parametrize("text, farads", [("10f", 10e-15), ("10fF", 10e-15), ("2.5p", 2.5e-12), ("1e-15", 1e-15),
                                          ("{2*cw}", 6e-15), ("{cw + 1f}", 4e-15)])
def test_capacitance_values(text, farads):
    assert evaluate(text, {"cw": 3e-15}, unit="f") == pytest.approx(farads)


@pytest.mark.parametrize("text", ["1..0f", "10xf", "ten", "{nothing}", "{2*}", ""])
def test_bad_capacitance_values(text):
    with pytest.raises(ValueError):
        evaluate(text, {}, unit="f")


@pytest.mark.parametrize("deck, words", [
    ("truncated.sp", "never closed by .ends"),
    ("bad_value.sp", "bad capacitance '1..0f'"),
    ("lost_scale.sp", "too large for a wire load"),
    ("unknown_subckt.sp", "unknown subcircuit 'stgae'"),
    ("wrong_ports.sp", "has 2 nodes, stage has 3 ports"),
    ("stray_ends.sp", ".ends without .subckt"),
    ("section_missing.sp", "no section fast"),
    ("wrong_section.sp", "unknown subcircuit 'slowonly'"),
    ("short_capacitor.sp", "cw_NAME node node value"),
    ("no_such_file.sp", "cannot read"),
])
def test_broken_netlists_fail_clearly(deck, words):
    with pytest.raises(NetlistError, match=None) as raised:
        variables(CASES / deck)
    assert words in str(raised.value)


@pytest.mark.parametrize("deck", ["truncated.sp", "bad_value.sp", "unknown_subckt.sp"])
def test_sens_exits_non_zero_on_a_broken_netlist(tmp_path, deck):
    done = subprocess.run([sys.executable, "-m", "budget.sens", "--deck", f"tt={CASES / deck}",
                           "--folder", str(tmp_path / "runs"), "--out", str(tmp_path / "sens.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("budget.sens:")
    assert not (tmp_path / "sens.csv").exists()


def test_nets_of_a_cell_by_their_highest_name():
    names = Deck.of_cells([CASES / "budget_cells.sp"]).aliases("core")
    assert names["xa.out"] == "outs" and names["xb.in"] == "outs"
    assert names["xa.e"] == "xa.e" and names["xb.e"] == "xb.e"
    assert names["xa.gnd"] == "gnd" and names["vbt"] == "vbt"
    assert set(names.values()) == {"in", "outs", "outp", "vcc", "vbt", "gnd", "xa.e", "xb.e"}


@pytest.mark.parametrize("text, words", [
    ("cell,net_a,net_b,estimate_ff\ncore,in,gnd,8,1\n", "a row reads cell,net_a,net_b,estimate_ff"),
    ("cell,net_a,net_b,estimate_ff\ncore,in,gnd\n", "a row reads cell,net_a,net_b,estimate_ff"),
    ("cell,net_a,net_b,estimate_ff\n,in,gnd,8\n", "the row names no cell"),
    ("cell,net_a,net_b,estimate_ff\ncore,in,gnd,8f\n", "bad estimate '8f'"),
    ("cell,net_a,net_b,estimate_ff\ncore,in,gnd,-2\n", "above zero"),
    ("cell,net_a,net_b,estimate_ff\ncore,in,in,2\n", "no pair of two nets"),
    ("net_a,net_b,estimate_ff\nin,gnd,2\n", "the first row must read cell,net_a,net_b,estimate_ff"),
    ("cell,net_a,net_b,estimate_ff\n", "holds no estimate"),
])
def test_bad_estimates_tables(tmp_path, text, words):
    table = tmp_path / "estimates.csv"
    table.write_text(text)
    with pytest.raises(NetlistError) as raised:
        read_estimates(table)
    assert words in str(raised.value)


# Estimates of several drawn cells

def leaves(table="budget_leaves_estimates.csv", deck="budget_leaves.sp"):
    return Deck(CASES / deck).loads(read_estimates(CASES / table))


def test_each_cell_gets_its_own_rows_on_every_instance():
    found = {load.name: load for load in leaves()}
    assert list(found) == ["xf.out", "xf.mid", "xk.in", "xk.n", "xk.in__out", "xk2.in", "xk2.n", "xk2.in__out",
                           "cw_outp"]
    assert found["xf.out"].nodes == ("outp", "0") and found["xf.mid"].nodes == ("mid", "0")
    assert found["xk.in"].nodes == ("outp", "0") and found["xk2.in"].nodes == ("outb", "0")
    assert found["xk.n"].nodes == ("xk.n", "0")
    assert found["xk2.in__out"].nodes == ("outb", "outc")
    assert (found["xk.in"].cell, found["xk.in"].instance) == ("back", "xk")
    assert found["cw_outp"].cell is None and not found["cw_outp"].applied


def test_loads_on_one_net_make_one_variable_of_their_sum():
    found = {variable.name: variable for variable in variables(CASES / "budget_leaves.sp",
                                                                estimates=read_estimates(CASES / "budget_leaves_estimates.csv"))}
    shared = found["cw_outp+xf.out+xk.in"]
    assert shared.nodes == ("outp", "0")
    assert shared.femtofarads == pytest.approx(12.0)
    assert [load.name for load in shared.loads] == ["xf.out", "xk.in", "cw_outp"]
    # outb takes the second instance's input alone, and the coupling stays apart from both ends' ground loads
    assert found["xk2.in"].femtofarads == pytest.approx(4.0)
    assert found["xk.in__out"].nodes == ("outp", "outb")
    assert len(found) == 7


@pytest.mark.parametrize("rows, words", [
    ("nowhere,n,gnd,1\n", "cell nowhere of the estimates table has no schematic"),
    ("stage,out,gnd,1\nunused,n,gnd,1\n", "holds no instance of unused"),
    ("back,m,gnd,1\n", "net m is not in the schematic of back"),
])
def test_rows_that_fit_no_cell_fail(tmp_path, rows, words):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "budget_leaves.sp").read_text().replace(".end\n", ".subckt unused a n gnd\nr1 a n 1\n"
                                                                    ".ends unused\n.end\n"))
    table = tmp_path / "estimates.csv"
    table.write_text("cell,net_a,net_b,estimate_ff\n" + rows)
    with pytest.raises(NetlistError) as raised:
        Deck(deck).loads(read_estimates(table))
    assert words in str(raised.value)


def test_a_wire_load_inside_an_estimated_cell_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "budget_leaves.sp").read_text().replace("r2 n out 1k", "r2 n out 1k\ncw_n n gnd 1f"))
    with pytest.raises(NetlistError) as raised:
        Deck(deck).loads(read_estimates(CASES / "budget_leaves_estimates.csv"))
    assert "cw_n is a wire load inside back, whose estimates are in the table" in str(raised.value)


def test_one_net_twice_in_one_cell_fails_but_in_two_cells_is_two_rows(tmp_path):
    table = tmp_path / "estimates.csv"
    table.write_text("cell,net_a,net_b,estimate_ff\nfront,out,gnd,1\nback,out,gnd,1\n")
    assert [estimate.cell for estimate in read_estimates(table)] == ["front", "back"]
    table.write_text("cell,net_a,net_b,estimate_ff\nback,out,gnd,1\nback,out,gnd,2\n")
    with pytest.raises(NetlistError) as raised:
        read_estimates(table)
    assert "a second variable on out of back (first at line 2)" in str(raised.value)
