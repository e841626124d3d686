# ============================================================================
# sparams.py    Port reflection from transient waveforms
# ============================================================================

import math
from typing import NamedTuple

import numpy as np
import skrf

Z0 = 50.0
PER_PERIOD = 64    # fewest resampled points per period


class PassivityError(ValueError):
    pass


class Reflection(NamedTuple):
    frequency: float
    z: complex
    s11: complex
    s11_db: float
    network: skrf.Network


def phasor(time, values, frequency, start, periods, points):
    """Complex amplitude at frequency over whole periods from start.

    The waveform is resampled onto a uniform grid and a single DFT bin is
    taken, which rejects DC and every harmonic over whole periods.
    """
    grid = start + np.arange(points) * (periods / frequency / points)
    samples = np.interp(grid, time, values)
    turn = np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * np.mean(samples * turn)


def reflection(time, v, i, frequency, periods, source_current=True):
    """S11 of the load seen by a 50 ohm port from v(rfin) and the port current.

    By default i is ngspice's current of the port source, which flows into
    its + terminal, so the load current is -i. Pass source_current=False
    when i already flows into the load. A result with |S11| > 1 cannot come
    from the passive core and raises PassivityError.
    """
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if not (time.ndim == v.ndim == i.ndim == 1
            and time.size == v.size == i.size):
        raise ValueError("time, v and i must be 1-D arrays of equal length")
    for name, values in (("time", time), ("v", v), ("i", i)):
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} is empty or holds NaN")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    frequency = float(frequency)
    if not frequency > 0 or int(periods) != periods or periods < 1:
        raise ValueError(f"bad frequency {frequency} Hz or period count "
                         f"{periods}")
    periods = int(periods)

    # last whole periods
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise ValueError(f"transient of {time[-1] - time[0]:.4g} s is "
                         f"shorter than {periods} periods at "
                         f"{frequency:.6g} Hz")
    inside = np.count_nonzero(time >= start)
    points = periods * max(PER_PERIOD, math.ceil(inside / periods))

    # phasors and impedance
    voltage = phasor(time, v, frequency, start, periods, points)
    current = phasor(time, -i if source_current else i, frequency, start,
                     periods, points)
    if abs(current) == 0:
        raise ValueError(f"no port current at {frequency:.6g} Hz")
    impedance = voltage / current

    band = skrf.Frequency.from_f([frequency], unit="Hz")
    network = skrf.Network.from_z(np.array([[[impedance]]]), frequency=band,
                                  z0=Z0)
    s11 = complex(network.s[0, 0, 0])
    if abs(s11) > 1:
        raise PassivityError(
            f"|S11| = {abs(s11):.4f} > 1 at {frequency:.6g} Hz "
            f"(Z = {impedance:.4g} ohm): the load is passive, so the port "
            "current sign is wrong")
    return Reflection(frequency, complex(impedance), s11,
                      float(network.s_db[0, 0, 0]), network)
