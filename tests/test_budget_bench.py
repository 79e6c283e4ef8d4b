from pathlib import Path

import pytest

from budget import bench
from spice.run import SpiceError
from test_budget_check import (BOUNDS, CONFIG, ESTIMATES, LIMITS, MACRO_BOUNDS, MACRO_CONFIG, MACRO_SLOPES,
                               write_sens)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_no_change_predicted_against_a_large_loss():
    # 9 % of BW0 lost and none predicted: 60 % of the budgeted 15 %, though the bandwidth is off by under 10 %
    errors = bench.figures(10.0, 9.1, 10.0)
    assert errors["delta_err_pct"] == pytest.approx(60.0)
    assert errors["pred_err_pct"] == pytest.approx(0.9 / 9.1 * 100)
    assert bench.figures(10.0, 8.2, 10.0)["delta_err_pct"] == pytest.approx(120.0)


def test_a_good_prediction_of_a_small_change():
    assert bench.figures(10.0, 9.8, 9.79)["delta_err_pct"] == pytest.approx(0.01 / 1.5 * 100)
    # a better layout must not blow the figure up as the change nears zero
    assert bench.figures(10.0, 9.999, 10.0)["delta_err_pct"] == pytest.approx(0.001 / 1.5 * 100)


@pytest.mark.parametrize("predicted, expected", [(8.8, 40.0), (10.6, 80.0)])
def test_a_doubled_or_reversed_change_is_caught(predicted, expected):
    # a real change of -0.6 GHz, predicted twice over or with its sign swapped
    assert bench.figures(10.0, 9.4, predicted)["delta_err_pct"] == pytest.approx(expected)


class Simulator:
    def __init__(self, results):
        self.results = results
        self.decks = {}

    def __call__(self, job):
        folder, text, _, figure = job
        assert figure == "bw_ghz"
        self.decks[folder.name] = text
        result = self.results[folder.name]
        if isinstance(result, Exception):
            raise result
        return result


def run_bench(tmp_path, capsys, results, netlist="budget_extracted.sp", extracted=None, environment=None,
              config=CONFIG):
    simulator = Simulator(results)
    given = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(CASES / "budget_header.spice"),
             "SIGNOFF_NETLIST": str(CASES / netlist), "SIGNOFF_DIR": str(tmp_path / "run")}
    given.update(environment or {})
    if config == MACRO_CONFIG:
        bounds, sens = MACRO_BOUNDS, write_sens(tmp_path / "sens.csv", config=config, slopes=MACRO_SLOPES)
    else:
        bounds, sens = BOUNDS, write_sens(tmp_path / "sens.csv")
    arguments = ["--config", config, "--limits", LIMITS, "--estimates", ESTIMATES, "--bounds", bounds,
                 "--sens", str(sens),
                 "--extracted", str(extracted or tmp_path / "no_extraction.spice")]
    code = bench.main(arguments, given, simulator)
    out, err = capsys.readouterr()
    printed = {name: float(value) for name, _, value in (line.partition(" = ") for line in out.splitlines())}
    return code, printed, err, simulator.decks


def test_bench_prints_its_figures(tmp_path, capsys):
    code, printed, err, _ = run_bench(tmp_path, capsys, {"schematic": 10.0, "extracted": 9.8})
    assert code == 0, err
    # budget_extracted.sp predicts -0.11 GHz at tt
    assert printed == pytest.approx({"bw0_ghz": 10.0, "bw_sim_ghz": 9.8, "bw_pred_ghz": 9.89,
                                     "pred_err_pct": 0.09 / 9.8 * 100, "delta_err_pct": 0.09 / 1.5 * 100,
                                     "nets_over": 0, "input_couplings": 0}, rel=1e-3)


def test_the_two_decks(tmp_path, capsys):
    code, _, err, decks = run_bench(tmp_path, capsys, {"schematic": 10.0, "extracted": 9.8})
    assert code == 0, err
    schematic, extracted = decks["schematic"].split("\n"), decks["extracted"].split("\n")
    assert "cestimate1 in 0 8.000000000e-15" in schematic
    assert "cestimate4 xcore.xa.e 0 4.000000000e-15" in schematic
    assert "cestimate3 in outs 1.000000000e-15" in schematic
    assert not any(line.startswith("cestimate") for line in extracted)
    assert f".include {CASES / 'budget_extracted.sp'}" in extracted
    assert f".include {CASES / 'budget_header.spice'}" in schematic and f".include {CASES / 'budget_header.spice'}" in extracted
    for deck in (schematic, extracted):
        assert deck[deck.index(".control") + 1] == "set num_threads=1"
        assert f".include {ROOT / 'tests/cases/budget_top.sp'}" in deck


def test_the_extraction_on_disk_when_signoff_gives_the_schematic(tmp_path, capsys):
    code, printed, err, decks = run_bench(tmp_path, capsys, {"schematic": 10.0, "extracted": 9.8},
                                          netlist="budget_cells.sp", extracted=CASES / "budget_extracted.sp")
    assert code == 0, err
    assert printed["bw_pred_ghz"] == pytest.approx(9.89)
    assert f".include {CASES / 'budget_extracted.sp'}" in decks["extracted"].split("\n")


def test_no_extraction_at_all_fails(tmp_path, capsys):
    code, printed, err, _ = run_bench(tmp_path, capsys, {"schematic": 10.0, "extracted": 9.8}, netlist="budget_cells.sp")
    assert code != 0 and printed == {}
    assert "holds the schematic of core" in err


def test_a_failed_simulation_fails_the_bench(tmp_path, capsys):
    code, printed, err, _ = run_bench(tmp_path, capsys, {"schematic": 10.0, "extracted": SpiceError("ngspice exited with 1")})
    assert code != 0 and printed == {}
    assert "ngspice exited with 1" in err


def test_missing_environment_fails(tmp_path, capsys):
    code, _, err, _ = run_bench(tmp_path, capsys, {}, environment={"SIGNOFF_HEADER": ""})
    assert code != 0 and "signoff set no SIGNOFF_HEADER" in err


def test_nets_over_their_bounds_are_counted(tmp_path, capsys):
    code, printed, err, _ = run_bench(tmp_path, capsys, {"schematic": 10.0, "extracted": 9.5}, netlist="budget_over_ab.sp")
    assert code == 0, err
    assert printed["nets_over"] == 2
    assert "over its bound: in" in err and "over its bound: outp" in err


def test_a_coupling_on_the_input_is_counted(tmp_path, capsys):
    code, printed, err, _ = run_bench(tmp_path, capsys, {"schematic": 10.0, "extracted": 9.8},
                                      netlist="budget_input_coupling.sp")
    assert code == 0, err
    assert printed["input_couplings"] == 1
    assert "unbudgeted coupling on the input: in/xb_e 0.3 fF" in err


def test_the_top_wires_stay_in_both_decks(tmp_path, capsys):
    code, printed, err, decks = run_bench(tmp_path, capsys, {"schematic": 10.0, "extracted": 9.8}, config=MACRO_CONFIG)
    assert code == 0, err
    schematic, extracted = decks["schematic"].split("\n"), decks["extracted"].split("\n")
    wires = f".include {ROOT / 'tests/cases/budget_wires.sp'}"
    assert wires in schematic and wires in extracted
    assert "cestimate5 outp 0 5.000000000e-15" in schematic
    assert not any(line.startswith("cestimate") for line in extracted)
    # outp reads the core's extracted 5 fF and the wire's estimated 5 fF, its whole estimate, so the
    # prediction moves as without the wires
    assert printed["bw_pred_ghz"] == pytest.approx(9.89)
