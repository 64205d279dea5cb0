"""Input noise density: its integral over a band and a white plus flicker fit."""

import math

import numpy as np


def _inside(frequencies, density, low, high):
    frequencies = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise ValueError("need matching frequency and density arrays")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("density must be finite and not negative")
    if not low < high:
        raise ValueError("band edges out of order")
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:g} to {high:g} Hz is not inside the table")
    return frequencies, density


def integrate_rms(frequencies, density, low, high):
    """rms over low..high of a density given in units per sqrt(Hz).

    The power density is taken as a power law between neighbouring points,
    which is exact for white and 1/f sections and close to what a
    simulator's own integration gives on a log grid."""
    frequencies, density = _inside(frequencies, density, low, high)
    power = density ** 2
    grid = np.concatenate(([low], frequencies[(frequencies > low) & (frequencies < high)], [high]))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(power, 1e-300))))
    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def fit_white_flicker(frequencies, density, low, high):
    """in_white and f_corner of density^2 = in_white (1 + f_corner / f),
    fitted over low..high with every point weighted by its own size."""
    frequencies, density = _inside(frequencies, density, low, high)
    keep = (frequencies >= low) & (frequencies <= high)
    if keep.sum() < 3:
        raise ValueError("fewer than three points in the band")
    power = density[keep] ** 2
    basis = np.column_stack((np.ones(keep.sum()), 1 / frequencies[keep])) / power[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones(keep.sum()), rcond=None)[0]
    if white <= 0 or flicker < 0:
        raise ValueError(f"fit gives no white and flicker split (white {white:g}, flicker {flicker:g})")
    return white, flicker / white
