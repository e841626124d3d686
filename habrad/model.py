# ============================================================================
# model.py    Python mirror of the detector unit model
# ============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_Q = 8.617333262e-5    # V/K
CYCLE_POINTS     = 32
MID_CODE         = 32
BITS             = 6


class ModelError(ValueError):
    pass


@dataclass
class Unit:
    """Model card of one corner, the parameters of detector_unit.va."""

    vb:          float
    vt:          float
    slope:       float
    ispec:       float
    theta:       float
    rl:          float
    common:      float
    gain:        float
    swing:       float
    sharpness:   float
    lsb:         float
    centre_step: float
    temp:        float
    rsource:     float = 50.0
    cl:          float = 0.67e-12
    vzero:       float = 0.4

    def check(self):
        for name, value in vars(self).items():
            if not np.isfinite(value):
                raise ModelError(f"model parameter {name} is {value}")
        for name in ("slope", "ispec", "rl", "gain", "swing", "sharpness",
                     "rsource"):
            if not getattr(self, name) > 0:
                raise ModelError(f"model parameter {name} must be positive, "
                                 f"not {getattr(self, name)}")
        if self.theta < 0 or self.lsb < 0:
            raise ModelError("theta and lsb must not be negative")
        return self


# ----------------------------------------------------------------------------
# Unit equations
# ----------------------------------------------------------------------------

def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def drain(gate, vt, slope, ispec, theta, ut):
    """EKV drain current, square law in strong inversion."""
    x = (np.asarray(gate, dtype=float) - vt) / (2 * slope * ut)
    with np.errstate(over="ignore"):
        f = np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))
    return ispec * f * f / (1 + theta * 2 * slope * ut * f)


def amplitude(dbm, coupling, rsource=50.0):
    """Gate amplitude for an available power in dBm at RFIN."""
    watts = 1e-3 * np.power(10.0, np.maximum(np.asarray(dbm, float), -200)
                            / 10)
    return coupling * 2 * np.sqrt(2 * rsource * watts)


def excess_current(unit, swing_amplitude):
    """Mean drain current over one carrier cycle, less the replica's."""
    ut = thermal_voltage(unit.temp)
    args = (unit.vt, unit.slope, unit.ispec, unit.theta, ut)
    phase = np.pi * (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS
    gate = unit.vb + np.multiply.outer(np.asarray(swing_amplitude, float),
                                       np.cos(phase))
    return drain(gate, *args).mean(axis=-1) - drain(unit.vb, *args)


def trim(unit, code, centre):
    return unit.lsb * (np.asarray(code) - MID_CODE) + unit.centre_step * centre


def limited(unit, response):
    """Amplifier output limit, VOUT-VZERO below the top of the swing."""
    top = max(unit.swing - unit.vzero, 1e-3)
    positive = np.maximum(response, 0) / top
    return response * np.power(1 + np.power(positive, unit.sharpness),
                               -1 / unit.sharpness)


def response(unit, dbm, coupling, offset=0.0, code=MID_CODE, centre=0):
    """VOUT-VZERO of one unit at an input power in dBm."""
    outputs = unit.rl * excess_current(unit, amplitude(dbm, coupling,
                                                       unit.rsource))
    return limited(unit, unit.gain * outputs + offset + trim(unit, code,
                                                             centre))


# ----------------------------------------------------------------------------
# Calibration on the model
# ----------------------------------------------------------------------------

def search_code(offset, threshold, levels, centre_step):
    """Six-bit search of the calibration logic, then the centre bit.

    levels holds the trim DAC's output at each code, referred to VOUT.
    The trial bit is cleared when VOUT-VZERO lies above the comparator's
    threshold. Returns the code and the residual with the centre bit set.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (1 << BITS,) or not np.all(np.isfinite(levels)):
        raise ModelError("the trim DAC table needs 64 finite levels")
    code = MID_CODE
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if offset + levels[trial] > threshold:
            trial &= ~(1 << bit)
        code = trial
    return code, float(offset + levels[code] + centre_step)


def search(unit, offset, threshold):
    """The search on the model card's own trim DAC."""
    levels = trim(unit, np.arange(1 << BITS), 0)
    return search_code(offset, threshold, levels, unit.centre_step)


def offset_for(unit, residual, code):
    """Untrimmed offset that leaves a given residual at code, centre set."""
    return residual - float(trim(unit, code, 1))


# ----------------------------------------------------------------------------
# Fits to block simulations
# ----------------------------------------------------------------------------

def fit_drain(gate, current, temp):
    """vt, slope, ispec and theta from a DC sweep of the drain current.

    The error is relative to the current plus 2 % of its largest value, so
    the strong-inversion curvature and the subthreshold tail both count.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.shape != current.shape or gate.size < 8:
        raise ModelError("the drain sweep needs at least 8 matching points")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ModelError("the drain sweep holds NaN or infinite values")
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(current) <= 0):
        raise ModelError("the drain current does not rise with the gate")
    ut = thermal_voltage(temp)
    floor = 0.02 * current.max()

    def error(p):
        vt, slope, log_ispec, theta = p
        model = drain(gate, vt, slope, np.exp(log_ispec), theta, ut)
        return (model - current) / (current + floor)

    # start from the square law through the two top points
    top = np.sqrt(current[-1]), np.sqrt(current[-2])
    beta = ((top[0] - top[1]) / (gate[-1] - gate[-2])) ** 2
    vt = gate[-1] - top[0] / np.sqrt(beta)
    start = (vt, 1.3, np.log(beta * (2 * 1.3 * ut) ** 2), 0.1)
    solution = least_squares(error, start, method="trf",
                             bounds=([gate.min() - 1, 1.0, -40, 0],
                                     [gate.max() + 1, 3.0, 0, 10]),
                             xtol=1e-12, ftol=1e-12, gtol=1e-12,
                             max_nfev=5000)
    if not solution.success:
        raise ModelError(f"the drain fit did not converge: "
                         f"{solution.message}")
    vt, slope, log_ispec, theta = solution.x
    return {"vt": float(vt), "slope": float(slope),
            "ispec": float(np.exp(log_ispec)), "theta": float(theta),
            "fit_error": float(np.max(np.abs(error(solution.x))))}


def fit_chain(current, outputs, responses, vzero=0.4):
    """rl, gain, swing and sharpness from a current injected into OUTN.

    current is the injected DC current, outputs OUTP-OUTN and responses
    VOUT-VZERO, all measured from the point with no injection.
    """
    current = np.asarray(current, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    responses = np.asarray(responses, dtype=float)
    if not (current.shape == outputs.shape == responses.shape) \
            or current.size < 8:
        raise ModelError("the chain sweep needs at least 8 matching points")
    for values in (current, outputs, responses):
        if not np.all(np.isfinite(values)):
            raise ModelError("the chain sweep holds NaN or infinite values")
    if np.any(np.diff(current) <= 0) or current[0] != 0:
        raise ModelError("the injected current must rise from zero")

    # small-signal part from the first tenth of the swing
    small = responses < 0.1 * responses.max()
    if np.count_nonzero(small) < 3:
        raise ModelError("the chain sweep has too few small-signal points")
    rl = float(np.polyfit(current[small], outputs[small], 1)[0])
    gain = float(np.polyfit(outputs[small], responses[small], 1)[0])
    if not (rl > 0 and gain > 0):
        raise ModelError(f"the chain gives rl {rl:.4g} and gain {gain:.4g}")

    # limit of the linear response, fitted over the whole sweep
    linear = gain * outputs

    def error(p):
        top, sharpness = p
        model = linear * np.power(1 + np.power(np.maximum(linear, 0) / top,
                                               sharpness), -1 / sharpness)
        return model - responses

    top = float(responses.max())
    solution = least_squares(error, (top, 4.0),
                             bounds=([0.5 * top, 1.0], [2 * top, 40.0]),
                             xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not solution.success:
        raise ModelError(f"the swing fit did not converge: "
                         f"{solution.message}")
    top, sharpness = solution.x
    return {"rl": rl, "gain": gain, "swing": float(top + vzero),
            "sharpness": float(sharpness),
            "fit_error": float(np.max(np.abs(error(solution.x))))}
