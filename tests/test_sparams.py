# ============================================================================
# test_sparams.py    S11 from made-up port transients
# ============================================================================

import math

import numpy as np
import pytest

from habrad import sparams

R_LOAD = 60.0
C_LOAD = 1e-12
EMF = 1.0


def rc_load(frequency):
    return 1 / (1 / R_LOAD + 2j * math.pi * frequency * C_LOAD)


def port_transient(frequency, impedance, periods=30, seed=5):
    """v(rfin) and i(vport) of a 50 ohm port driving impedance.

    The grid is uneven, VRFIN carries a DC level and a second harmonic,
    and the current is ngspice's source current, into the + terminal.
    """
    generator = np.random.default_rng(seed)
    stop = periods / frequency
    time = np.sort(np.concatenate((
        [0.0, stop], generator.uniform(0, stop, 200 * periods))))
    current = EMF / (50 + impedance)
    voltage = current * impedance
    omega = 2 * math.pi * frequency
    v = 0.3 + np.real(voltage * np.exp(1j * omega * time)) \
        + 0.05 * np.cos(2 * omega * time + 0.4)
    load_current = np.real(current * np.exp(1j * omega * time)) \
        + 1e-3 * np.sin(3 * omega * time)
    return time, v, -load_current


# ----------------------------------------------------------------------------
# Known loads
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [0.4e9, 1e9, 2.5e9])
def test_rc_load(frequency):
    z = rc_load(frequency)
    gamma = (z - 50) / (z + 50)
    result = sparams.reflection(*port_transient(frequency, z), frequency, 10)
    assert result.z == pytest.approx(z, rel=2e-3)
    assert result.s11 == pytest.approx(gamma, abs=2e-3)
    assert result.s11_db == pytest.approx(20 * math.log10(abs(gamma)),
                                          abs=0.02)
    assert result.network.z0[0, 0] == 50


def test_rc_load_by_hand():
    # 60 ohm || 1 pF at 2.5 GHz is 31.78 - j29.95 ohm, S11 0.403, -7.90 dB
    result = sparams.reflection(*port_transient(2.5e9, rc_load(2.5e9)),
                                2.5e9, 10)
    assert result.z.real == pytest.approx(31.78, abs=0.1)
    assert result.z.imag == pytest.approx(-29.95, abs=0.1)
    assert result.s11_db == pytest.approx(-7.90, abs=0.02)


def test_resistive_loads():
    assert sparams.reflection(*port_transient(1e9, 25.0), 1e9, 10).s11 == \
        pytest.approx(-1 / 3, abs=1e-3)
    assert sparams.reflection(*port_transient(1e9, 50.0), 1e9, 10).s11_db \
        < -50


def test_load_current_convention():
    time, v, i = port_transient(1e9, rc_load(1e9))
    source = sparams.reflection(time, v, i, 1e9, 10)
    load = sparams.reflection(time, v, -i, 1e9, 10, source_current=False)
    assert load.s11 == pytest.approx(source.s11, abs=1e-12)


def test_phasor_amplitude():
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.2 + 0.7 * np.cos(2 * math.pi * 1e9 * time - 0.3)
    value = sparams.phasor(time, wave, 1e9, 1e-9, 3, 192)
    assert value == pytest.approx(0.7 * np.exp(-0.3j), abs=1e-5)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_reversed_current_fails():
    time, v, i = port_transient(1e9, rc_load(1e9))
    with pytest.raises(sparams.PassivityError, match="current sign"):
        sparams.reflection(time, v, -i, 1e9, 10)


def test_short_transient_fails():
    time, v, i = port_transient(1e9, rc_load(1e9), periods=5)
    with pytest.raises(ValueError, match="shorter"):
        sparams.reflection(time, v, i, 1e9, 10)


def test_bad_input_fails():
    time, v, i = port_transient(1e9, rc_load(1e9))
    broken = v.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        sparams.reflection(time, broken, i, 1e9, 10)
    with pytest.raises(ValueError):
        sparams.reflection(time, v[:-1], i, 1e9, 10)
    with pytest.raises(ValueError):
        sparams.reflection(time, v, i, 1e9, 2.5)
    with pytest.raises(ValueError):
        sparams.reflection(time, v, np.zeros_like(i), 1e9, 10)
