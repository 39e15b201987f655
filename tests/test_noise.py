# ----------------------------------------------------------------------------
# test_noise.py    Known-answer tests of the noise estimate
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402

FIGURES = {"temp_k": 300.0, "degeneration_ohm": 400e3, "rs_ohm": 7.4e3}


# ============================================================================
# Integration
# ============================================================================

def test_flat_density_gives_density_times_root_bandwidth():
    frequency = np.logspace(0, 8, 81)
    density = np.full_like(frequency, 100e-9)
    power = noise.band_power(frequency, density, 1.0, 1e6)
    assert math.sqrt(power) == pytest.approx(100e-9 * math.sqrt(1e6 - 1.0), rel=1e-6)


def test_flicker_density_gives_logarithm():
    frequency = np.logspace(0, 8, 81)
    density = 1e-6 / np.sqrt(frequency)
    power = noise.band_power(frequency, density, 10.0, 1e5)
    assert power == pytest.approx(1e-12 * math.log(1e4), rel=1e-4)


def test_window_sets_the_band_and_dac_share_adds_in_power():
    frequency = np.logspace(0, 8, 81)
    density = np.full_like(frequency, 100e-9)
    result = noise.estimate(frequency, density, FIGURES, window=0.5e-6, units=0, low=1.0)
    assert result["noise_rail_mv"] == pytest.approx(0.1, rel=1e-5)
    assert result["noise_dac_mv"] == 0.0

    with_dac = noise.estimate(frequency, density, FIGURES, window=0.5e-6, units=33, low=1.0)
    dac = math.sqrt(33 * 4 * noise.BOLTZMANN * 300.0 / 400e3 * 7.4e3 ** 2 * 1.8 ** 2 * (1e6 - 1.0))
    assert with_dac["noise_dac_mv"] == pytest.approx(dac * 1e3, rel=1e-6)
    assert with_dac["noise_rail_mv"] == pytest.approx(math.hypot(0.1, dac * 1e3), rel=1e-5)
    assert with_dac["noise_rail_3sigma_mv"] == pytest.approx(3 * with_dac["noise_rail_mv"])


def test_band_outside_the_spectrum_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(noise.NoiseError):
        noise.band_power(frequency, np.ones_like(frequency), 1.0, 1e7)


# ============================================================================
# Inputs
# ============================================================================

def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n 1 2e-7 1e-3\n 10 nan 1e-3\n")
    with pytest.raises(noise.NoiseError):
        noise.load_spectrum(str(path))


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("rs_ohm = 7400\ntemp_k = 300\n")
    with pytest.raises(noise.NoiseError):
        noise.load_figures(str(path), ["rs_ohm", "degeneration_ohm"])
