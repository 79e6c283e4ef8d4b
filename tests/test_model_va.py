import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = {"zt": 1000.0, "f0": 10e9, "q": 0.7, "fl": 0.2e6, "loopgain": 1000.0, "vos": 2e-3, "irn": 15e-12,
              "vlim": 0.4, "vin": 0.85, "rin": 1.0, "vcm": 1.2, "rout": 1.0, "idd": 14e-3}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "rxfe.osdi"
    bench.compile_model(ROOT / "model" / "rxfe.va", osdi)
    card = folder / "card.inc"
    card.write_text(bench.model_card(PARAMETERS, "test") + ".param vdd=2.5\n")
    (folder / "init").mkdir()
    (folder / "init" / ".spiceinit").write_text("set num_threads=1\n")
    outputs = {}
    for name in ("ac", "swing"):
        text = bench.deck(ROOT / bench.DECKS[name], [f".include {card}", "nrxfe in outp outn vcc 0 rxfe_fit"],
                          "model test", osdi)
        outputs[name] = bench.simulate((folder / name, text, folder / "init"))
    return folder, outputs


def test_response_follows_the_equations(runs):
    folder, outputs = runs
    freq, response = fit.read_response(folder / "ac" / "response.txt")
    band = (freq >= 10e3) & (freq <= 30e9)
    forward = fit.two_pole(freq, PARAMETERS["f0"], PARAMETERS["q"])
    loopgain = PARAMETERS["loopgain"]
    zero = PARAMETERS["fl"] / math.sqrt((1 + loopgain) ** 2 - 2)
    loop = loopgain * forward / (1 + 1j * freq / zero)
    load = 1 / (1 + 2j * math.pi * freq * PARAMETERS["rout"] * 50e-15)
    expected = PARAMETERS["zt"] * forward * fit.input_network(freq, 150e-15, 25, PARAMETERS["rin"]) * load / (1 + loop)
    assert np.allclose(response[band], expected[band], rtol=1e-3, atol=0)


def test_loop_sets_the_low_corner_and_the_offset(runs):
    _, outputs = runs
    figures = bench.figures_of(outputs["ac"], ["f_low_mhz", "ocl_gain_db", "vod_op_mv", "idd_ma", "in_v"], "ac")
    assert figures["f_low_mhz"] == pytest.approx(0.2, rel=0.02)
    assert figures["ocl_gain_db"] == pytest.approx(20 * math.log10(1001), abs=0.05)
    # the loop keeps vos and 1/(1 + T0) of zt times the 10 uA mean
    assert figures["vod_op_mv"] == pytest.approx((1000 * 2 + 1000 * 10e-3) / 1001, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(14, rel=1e-6)
    assert figures["in_v"] == pytest.approx(0.85 + 10e-6, rel=1e-6)


def test_output_limits(runs):
    _, outputs = runs
    swing = bench.figures_of(outputs["swing"], ["swing_v"], "swing")["swing_v"]
    assert swing == pytest.approx(0.4 * math.tanh(1000 * 0.5e-3 / 0.4), rel=0.01)
