#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    Rail-referred comparator noise over one decision
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
RAIL_OVER_TAP = 9 / 5


class NoiseError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def load_spectrum(path):
    """Frequency and rail-referred input noise density from the deck's wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3 or lines[0][:2] != ["frequency", "inoise_spectrum"]:
        raise NoiseError(f"{path}: not a noise spectrum written with vector names")
    try:
        table = np.array([[float(field) for field in line[:2]] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise NoiseError(f"{path}: a density is not finite and positive")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    return table[:, 0], table[:, 1]


def load_figures(path, names):
    """The figures that the deck printed as 'name = number'."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise NoiseError(f"{path}: {name} printed {len(found)} times, once expected")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise NoiseError(f"{path}: {name} = {found[0]} is not a number") from error
    return figures


# ============================================================================
# Integration
# ============================================================================

def band_power(frequency, density, low, high):
    """Integral of density squared from low to high, log-interpolated."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    grid = np.logspace(math.log10(low), math.log10(high), 4000)
    log_density = np.interp(np.log(grid), np.log(frequency), np.log(density))
    return float(np.trapezoid(np.exp(2 * log_density), grid))


def estimate(frequency, density, figures, window, units, low):
    """Comparator and DAC noise at the rail, rms in mV, over one decision."""
    high = 1 / (2 * window)
    comparator = band_power(frequency, density, low, high)

    # each unit on refin adds its degeneration's thermal current through RS
    unit_current = 4 * BOLTZMANN * figures["temp_k"] / figures["degeneration_ohm"]
    dac_density = units * unit_current * figures["rs_ohm"] ** 2 * RAIL_OVER_TAP ** 2
    dac = dac_density * (high - low)

    return {
        "noise_comparator_mv": math.sqrt(comparator) * 1e3,
        "noise_dac_mv": math.sqrt(dac) * 1e3,
        "noise_rail_mv": math.sqrt(comparator + dac) * 1e3,
        "noise_rail_3sigma_mv": 3 * math.sqrt(comparator + dac) * 1e3,
    }


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the noise estimate from the noise deck's run.")
    parser.add_argument("--window", type=float, required=True, help="decision time in s")
    parser.add_argument("--units", type=float, required=True, help="DAC units on refin")
    parser.add_argument("--low", type=float, default=1.0, help="lowest frequency in Hz")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequency, density = load_spectrum(os.path.join(folder, "noise.dat"))
        figures = load_figures(os.path.join(folder, "run.log"),
                               ["rs_ohm", "degeneration_ohm", "temp_k", "ok_level"])
        if not 0.1 < figures["ok_level"] < 0.9:
            raise NoiseError(f"the comparator output sits at {figures['ok_level']:.3f} of avdd, "
                             "outside its linear range")
        results = estimate(frequency, density, figures, options.window, options.units, options.low)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
