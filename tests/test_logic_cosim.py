import subprocess
from pathlib import Path

import pytest

from spice.run import SpiceError, figure_of, missing_cosim_models, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MISMATCH = "mismatched XSPICE/co-simulator input counts"


def cosim(folder, model="los_ctrl_cosim"):
    """The d_cosim deck in folder, with the wrapper compiled as the Makefile does."""
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "los_ctrl_cosim"),
                    str(ROOT / "rtl/los_ctrl_cosim.sv"), str(ROOT / "rtl/los_ctrl.sv")], check=True)
    text = (CASES / "los_ctrl_cosim.sp").read_text()
    return run_deck(folder, text.replace('sim_args=["los_ctrl_cosim"]', f'sim_args=["{model}"]'), folder)


def test_los_stays_set_through_reset_and_the_count(tmp_path):
    output = cosim(tmp_path)
    assert MISMATCH not in output
    for name in ("los_reset_v", "los_held_v", "sq_held_v"):
        assert figure_of(output, name, tmp_path / "run.log") > 1.1


def test_a_model_that_is_not_there_stops_the_run(tmp_path):
    with pytest.raises(SpiceError, match="no_such_model"):
        cosim(tmp_path, "no_such_model")
    assert not (tmp_path / "run.log").exists()


def test_a_model_named_without_its_file_is_found_in_the_text(tmp_path):
    (tmp_path / "here").write_text("")
    deck = ('.model a d_cosim simulation="ivlng" sim_args=["here"]\n'
            '.model b d_cosim simulation="ivlng" sim_args=["gone"]\n'
            '.model c d_cosim simulation="ivlng"\n')
    assert missing_cosim_models(deck, tmp_path) == ["gone", '.model c d_cosim simulation="ivlng"']
