import subprocess
from pathlib import Path

from spice.run import figure_of, run_deck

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


def test_a_model_that_is_not_there_shows_the_warning(tmp_path):
    output = cosim(tmp_path, "no_such_model")
    assert MISMATCH in output
    assert "los_held_v = 0\n" in output
