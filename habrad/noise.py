# ============================================================================
# noise.py    Decision noise from a .noise spectrum
# ============================================================================

import math

import numpy as np


class NoiseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def _checked(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("a spectrum needs matching frequency and density vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the spectrum's frequencies must rise from above zero")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    return frequency, density


def _power(frequency, density, low, high):
    """Frequencies and V^2/Hz inside [low, high], on a log-spaced grid."""
    frequency, density = _checked(frequency, density)
    if not (frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"the band {low:g} to {high:g} Hz lies outside the "
                         f"spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    grid = np.geomspace(low, min(high, frequency[-1]), 4000)
    # density is interpolated in log-log, where .noise spectra are smooth
    floor = np.maximum(density, 1e-300)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(floor)))
    return grid, power


def band_rms(frequency, density, low, high):
    """RMS of a density in V/sqrt(Hz) over the band from low to high."""
    grid, power = _power(frequency, density, low, high)
    return math.sqrt(np.trapezoid(power, grid))


def band_integral(frequency, magnitude, low, high):
    """Integral of |H|^2 over the band, for the transfer of a source."""
    grid, power = _power(frequency, magnitude, low, high)
    return float(np.trapezoid(power, grid))


def correlation(frequency, density, low, high, lag):
    """Correlation coefficient of the band's noise at two times lag apart."""
    grid, power = _power(frequency, density, low, high)
    total = np.trapezoid(power, grid)
    return float(np.trapezoid(power * np.cos(2 * math.pi * grid * lag), grid) / total)


# ----------------------------------------------------------------------------
# Majority of several strobes
# ----------------------------------------------------------------------------

def majority_gain(votes, correlations=None, samples=400_000, seed=1):
    """Factor by which a majority of strobes narrows a decision's noise.

    The votes see Gaussian noise whose correlation between strobes k apart
    is correlations[k] (none for independent votes). The factor is the slope
    of the probability of a high majority at the threshold over that of a
    single strobe, so that the majority acts as one decision with its noise
    divided by the factor. Independent votes give exactly
    votes * C(votes - 1, (votes - 1) / 2) / 2**(votes - 1).
    """
    if votes < 1 or votes % 2 == 0:
        raise NoiseError(f"a majority needs an odd count of strobes, not {votes}")
    if votes == 1:
        return 1.0
    if correlations is None:
        return votes * math.comb(votes - 1, (votes - 1) // 2) / 2 ** (votes - 1)
    correlations = np.asarray(correlations, dtype=float)
    if len(correlations) < votes or correlations[0] != 1.0:
        raise NoiseError("correlations must start at 1 and cover every lag")
    lags = np.abs(np.subtract.outer(np.arange(votes), np.arange(votes)))
    try:
        factor = np.linalg.cholesky(correlations[lags])
    except np.linalg.LinAlgError:
        raise NoiseError("the correlations are not a valid covariance") from None

    # Slope by a central difference about the threshold on one fixed draw
    generator = np.random.default_rng(seed)
    noise = generator.standard_normal((samples, votes)) @ factor.T
    step = 0.05
    above = ((noise + step) > 0).sum(axis=1) > votes // 2
    below = ((noise - step) > 0).sum(axis=1) > votes // 2
    slope = (above.mean() - below.mean()) / (2 * step)
    return float(slope * math.sqrt(2 * math.pi))


def decision_noise(frequency, density, low, high, votes, spacing):
    """RMS noise of one decision made by a majority of strobes spacing apart."""
    rms = band_rms(frequency, density, low, high)
    correlations = [correlation(frequency, density, low, high, lag * spacing)
                    for lag in range(votes)]
    return rms / majority_gain(votes, correlations)
