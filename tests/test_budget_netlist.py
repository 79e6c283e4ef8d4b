import subprocess
import sys
from pathlib import Path

import pytest

from budget.netlist import Deck, NetlistError, evaluate, read_estimates, variables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def by_name(deck):
    return {variable.name: variable for variable in variables(CASES / deck)}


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
    ("net_a,net_b,estimate_ff\nin,gnd,8,1\n", "a row reads net_a,net_b,estimate_ff"),
    ("net_a,net_b,estimate_ff\nin,gnd,8f\n", "bad estimate '8f'"),
    ("net_a,net_b,estimate_ff\nin,gnd,-2\n", "above zero"),
    ("net_a,net_b,estimate_ff\nin,in,2\n", "no pair of two nets"),
    ("net,estimate\nin,2\n", "the first row must read"),
    ("net_a,net_b,estimate_ff\n", "holds no estimate"),
])
def test_bad_estimates_tables(tmp_path, text, words):
    table = tmp_path / "estimates.csv"
    table.write_text(text)
    with pytest.raises(NetlistError) as raised:
        read_estimates(table)
    assert words in str(raised.value)
