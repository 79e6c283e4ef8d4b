import shutil
from pathlib import Path

import pytest

from budget import check
from budget.netlist import NetlistError, read_estimates
from budget.sens import bench_schematics, input_digest, write_csv

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "tests/cases/budget_config.toml"
MACRO_CONFIG = "tests/cases/budget_macro_config.toml"
LIMITS = "tests/cases/budget_limits.toml"
ESTIMATES = "tests/cases/budget_estimates.csv"
BOUNDS = "tests/cases/budget_bounds.csv"
MACRO_BOUNDS = "tests/cases/budget_macro_bounds.csv"
CORNERS = ["tt", "ss_hot"]

# GHz per fF at tt and ss_hot; xol_cw_g stands for a load outside the core
SLOPES = {
    "xcore.in": (8, -0.02, -0.015),
    "xcore.outs": (6, 0.01, -0.004),
    "xcore.in__outs": (1, -0.2, -0.16),
    "xcore.xa.e": (4, -0.001, -0.001),
    "xcore.outp": (5, -0.03, -0.02),
    "xol_cw_g": (20, -1.0, -1.0),
}
# The bench with the top wires: outp carries the core's row and a wire, vbt a wire alone
MACRO_SLOPES = {name: value for name, value in SLOPES.items() if name != "xcore.outp"}
MACRO_SLOPES.update({"cw_outp+xcore.outp": (10, -0.03, -0.02), "cw_vbt": (10, -0.001, -0.001)})
BW0 = {"tt": 10.0, "ss_hot": 8.0}


def sens_rows(slopes=SLOPES):
    rows = []
    for corner_index, corner in enumerate(CORNERS):
        for variable, (estimate, *values) in slopes.items():
            slope = values[corner_index]
            rows.append({"variable": variable, "corner": corner, "node_a": "a", "node_b": "0",
                         "estimate_ff": estimate, "bw0_ghz": BW0[corner], "bw1_ghz": 0, "bw2_ghz": 0,
                         "secant1_ghz_per_ff": slope, "secant2_ghz_per_ff": slope, "s_ghz_per_ff": slope,
                         "residual_ghz_per_ff": 0, "insensitive": 0})
    return rows


def write_sens(path, digest=None, config=CONFIG, slopes=SLOPES):
    """A sens.csv of known slopes, recording today's digest of the test inputs unless told."""
    if digest is None:
        digest = input_digest(bench_schematics(config, "ac"), ESTIMATES, CORNERS)
    write_csv(path, sens_rows(slopes), "test", digest)
    return path


def run_check(tmp_path, netlist, capsys, sens=None, **changes):
    arguments = {"--extracted": f"core={CASES / netlist}", "--config": CONFIG, "--limits": LIMITS,
                 "--estimates": ESTIMATES, "--bounds": BOUNDS,
                 "--sens": str(sens or write_sens(tmp_path / "sens.csv"))}
    arguments.update(changes)
    code = check.main([word for pair in arguments.items() for word in pair])
    out, err = capsys.readouterr()
    return code, out, err


def run_macro_check(tmp_path, macro, capsys, netlist="budget_extracted.sp"):
    sens = write_sens(tmp_path / "sens.csv", config=MACRO_CONFIG, slopes=MACRO_SLOPES)
    arguments = ["--config", MACRO_CONFIG, "--limits", LIMITS, "--estimates", ESTIMATES, "--bounds", MACRO_BOUNDS,
                 "--sens", str(sens), "--macro", str(CASES / macro)]
    if netlist:
        arguments += ["--extracted", f"core={CASES / netlist}"]
    code = check.main(arguments)
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in out.splitlines() if " = " in line)}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def report_of(tmp_path, netlist, estimates=ESTIMATES):
    return check.check(check.bench_deck(CONFIG, "ac"), read_estimates(estimates), {"core": CASES / netlist}, None,
                       write_sens(tmp_path / "sens.csv"), BOUNDS, CORNERS)


def macro_report(tmp_path, macro, extractions=None):
    sens = write_sens(tmp_path / "sens.csv", config=MACRO_CONFIG, slopes=MACRO_SLOPES)
    return check.check(check.bench_deck(MACRO_CONFIG, "ac"), read_estimates(ESTIMATES), extractions or {},
                       CASES / macro, sens, MACRO_BOUNDS, CORNERS)


def test_ground_and_coupling_apart(tmp_path):
    report = report_of(tmp_path, "budget_extracted.sp")
    loads = {reading.name: reading for reading in report.readings}
    assert all(reading.cell == "core" for reading in report.readings)
    # in: 6 fF to gnd, 2 to vcc and 2 to vbt; the 1.5 fF to outs and 0.7 to a resistor body stay out
    assert loads["xcore.in"].extracted_ff == pytest.approx(10.0)
    assert loads["xcore.in__outs"].extracted_ff == pytest.approx(1.5)
    assert loads["xcore.in__outs"].nets == ("in", "outs")
    assert loads["xcore.outs"].extracted_ff == pytest.approx(9.0)
    assert loads["xcore.xa.e"].nets == ("xa_e",)
    assert loads["xcore.xa.e"].extracted_ff == pytest.approx(4.0)
    assert report.over == []


def test_floating_nodes_are_reported_not_summed(tmp_path):
    report = report_of(tmp_path, "budget_extracted.sp")
    assert [(cell, net) for cell, net, _ in report.floating] == [("core", "xa_xrl_body")]
    assert report.floating[0][2] == pytest.approx(2.2)


def test_prediction_from_the_sensitivities(tmp_path):
    report = report_of(tmp_path, "budget_extracted.sp")
    # tt: -0.02 * 2 + 0.01 * 3 - 0.2 * 0.5; the load outside the core adds nothing
    assert report.predicted["tt"] == pytest.approx(10.0 - 0.11, abs=1e-9)
    assert report.predicted["ss_hot"] == pytest.approx(8.0 - 0.122, abs=1e-9)
    assert report.baseline == {"tt": 10.0, "ss_hot": 8.0}


def test_clean_netlist_passes_and_lists_the_unbudgeted_coupling(tmp_path, capsys):
    code, out, err = run_check(tmp_path, "budget_extracted.sp", capsys)
    assert code == 0, err
    assert "core: coupling without a variable: xa_e/xb_e 0.3 fF" in out
    # 0.05 fF between outs and xb_e is under the 0.1 fF threshold
    assert "xb_e/outs" not in out and "outs/xb_e" not in out
    assert "core: not in the schematic (reported, not summed): xa_xrl_body 2.2 fF" in out
    printed = figures(out)
    assert printed["bw_pred_tt_ghz"] == pytest.approx(9.89)
    assert printed["nets_over"] == 0
    assert printed["couplings_unbudgeted"] == 1


def test_unbudgeted_coupling_on_the_input_fails(tmp_path, capsys):
    code, out, err = run_check(tmp_path, "budget_input_coupling.sp", capsys)
    assert code != 0
    assert "in/xb_e 0.3 fF  ERROR: touches the input" in out
    assert "unbudgeted coupling in/xb_e on the input of core" in err


@pytest.mark.parametrize("netlist, first, second", [("budget_over_ab.sp", "in", "outp"),
                                                    ("budget_over_ba.sp", "outp", "in")])
def test_every_net_over_its_bound_is_named(tmp_path, capsys, netlist, first, second):
    code, out, err = run_check(tmp_path, netlist, capsys)
    assert code != 0
    over = [line for line in out.splitlines() if line.startswith("over its bound")]
    # named worst first, by how far each is over
    assert [line.split()[3] for line in over] == [second, first]
    assert figures(out)["nets_over"] == 2
    assert "in over its bound in core" in err and "outp over its bound in core" in err


@pytest.mark.parametrize("netlist, words", [
    ("budget_truncated.sp", "never closed by .ends: the netlist is truncated"),
    ("budget_cut.sp", "ends in the middle of a line"),
    ("budget_garbled_value.sp", "cannot read the capacitance '9..0f' of c4"),
    ("budget_garbled_fields.sp", "a capacitor reads 'Cname net net value', got 'c4 outs gnd 9f 2f'"),
    ("budget_missing_net.sp", "net xa.e of the estimates table (extracted name xa_e) is not in"),
    ("no_such_netlist.sp", "cannot read"),
])
def test_broken_netlists_fail_clearly(tmp_path, capsys, netlist, words):
    code, out, err = run_check(tmp_path, netlist, capsys)
    assert code != 0
    assert err.startswith("budget.check:") and words in err
    assert "nets_over" not in out


@pytest.mark.parametrize("option, name", [("--sens", "no_such_sens.csv"), ("--bounds", "no_such_bounds.csv"),
                                          ("--estimates", "no_such_estimates.csv")])
def test_missing_files_fail(tmp_path, capsys, option, name):
    code, _, err = run_check(tmp_path, "budget_extracted.sp", capsys, **{option: str(tmp_path / name)})
    assert code != 0 and "cannot read" in err


def test_stale_digest_fails(tmp_path, capsys):
    sens = write_sens(tmp_path / "sens.csv", digest="0123456789abcdef")
    code, _, err = run_check(tmp_path, "budget_extracted.sp", capsys, sens=sens)
    assert code != 0 and "is stale" in err


def test_no_digest_fails(tmp_path, capsys):
    sens = tmp_path / "sens.csv"
    write_csv(sens, sens_rows(), "test")
    code, _, err = run_check(tmp_path, "budget_extracted.sp", capsys, sens=sens)
    assert code != 0 and "records no digest" in err


def digest_of(root):
    return input_digest(bench_schematics(root / "config.toml", "ac", root), root / "estimates.csv", CORNERS, root)


@pytest.fixture
def copied(tmp_path):
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    for name in ("budget_cells.sp", "budget_top.sp", "budget_ac.sp"):
        shutil.copy(CASES / name, tmp_path / "tests" / "cases" / name)
    shutil.copy(CASES / "budget_config.toml", tmp_path / "config.toml")
    shutil.copy(CASES / "budget_estimates.csv", tmp_path / "estimates.csv")
    return tmp_path


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("file, old, new", [
    ("tests/cases/budget_cells.sp", "* two amplifier stages", "* Two amplifier stages, said otherwise"),
    ("tests/cases/budget_cells.sp", "xre e gnd gnd res r=20", "xre   e gnd gnd res r=20 $ emitter"),
    ("tests/cases/budget_top.sp", "* top wiring", "* the top wiring"),
    ("estimates.csv", "# hand-written", "# hand-written and reworded"),
])
def test_a_changed_comment_keeps_the_digest(copied, file, old, new):
    before = digest_of(copied)
    edited(copied / file, old, new)
    assert digest_of(copied) == before


@pytest.mark.parametrize("file, old, new", [
    ("tests/cases/budget_cells.sp", "res r=20", "res r=21"),
    ("tests/cases/budget_top.sp", "vbt 0 core", "vbt vcc core"),
    ("estimates.csv", "outs,gnd,6", "outs,gnd,7"),
])
def test_a_changed_value_changes_the_digest(copied, file, old, new):
    before = digest_of(copied)
    edited(copied / file, old, new)
    assert digest_of(copied) != before


def test_corner_names_are_in_the_digest(copied):
    files = bench_schematics(copied / "config.toml", "ac", copied)
    assert input_digest(files, copied / "estimates.csv", ["tt", "ss_hot"], copied) != \
        input_digest(files, copied / "estimates.csv", ["tt", "ss_cold"], copied)


def test_digest_covers_the_included_top_wiring():
    assert [str(path) for path in bench_schematics(CONFIG, "ac")] == ["tests/cases/budget_cells.sp",
                                                                       "tests/cases/budget_top.sp"]


@pytest.mark.parametrize("table, words", [
    ("budget_estimates_twice.csv", "twice.csv:5: a second variable on outs of core (first at line 4)"),
    ("budget_estimates_pair_twice.csv", "pair_twice.csv:4: a second variable on in and outs of core (first at line 3)"),
])
def test_two_estimates_on_one_net_fail(table, words):
    with pytest.raises(NetlistError) as raised:
        read_estimates(CASES / table)
    assert words in str(raised.value)


def test_a_net_by_a_lower_name_fails(tmp_path):
    with pytest.raises(check.CheckError) as raised:
        report_of(tmp_path, "budget_extracted.sp", CASES / "budget_estimates_alias.csv")
    assert "net xa.out of core is outs at its highest level" in str(raised.value)


def test_the_estimates_table_of_the_core():
    estimates = {(estimate.cell, estimate.key): estimate for estimate in read_estimates(ROOT / "budget" / "estimates.csv")}
    assert estimates["core", "outs"].femtofarads == pytest.approx(16.0)
    assert estimates["core", "outr"].femtofarads == pytest.approx(16.0)
    assert estimates["core", "in__outs"].nets == ("in", "outs")
    assert estimates["core", "in__xtp.xs.sa"].femtofarads == pytest.approx(1.0)
    assert len([key for key in estimates if key[0] == "core"]) == 23


def test_each_cell_has_its_own_rows():
    estimates = {(estimate.cell, estimate.key): estimate.femtofarads
                 for estimate in read_estimates(ROOT / "budget" / "estimates.csv")}
    assert estimates["core", "xpa.ep"] == pytest.approx(38.0)
    assert estimates["core", "xpa.en"] == pytest.approx(42.0)
    for net in ("gatep", "gaten"):
        assert estimates["ocl", net] == pytest.approx(20.0)
    # each steering net carries four bottom plates of the integrating MIM units
    for net in ("vsteerp", "vsteern"):
        assert estimates["ocl", net] == pytest.approx(220.0)
    # the core and the ocl both load vsteerp, each with a row of its own
    assert estimates["core", "vsteerp"] == pytest.approx(6.0)


# The macro's extraction

def test_digest_covers_the_top_wires():
    assert "tests/cases/budget_wires.sp" in [str(path) for path in bench_schematics(MACRO_CONFIG, "ac")]


def test_a_shared_net_is_one_variable_read_whole_in_the_macro(tmp_path):
    report = macro_report(tmp_path, "budget_macro.sp")
    readings = {reading.name: reading for reading in report.readings}
    assert all(reading.cell == "rxfe" for reading in report.readings)
    outp = readings["cw_outp+xcore.outp"]
    assert outp.nets == ("outp",)
    assert (outp.estimate_ff, outp.extracted_ff, outp.bound_ff) == pytest.approx((10.0, 12.0, 16.0))
    # a quiet net counts all its capacitance: 9 fF to gnd, 3 to vcc and 2 to in
    assert readings["cw_vbt"].extracted_ff == pytest.approx(14.0)
    assert readings["xcore.in"].extracted_ff == pytest.approx(10.0)
    assert readings["xol_cw_g"].nets == ("xol_g",)
    assert readings["xol_cw_g"].extracted_ff == pytest.approx(21.0)
    assert report.over == []


def test_a_cell_load_is_held_to_its_share_of_the_bound(tmp_path):
    report = macro_report(tmp_path, "budget_macro.sp", {"core": CASES / "budget_over_ab.sp"})
    leaf = [reading for reading in report.readings if reading.cell == "core" and reading.name == "xcore.outp"]
    # the core's 5 fF of the 10 fF on outp gets half of the 16 fF bound
    assert len(leaf) == 1 and leaf[0].variable == "cw_outp+xcore.outp"
    assert leaf[0].bound_ff == pytest.approx(8.0)
    assert leaf[0].extracted_ff == pytest.approx(14.0) and leaf[0].over


def test_prediction_from_the_macro(tmp_path):
    # tt: in -0.02 * 2, outs 0.01 * 3, in/outs -0.2 * 0.5, outp -0.03 * 2, g -1.0 * 1, vbt -0.001 * 4
    report = macro_report(tmp_path, "budget_macro.sp")
    assert report.predicted["tt"] == pytest.approx(10.0 - 1.174, abs=1e-9)
    assert report.predicted["ss_hot"] == pytest.approx(8.0 - 1.166, abs=1e-9)
    # the macro's 12 fF on outp counts, not the core's 14 fF alone
    both = macro_report(tmp_path, "budget_macro.sp", {"core": CASES / "budget_over_ab.sp"})
    assert both.predicted == pytest.approx(report.predicted)


def test_the_macro_lists_its_unbudgeted_couplings(tmp_path, capsys):
    code, out, err = run_macro_check(tmp_path, "budget_macro.sp", capsys, netlist=None)
    assert code == 0, err
    assert "rxfe: coupling without a variable: xcore_xa_e/xcore_xb_e 0.3 fF" in out
    printed = figures(out)
    assert printed["bw_pred_tt_ghz"] == pytest.approx(8.826)
    assert printed["nets_over"] == 0


@pytest.mark.parametrize("macro, first, second", [("budget_macro_over_ab.sp", "xol_g", "outp"),
                                                  ("budget_macro_over_ba.sp", "outp", "xol_g")])
def test_every_top_net_over_its_bound_is_named(tmp_path, capsys, macro, first, second):
    code, out, err = run_macro_check(tmp_path, macro, capsys, netlist=None)
    assert code != 0
    over = [line for line in out.splitlines() if line.startswith("over its bound")]
    assert [line.split()[3] for line in over] == [second, first]
    assert all("in rxfe" in line for line in over)
    assert "outp over its bound in rxfe" in err and "xol_g over its bound in rxfe" in err


def test_an_inner_net_unnamed_in_the_macro_is_read_in_its_cell(tmp_path):
    report = macro_report(tmp_path, "budget_macro_missing_net.sp")
    assert "xol_cw_g" not in {reading.name for reading in report.readings}
    assert {reading.name for reading in report.readings} >= {"cw_outp+xcore.outp", "xcore.in", "cw_vbt"}
    # without a reading of its own the gate net keeps its estimate in the prediction
    full = macro_report(tmp_path, "budget_macro.sp")
    assert full.predicted["tt"] - report.predicted["tt"] == pytest.approx(-1.0 * (21.0 - 20.0), abs=1e-9)


@pytest.mark.parametrize("macro, words", [
    ("budget_macro_missing_top_net.sp", "net outs of xcore.outs (extracted name outs) is not in"),
    ("budget_macro_no_rxfe.sp", "holds no .subckt rxfe"),
    ("budget_macro_garbled.sp", "a capacitor reads 'Cname net net value', got 'c9 vbt vcc 3f 1f'"),
    ("no_such_macro.sp", "cannot read"),
])
def test_a_broken_macro_fails_clearly(tmp_path, capsys, macro, words):
    code, out, err = run_macro_check(tmp_path, macro, capsys)
    assert code != 0
    assert err.startswith("budget.check:") and words in err
    assert "nets_over" not in out


def test_sensitivities_of_other_variables_fail(tmp_path, capsys):
    # sens.csv of the bench without the top wires, dated today for the bench with them
    sens = write_sens(tmp_path / "sens.csv", config=MACRO_CONFIG)
    code, _, err = run_check(tmp_path, "budget_extracted.sp", capsys, sens=sens, **{"--config": MACRO_CONFIG})
    assert code != 0 and "has no sensitivity for cw_outp+xcore.outp" in err


def test_the_receivers_shared_nets():
    deck = check.bench_deck("signoff/rxfe.toml", "ac")
    variables = {variable.name: variable for variable in
                 check.one_per_net(deck.loads(read_estimates(ROOT / "budget" / "estimates.csv")))}
    # the core's row and the top wire on each output, and three loads on each steering line
    assert variables["cw_outp+xcore.outp"].femtofarads == pytest.approx(12.0)
    assert variables["cw_outp__outn+xcore.outp__outn"].nodes == ("outp", "outn")
    assert variables["cw_vsteerp+xcore.vsteerp+xol.vsteerp"].femtofarads == pytest.approx(6.0 + 220.0 + 14.0)
    assert variables["cw_vbt+xbias.vbt+xcore.vbt"].nodes == ("vbt", "0")
    assert variables["xcore.xpa.en"].femtofarads == pytest.approx(42.0)
    assert variables["xol.gatep"].nodes == ("xol.gatep", "0")
    assert len(variables) == 25
