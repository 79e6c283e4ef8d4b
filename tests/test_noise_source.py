import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from measure.noise_source import NoiseSourceError, samples, sigma, write

CASES = Path(__file__).resolve().parent / "cases"
DENSITY = 17e-12


def interpolated(values, step_ps):
    """Linear interpolation on a 1 ps grid, as ngspice's filesource and trnoise do between samples."""
    grid = np.arange(0, (len(values) - 1) * step_ps, 1.0)
    return np.interp(grid, np.arange(len(values)) * step_ps, values)


def band_density(values, low, high):
    freq, power = welch(values, fs=1e12, nperseg=4096)
    band = (freq >= low) & (freq <= high)
    return float(np.sqrt(power[band].mean()))


def test_sigma_known_answer():
    # 17 pA/rtHz sampled every 2 ps: 17e-12 / sqrt(4e-12)
    assert sigma(DENSITY, 2.0) == pytest.approx(8.5e-6)
    assert sigma(DENSITY, 8.0) == pytest.approx(4.25e-6)


@pytest.mark.parametrize("step_ps", [2.0, 5.0])
def test_density_below_the_sample_rate(step_ps):
    values = interpolated(samples(DENSITY, step_ps, 200_000, seed=3), step_ps)
    assert band_density(values, 1e9, 0.1e12 / step_ps) == pytest.approx(DENSITY, rel=0.05)


def test_fixed_seed_repeats():
    assert np.array_equal(samples(DENSITY, 2.0, 1000, seed=5), samples(DENSITY, 2.0, 1000, seed=5))
    assert not np.array_equal(samples(DENSITY, 2.0, 1000, seed=5), samples(DENSITY, 2.0, 1000, seed=6))


def test_file_is_zero_before_the_start(tmp_path):
    path = tmp_path / "noise.txt"
    count = write(path, DENSITY, 2.0, 200.0, 220.0, seed=1)
    rows = [line.split() for line in path.read_text().splitlines()]
    assert count == len(rows) == 12
    assert rows[0] == ["0", "0"] and rows[1] == ["200.000e-12", "0"]
    assert [float(time) * 1e12 for time, _ in rows[2:]] == pytest.approx(np.arange(202.0, 221.0, 2.0))
    assert all(float(value) != 0 for _, value in rows[2:])


@pytest.mark.parametrize("density, step_ps, words", [(-1e-12, 2.0, "density"), (float("nan"), 2.0, "density"),
                                                     (DENSITY, 0.0, "step")])
def test_bad_density_or_step(density, step_ps, words):
    with pytest.raises(NoiseSourceError, match=words):
        sigma(density, step_ps)


def test_bad_window(tmp_path):
    with pytest.raises(NoiseSourceError, match="noise from"):
        write(tmp_path / "noise.txt", DENSITY, 2.0, 300.0, 200.0, seed=1)


def test_density_through_ngspice(tmp_path):
    write(tmp_path / "noise.txt", DENSITY, 2.0, 0.0, 100_100.0, seed=9)
    deck = (CASES / "model_records_filesource.sp").read_text().replace("NOISE_FILE", str(tmp_path / "noise.txt"))
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    volts = np.loadtxt(tmp_path / "out.txt")[:, 1]
    assert band_density(volts, 1e9, 20e9) == pytest.approx(DENSITY, rel=0.08)
