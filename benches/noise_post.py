#!/usr/bin/env python3
# ============================================================================
# noise_post.py    Decision noise and transient source sizes
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habrad import noise, raw  # noqa: E402

# A decision sees noise from faster than a unit's search (3.8 us) up to the
# preamplifier's own roll-off. Slower noise moves every trial of a search
# alike and is printed apart.
BAND_LOW   = 100e3      # Hz
BAND_HIGH  = 10e9       # Hz
SLOW_LOW   = 1.0        # Hz
CLOCK      = 100e-9     # s, one strobe a clock
SOURCE_STEP = 2e-9      # s, hold time of each transient noise sample


def votes_of(rtl, name="VOTES"):
    """Strobes of a bit, from the calibration logic: VOTES for each of the
    last two bits, EARLY_VOTES for each of the first four."""
    found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", rtl.read_text())
    if len(found) != 1:
        raise noise.NoiseError(f"{rtl} holds no single {name} parameter")
    return int(found[0])


def spectrum(path):
    plot = raw.read(path).plot
    return plot.scale, np.abs(plot.vector("onoise_spectrum"))


def transfer(path):
    plot = raw.read(path).plot
    return plot.scale, plot.vector("v(vout)") - plot.vector("v(vzero)"), plot


def share(path, block):
    """RMS share of the noise at VOUT from devices under one instance.

    ngspice names a MOS total onoise_total.m.NAME, with its generators one
    level below, and a resistor total onoise_total_r.NAME, with _thermal and
    _1overf beside it.
    """
    plot = raw.read(path).plot
    mos = re.compile(r"v\(onoise_total\.m\.(.+)\)")
    resistor = re.compile(r"v\(onoise_total_r\.(.+)\)")
    names = {}
    for name in plot.variables:
        match = mos.fullmatch(name)
        if match:
            names[match.group(1)] = name
    devices = [key for key in names
               if any(other.startswith(key + ".") for other in names)]
    chosen = [names[key] for key in devices]
    for name in plot.variables:
        match = resistor.fullmatch(name)
        if match and not name.endswith(("_thermal)", "_1overf)")):
            chosen.append(name)

    total = 0.0
    found = 0
    for name in chosen:
        inner = re.search(r"onoise_total[._][a-z]\.(.+)\)", name).group(1)
        if inner.startswith(block + "."):
            total += float(np.real(plot.vector(name)[0])) ** 2
            found += 1
    if not found:
        raise noise.NoiseError(f"{path}: no noise share under {block}")
    return total ** 0.5


def figures(folder, rtl):
    votes = votes_of(rtl)
    early_votes = votes_of(rtl, "EARLY_VOTES")

    # Preamplifier output referred to the comparator input by its gain
    frequency, detector, plot = transfer(folder / "noise_detector.raw")
    preamp = plot.vector("v(xdut.xcmp.pa)") - plot.vector("v(xdut.xcmp.pb)")
    gain = float(np.abs(preamp[0] / detector[0]))
    if not gain > 1:
        raise noise.NoiseError(f"preamplifier gain {gain:g} at {frequency[0]:g} Hz")
    preamp_frequency, preamp_density = spectrum(folder / "noise_preamp.raw")
    referred = preamp_density / gain

    vout_frequency, vout_density = spectrum(folder / "noise_vout.raw")
    vout = noise.band_rms(vout_frequency, vout_density, BAND_LOW, BAND_HIGH)
    amplifier = share(folder / "noise_shares.raw", "xdut.xamp")
    if amplifier >= vout:
        raise noise.NoiseError("the amplifier's share exceeds the total at VOUT")

    # Held random sources: 2 sigma^2 T one-sided below 1/T, so a source
    # gives sigma^2 * 2T * integral |Z|^2 at VOUT. OUTN and OUTP each get one.
    detector_transfer = noise.band_integral(frequency, np.abs(detector),
                                            BAND_LOW, BAND_HIGH)
    amplifier_frequency, amplifier_z, _ = transfer(folder / "noise_amplifier.raw")
    amplifier_transfer = noise.band_integral(amplifier_frequency, np.abs(amplifier_z),
                                             BAND_LOW, BAND_HIGH)
    detector_sigma = ((vout ** 2 - amplifier ** 2)
                      / (2 * 2 * SOURCE_STEP * detector_transfer)) ** 0.5
    amplifier_sigma = (amplifier ** 2 / (2 * SOURCE_STEP * amplifier_transfer)) ** 0.5

    return {
        "preamp_gain": gain,
        "vout_noise_mv": vout * 1e3,
        "amplifier_noise_mv": amplifier * 1e3,
        "comparator_noise_mv": noise.band_rms(preamp_frequency, referred,
                                              BAND_LOW, BAND_HIGH) * 1e3,
        "slow_noise_mv": noise.band_rms(preamp_frequency, referred,
                                        SLOW_LOW, BAND_LOW) * 1e3,
        "strobe_correlation": noise.correlation(preamp_frequency, referred,
                                                BAND_LOW, BAND_HIGH, CLOCK),
        "votes": votes,
        "decision_noise_mv": noise.decision_noise(preamp_frequency, referred,
                                                  BAND_LOW, BAND_HIGH, votes,
                                                  CLOCK) * 1e3,
        "early_votes": early_votes,
        "early_decision_noise_mv": noise.decision_noise(preamp_frequency, referred,
                                                        BAND_LOW, BAND_HIGH,
                                                        early_votes, CLOCK) * 1e3,
        "detector_source_na": detector_sigma * 1e9,
        "amplifier_source_na": amplifier_sigma * 1e9,
        "source_step_ns": SOURCE_STEP * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder, ROOT / "rtl" / "habrad_cal.sv")
    except (OSError, raw.RawFileError, noise.NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
