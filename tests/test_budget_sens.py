import math
import shutil
from pathlib import Path

import pytest

from budget.netlist import NetlistError, loads, one_per_net, read_estimates, variables
from budget.sens import SensError, fit, measure_corner, perturbed, sensitivity_corners
from spice.run import SpiceError, read_toml

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FEMTO = 1e-15


def sensitivities(deck, folder):
    rows = measure_corner(CASES / deck, "tt", folder, jobs=4)
    return {row["variable"]: row for row in rows}


def secants(bandwidth, estimate_ff):
    """Mean of the closed-form secants over 1x and 2x, and the derivative, in GHz/fF."""
    base = bandwidth(0.0)
    first = (bandwidth(estimate_ff) - base) / estimate_ff
    second = (bandwidth(2 * estimate_ff) - base) / (2 * estimate_ff)
    step = 1e-4 * estimate_ff
    derivative = (bandwidth(step) - bandwidth(-step)) / (2 * step)
    return (first + second) / 2, derivative


def ladder_ghz(c1, c2, resistance=100.0):
    """-3 dB frequency of R-C1-R-C2 driven by a source: 1 / (1 + s*a + s^2*b)."""
    a = resistance * c1 + 2 * resistance * c2
    b = resistance ** 2 * c1 * c2
    y = (-(a * a - 2 * b) + math.sqrt((a * a - 2 * b) ** 2 + 4 * b * b)) / (2 * b * b)
    return math.sqrt(y) / (2 * math.pi) / 1e9


def loop_ghz(tau1, tau2, gain=9.0):
    """-3 dB frequency of A / ((1 + s*tau1) * (1 + s*tau2) + A)."""
    a, b, c = (tau1 * tau2) ** 2, (tau1 + tau2) ** 2 - 2 * (1 + gain) * tau1 * tau2, -(1 + gain) ** 2
    y = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(y) / (2 * math.pi) / 1e9


def slope(row):
    return float(row["s_ghz_per_ff"])


def test_ngspice_is_on_path():
    assert shutil.which("ngspice"), "ngspice is needed by the budget tests"


def test_sensitivity_corners_come_from_the_limits():
    assert sensitivity_corners(read_toml(ROOT / "signoff" / "rxfe.limits.toml")) == ["tt", "ss_hot"]


def test_secant_fit_and_residual():
    result = fit(5.0, 10.0, 9.0, 7.6)
    assert result.secant1 == pytest.approx(-0.2)
    assert result.secant2 == pytest.approx(-0.24)
    assert result.slope == pytest.approx(-0.22)
    assert result.residual == pytest.approx(0.04)
    assert not result.insensitive
    assert fit(5.0, 10.0, 10.1, 9.9).insensitive
    assert fit(5.0, 10.0, 10.0, 10.0).insensitive


def test_rc_ladder_against_closed_form(tmp_path):
    found = sensitivities("ladder.sp", tmp_path)
    node = 110 * FEMTO
    first, first_derivative = secants(lambda extra: ladder_ghz(node + extra * FEMTO, node), 10.0)
    last, last_derivative = secants(lambda extra: ladder_ghz(node, node + extra * FEMTO), 10.0)

    # xl_xa_cw_out sits on the inner net xl.mid, xl_xb_cw_out on the port out
    assert found["xl_xa_cw_out"]["node_a"] == "xl.mid"
    assert slope(found["xl_xa_cw_out"]) == pytest.approx(first, rel=0.01)
    assert slope(found["xl_xb_cw_out"]) == pytest.approx(last, rel=0.01)
    assert slope(found["xl_xa_cw_out"]) == pytest.approx(first_derivative, rel=0.1)
    assert slope(found["xl_xb_cw_out"]) == pytest.approx(last_derivative, rel=0.1)
    assert float(found["xl_xa_cw_out"]["bw0_ghz"]) == pytest.approx(ladder_ghz(node, node), rel=1e-3)
    assert not any(row["insensitive"] for row in found.values())


@pytest.mark.parametrize("deck, larger, smaller", [("pair_ab.sp", "cw_b", "cw_a"), ("pair_ba.sp", "cw_a", "cw_b")])
def test_unequal_nets_ranked_in_both_orders(tmp_path, deck, larger, smaller):
    found = sensitivities(deck, tmp_path)
    assert slope(found[larger]) < slope(found[smaller]) < 0
    ranked = sorted(found, key=lambda name: abs(slope(found[name])), reverse=True)
    assert ranked == [larger, smaller]
    node = 110 * FEMTO
    assert slope(found[larger]) == pytest.approx(secants(lambda extra: ladder_ghz(node, node + extra * FEMTO), 10.0)[0], rel=0.01)
    assert slope(found[smaller]) == pytest.approx(secants(lambda extra: ladder_ghz(node + extra * FEMTO, node), 10.0)[0], rel=0.01)


def test_positive_sensitivity_keeps_its_sign(tmp_path):
    found = sensitivities("loop_positive.sp", tmp_path)
    tau1 = 400 * 100 * FEMTO

    def with_out(extra):
        return loop_ghz(tau1, 100 * (10 + extra) * FEMTO)

    def with_n1(extra):
        return loop_ghz(400 * (100 + extra) * FEMTO, 100 * 10 * FEMTO)

    assert slope(found["xamp_cw_out"]) > 0
    assert found["xamp_cw_out"]["insensitive"] == 0
    assert slope(found["xamp_cw_out"]) == pytest.approx(secants(with_out, 2.0)[0], rel=0.02)
    assert slope(found["xamp_cw_n1"]) < 0
    assert slope(found["xamp_cw_n1"]) == pytest.approx(secants(with_n1, 10.0)[0], rel=0.02)


def test_coupling_across_inverting_gain_is_its_miller_value(tmp_path):
    found = sensitivities("miller.sp", tmp_path)
    gain = 4.0
    coupling, grounded = slope(found["cw_in__out"]), slope(found["cw_in"])
    # cw_in is (1 + A) times cw_in__out, so both see the same steps of Miller capacitance
    assert coupling == pytest.approx((1 + gain) * grounded, rel=0.02)

    def single_pole(total_ff):
        return 1 / (2 * math.pi * 1e3 * total_ff * FEMTO) / 1e9

    expected = secants(lambda extra: single_pole(120 + (1 + gain) * extra), 2.0)[0]
    assert coupling == pytest.approx(expected, rel=0.01)
    assert found["cw_in__out"]["node_a"] == "in" and found["cw_in__out"]["node_b"] == "out"


def test_added_capacitor_goes_after_the_title_and_includes_become_absolute(tmp_path):
    deck = CASES / "tia_top.sp"
    load = loads(deck)[3]
    lines = perturbed(deck.read_text(), deck.parent, load, 12e-15).split("\n")
    assert lines[0].startswith("*")
    assert lines[1] == "cbudget_added xtp.xs.e 0 1.200000000e-14"
    assert f".include {(CASES / 'tia_cells.spice').resolve()}" in lines
    assert f".lib {(CASES / 'devices.lib').resolve()} typ" in lines


@pytest.mark.parametrize("deck, words", [("ladder_short_sweep.sp", "Error: measure  bw"),
                                         ("ladder_silent.sp", "printed no 'bw_ghz = number'")])
def test_failed_run_is_an_error(tmp_path, deck, words):
    with pytest.raises(SpiceError, match=None) as raised:
        measure_corner(CASES / deck, "tt", tmp_path, jobs=2)
    assert words in str(raised.value)


def test_inner_net_two_levels_down(tmp_path):
    found = sensitivities("nested.sp", tmp_path)
    assert found["x1_x2_cw_n"]["node_a"] == "x1.x2.n"

    def single_pole(extra):
        return 1 / (2 * math.pi * 1e3 * (110 + extra) * FEMTO) / 1e9

    assert slope(found["x1_x2_cw_n"]) == pytest.approx(secants(single_pole, 10.0)[0], rel=0.01)


def test_estimates_go_on_the_core_in_the_baseline_and_each_run(tmp_path):
    estimates = read_estimates(CASES / "budget_ladder_estimates.csv")
    rows = measure_corner(CASES / "budget_core_ladder.sp", "tt", tmp_path, jobs=2, estimates=estimates)
    found = {row["variable"]: row for row in rows}
    assert list(found) == ["xcore.mid", "xcore.out"]
    assert (found["xcore.mid"]["node_a"], found["xcore.mid"]["node_b"]) == ("xcore.mid", "0")
    assert (found["xcore.out"]["node_a"], found["xcore.out"]["node_b"]) == ("out", "0")

    # The same ladder as ladder.sp once the estimates are applied, so the same closed form holds
    node = 110 * FEMTO
    assert float(found["xcore.mid"]["bw0_ghz"]) == pytest.approx(ladder_ghz(node, node), rel=1e-3)
    first = secants(lambda extra: ladder_ghz(node + extra * FEMTO, node), 10.0)[0]
    last = secants(lambda extra: ladder_ghz(node, node + extra * FEMTO), 10.0)[0]
    assert slope(found["xcore.mid"]) == pytest.approx(first, rel=0.01)
    assert slope(found["xcore.out"]) == pytest.approx(last, rel=0.01)
    baseline = (tmp_path / "base" / "run.sp").read_text().split("\n")
    assert baseline[1:3] == ["cestimate1 xcore.mid 0 1.000000000e-14", "cestimate2 out 0 1.000000000e-14"]
    perturbed_run = (tmp_path / "xcore.out_2x" / "run.sp").read_text().split("\n")
    assert perturbed_run[1:4] == [*baseline[1:3], "cbudget_added out 0 2.000000000e-14"]


def test_an_estimate_and_a_top_wire_on_one_net_are_perturbed_as_one(tmp_path):
    estimates = read_estimates(CASES / "budget_ladder_estimates.csv")
    rows = measure_corner(CASES / "budget_core_doubled.sp", "tt", tmp_path, jobs=2, estimates=estimates)
    found = {row["variable"]: row for row in rows}
    assert list(found) == ["xcore.mid", "cw_out+xcore.out"]
    assert float(found["cw_out+xcore.out"]["estimate_ff"]) == pytest.approx(15.0)

    # out holds 100 fF of its own, the core's 10 fF and the wire's 5 fF, and steps by all 15 fF
    node = 110 * FEMTO
    assert float(found["xcore.mid"]["bw0_ghz"]) == pytest.approx(ladder_ghz(node, node + 5 * FEMTO), rel=1e-3)
    last = secants(lambda extra: ladder_ghz(node, node + (5 + extra) * FEMTO), 15.0)[0]
    assert slope(found["cw_out+xcore.out"]) == pytest.approx(last, rel=0.01)
    added = (tmp_path / "cw_out+xcore.out_1x" / "run.sp").read_text().split("\n")
    assert added[3] == "cbudget_added out 0 1.500000000e-14"


def test_two_wire_loads_on_one_net_stop_make_sens(tmp_path):
    estimates = read_estimates(CASES / "budget_ladder_estimates.csv")
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "budget_core_doubled.sp").read_text().replace("cw_out out 0 5f", "cw_out out 0 5f\ncw_outb out 0 1f"))
    with pytest.raises(SensError) as raised:
        measure_corner(deck, "tt", tmp_path / "runs", jobs=2, estimates=estimates)
    assert "two variables on net out: cw_out" in str(raised.value) and "cw_outb" in str(raised.value)
    assert not (tmp_path / "runs").exists()


def test_two_wire_loads_on_one_net_of_a_schematic():
    with pytest.raises(NetlistError) as raised:
        one_per_net(variables(CASES / "tia_top.sp"))
    assert "two variables on net outs: xtp_xs_cw_out" in str(raised.value)


def test_estimates_need_an_instance_of_the_core(tmp_path):
    estimates = read_estimates(CASES / "budget_ladder_estimates.csv")
    with pytest.raises(SensError) as raised:
        measure_corner(CASES / "budget_no_core.sp", "tt", tmp_path, jobs=2, estimates=estimates)
    assert "no instance of core" in str(raised.value)


def test_estimates_name_each_net_at_its_highest_level(tmp_path):
    estimates = read_estimates(CASES / "budget_ladder_alias.csv")
    with pytest.raises(SensError) as raised:
        measure_corner(CASES / "budget_core_ladder.sp", "tt", tmp_path, jobs=2, estimates=estimates)
    assert "net xa.out of core is mid at its highest level" in str(raised.value)
