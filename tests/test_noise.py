import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure import noise

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_shares_known_answer():
    result = noise.shares(noise.read(CASES / "noise_two_blocks.txt"))
    # 0.3 mV and 0.4 mV over 1 kohm
    assert result["irn_rf_ua"] == pytest.approx(0.3)
    assert result["irn_postamp_ua"] == pytest.approx(0.4)
    assert result["irn_sum_ua"] == pytest.approx(0.5)
    assert result["irn_sinks_ua"] == 0


def test_per_source_entries_are_not_counted_twice():
    devices = noise.device_totals(noise.read(CASES / "noise_two_blocks.txt"))
    assert sorted(devices) == ["n.xcore.xpa.xrlpa.nr1", "n.xcore.xtp.xs.xrfa.nr1"]


def test_unequal_blocks_in_both_orders(tmp_path):
    for rf, postamp in ((3e-4, 4e-4), (4e-4, 3e-4)):
        case = tmp_path / "noise.txt"
        case.write_text(
            f"onoise_total = {math.hypot(rf, postamp)}\n"
            f"onoise_total_n.xcore.xtp.xr.xrfb.nr1 = {rf}\n"
            f"onoise_total_n.xcore.xpa.xq1a.qnpn13g2 = {postamp}\n"
            "zt_ohm = 2000\n"
        )
        result = noise.shares(noise.read(case))
        assert result["irn_rf_ua"] == pytest.approx(rf / 2000 * 1e6)
        assert result["irn_postamp_ua"] == pytest.approx(postamp / 2000 * 1e6)


def test_extracted_core_is_one_share(tmp_path):
    case = tmp_path / "noise.txt"
    case.write_text("onoise_total = 5e-4\nonoise_total_n.xcore.x17.nr1 = 3e-4\n"
                    "onoise_total_n.xol.xm1.nsg13_lv_nmos = 4e-4\nzt_ohm = 1000\n")
    result = noise.shares(noise.read(case))
    assert result["irn_core_ua"] == pytest.approx(0.3)
    assert result["irn_ocl_ua"] == pytest.approx(0.4)
    assert result["irn_rf_ua"] == 0


def test_total_that_does_not_add_up_fails(tmp_path):
    case = tmp_path / "noise.txt"
    case.write_text("onoise_total = 1e-3\nonoise_total_rpd = 5e-4\nzt_ohm = 1000\n")
    with pytest.raises(noise.NoiseError):
        noise.shares(noise.read(case))


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-3\n", "onoise_total = 1e-3\nzt_ohm = 1000\nnot a line\n"])
def test_garbled_summary_fails(tmp_path, text):
    case = tmp_path / "noise.txt"
    case.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.shares(noise.read(case))


def test_missing_summary_exits_nonzero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no noise summary" in run.stderr
