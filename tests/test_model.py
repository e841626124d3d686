# ============================================================================
# test_model.py    Unit model equations, fits and bench failures
# ============================================================================

import importlib.util
import math
import shutil
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from conftest import ROOT, SPICEINIT, quiet_environment
from habrad import model

SPEC = importlib.util.spec_from_file_location("model_bench",
                                              ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# A device deep in strong inversion, so that the EKV curve is the square
# law to within its thermal smoothing
CARD = dict(vb=0.9, vt=0.5, slope=1.2, ispec=2e-6, theta=0.0, rl=7e3,
            common=1.3, gain=12.0, swing=1.8, sharpness=8.0, lsb=6e-3,
            centre_step=3e-3, temp=27.0)


def unit(**changes):
    return model.Unit(**{**CARD, **changes}).check()


def square_law_k(card):
    """k of I = k (V - VT)^2 in the strong-inversion limit."""
    ut = model.thermal_voltage(card.temp)
    return card.ispec / (2 * card.slope * ut) ** 2


# ----------------------------------------------------------------------------
# Unit equations
# ----------------------------------------------------------------------------

def test_gate_amplitude():
    # 0 dBm into 50 ohm is 0.316 V peak at a matched port, 0.632 V of EMF
    assert model.amplitude(0.0, 1.0) == pytest.approx(0.6325, rel=1e-3)
    assert model.amplitude(-20.0, 0.5) == pytest.approx(0.03162, rel=1e-3)


def test_square_law_at_low_power():
    # mean excess of a small sine is I''(VB) A^2 / 4, the EKV curvature
    card = unit()
    amplitude = 0.01
    ut = model.thermal_voltage(card.temp)
    x = (card.vb - card.vt) / (2 * card.slope * ut)
    f, sigmoid = math.log1p(math.exp(x)), 1 / (1 + math.exp(-x))
    curvature = (2 * card.ispec * (sigmoid ** 2 + f * sigmoid * (1 - sigmoid))
                 / (2 * card.slope * ut) ** 2)
    expected = curvature * amplitude ** 2 / 4
    assert model.excess_current(card, amplitude) == \
        pytest.approx(expected, rel=2e-3)

    # 1 dB per dB, and gain times RL from current to VOUT
    low = model.response(card, -50.0, 0.4)
    high = model.response(card, -40.0, 0.4)
    assert 10 * math.log10(high / low) == pytest.approx(10.0, abs=1e-3)
    current = model.excess_current(card, model.amplitude(-40.0, 0.4))
    assert high == pytest.approx(card.gain * card.rl * current, rel=1e-6)


def clipped_square_law(overdrive, amplitude):
    """Mean of (V + A cos)^2 over a cycle with the device off below zero."""
    if amplitude <= overdrive:
        return overdrive ** 2 + amplitude ** 2 / 2
    phi = math.acos(-overdrive / amplitude)
    return (overdrive ** 2 * phi + 2 * overdrive * amplitude * math.sin(phi)
            + amplitude ** 2 * (phi / 2 + math.sin(2 * phi) / 4)) / math.pi


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0, 4.0])
def test_compression_past_cut_off(ratio):
    card = unit(temp=-200.0)
    overdrive = card.vb - card.vt
    amplitude = ratio * overdrive
    expected = square_law_k(card) * (clipped_square_law(overdrive, amplitude)
                                     - overdrive ** 2)
    assert model.excess_current(card, amplitude) == \
        pytest.approx(expected, rel=0.01)


def test_compression_point():
    # the clipped square law falls 1 dB under its low-power line at an
    # amplitude of 3.4 times the overdrive
    card = unit(temp=-200.0)
    overdrive = card.vb - card.vt
    k = square_law_k(card)
    for ratio, inside in ((1.0, True), (3.3, True), (3.6, False)):
        amplitude = ratio * overdrive
        line = k * amplitude ** 2 / 2
        loss = 10 * math.log10(line / model.excess_current(card, amplitude))
        assert (loss < 1.0) == inside


def test_trim_step_and_centre():
    card = unit()
    idle = model.response(card, -200.0, 0.4, offset=1e-3)
    step = model.response(card, -200.0, 0.4, offset=1e-3, code=33)
    centred = model.response(card, -200.0, 0.4, offset=1e-3, code=33,
                             centre=1)
    low = model.response(card, -200.0, 0.4, offset=1e-3, code=0)
    assert idle == pytest.approx(1e-3, abs=1e-9)
    assert step - idle == pytest.approx(card.lsb, rel=1e-9)
    assert centred - step == pytest.approx(card.centre_step, rel=1e-9)
    assert low == pytest.approx(1e-3 - 32 * card.lsb, rel=1e-9)


def test_output_limit():
    card = unit()
    top = card.swing - card.vzero
    for dbm in (10.0, 20.0, 40.0):
        value = model.response(card, dbm, 0.4)
        assert value <= top * (1 + 1e-12)
        assert value == pytest.approx(top, rel=1e-3)
    # a small response passes unlimited
    small = model.response(card, -40.0, 0.4)
    current = model.excess_current(card, model.amplitude(-40.0, 0.4))
    assert small == pytest.approx(card.gain * card.rl * current, rel=1e-9)


# ----------------------------------------------------------------------------
# Search on the model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, threshold, code", [
    (10e-3, 0.0, 30),
    (-10e-3, 0.0, 33),
    (0.1e-3, 0.0, 31),
    (0.1e-3, 0.5e-3, 32),
    (200e-3, 0.0, 0),
    (-400e-3, 0.0, 63),
])
def test_search(offset, threshold, code):
    card = unit()
    found, residual = model.search(card, offset, threshold)
    assert found == code
    expected = offset + card.lsb * (code - 32) + card.centre_step
    assert residual == pytest.approx(expected, rel=1e-9)


def test_offset_for_gives_the_residual():
    card = unit()
    offset = model.offset_for(card, -3.1e-3, 31)
    value = model.response(card, -200.0, 0.4, offset, 31, 1)
    assert value == pytest.approx(-3.1e-3, rel=1e-9)


# ----------------------------------------------------------------------------
# Fits to block simulations
# ----------------------------------------------------------------------------

def test_drain_fit_recovers_the_device():
    card = unit(vb=0.67, vt=0.59, slope=1.36, ispec=1.4e-5, theta=1.5)
    gate = np.arange(0.32, 1.02, 0.005)
    ut = model.thermal_voltage(card.temp)
    current = model.drain(gate, card.vt, card.slope, card.ispec, card.theta,
                          ut)
    result = model.fit_drain(gate, current, card.temp)
    assert result["vt"] == pytest.approx(card.vt, abs=1e-4)
    assert result["slope"] == pytest.approx(card.slope, rel=1e-3)
    assert result["ispec"] == pytest.approx(card.ispec, rel=1e-3)
    assert result["theta"] == pytest.approx(card.theta, rel=1e-3)
    assert result["fit_error"] < 1e-6


def test_chain_fit_recovers_the_chain():
    current = np.arange(0, 30.25e-6, 0.25e-6)
    outputs = 6.7e3 * current
    linear = 12.2 * outputs
    responses = linear * (1 + (linear / 1.4) ** 20) ** (-1 / 20)
    result = model.fit_chain(current, outputs, responses, vzero=0.4)
    assert result["rl"] == pytest.approx(6.7e3, rel=1e-3)
    assert result["gain"] == pytest.approx(12.2, rel=1e-3)
    assert result["swing"] == pytest.approx(1.8, abs=1e-3)
    assert result["sharpness"] == pytest.approx(20, rel=1e-2)


@pytest.mark.parametrize("garble", ["nan", "short", "falling"])
def test_fits_fail_on_garbled_sweeps(garble):
    gate = np.arange(0.3, 1.0, 0.01)
    current = 1e-5 * (gate - 0.2) ** 2
    if garble == "nan":
        current[5] = np.nan
    elif garble == "short":
        gate = gate[:-1]
    else:
        current = current[::-1]
    with pytest.raises(model.ModelError):
        model.fit_drain(gate, current, 27.0)
    with pytest.raises(model.ModelError):
        model.fit_chain(np.arange(current.size) * 1e-6, gate[:current.size]
                        if garble == "short" else current, current)


def test_card_rejects_a_bad_parameter():
    with pytest.raises(model.ModelError):
        unit(rl=float("nan"))
    with pytest.raises(model.ModelError):
        unit(gain=-1.0)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.10, 0.95), (0.95, 1.10)])
def test_agreement_takes_the_worst_point(first, second):
    # two points above 8 mV in dB, two below it in LSB of 4 mV
    transistor = {(0, -20.0): 0.10, (0, -18.0): 0.20, (1, -30.0): 0.002,
                  (1, -32.0): -0.001}
    model_values = {(0, -20.0): 0.10 * first, (0, -18.0): 0.20 * second,
                    (1, -30.0): 0.002 + 0.4e-3 * first,
                    (1, -32.0): -0.001 - 0.4e-3 * second}
    result = bench.agreement(transistor, model_values, lsb=4e-3)
    worse = first if abs(math.log10(first)) > abs(math.log10(second)) \
        else second
    assert result.db == pytest.approx(10 * math.log10(worse), rel=1e-9)
    assert result.db_at == ((0, -20.0) if worse == first else (0, -18.0))
    assert abs(result.lsb) == pytest.approx(0.1 * max(first, second),
                                            rel=1e-9)
    assert result.lsb_at == ((1, -30.0) if first > second else (1, -32.0))
    assert (result.db_points, result.lsb_points) == (2, 2)


def test_agreement_judges_in_db_where_either_reading_is_large():
    # 7 mV against 9 mV is judged in dB, not as half an LSB
    result = bench.agreement({(0, -26.0): 7e-3, (0, -40.0): 0.0},
                             {(0, -26.0): 9e-3, (0, -40.0): 1e-3}, lsb=4e-3)
    assert result.db == pytest.approx(10 * math.log10(9 / 7), rel=1e-9)
    assert result.lsb == pytest.approx(0.25, rel=1e-9)


def test_agreement_fails_without_model_point():
    with pytest.raises(bench.BenchError, match="no point"):
        bench.agreement({(0, -20.0): 0.1}, {}, lsb=4e-3)


def test_agreement_fails_without_a_ratio():
    with pytest.raises(bench.BenchError, match="no ratio"):
        bench.agreement({(0, -20.0): 0.1, (0, -40.0): 0.0},
                        {(0, -20.0): -0.01, (0, -40.0): 0.0}, lsb=4e-3)


def test_agreement_needs_both_sides():
    with pytest.raises(bench.BenchError, match="lsb side"):
        bench.agreement({(0, -20.0): 0.1}, {(0, -20.0): 0.1}, lsb=4e-3)
    with pytest.raises(bench.BenchError, match="db side"):
        bench.agreement({(0, -40.0): 0.0}, {(0, -40.0): 0.0}, lsb=4e-3)


def test_composite_range_of_square_law():
    # a pure square law in 8 dB taps conforms over the whole sweep
    readings = {}
    for index in bench.UNITS:
        for dbm in bench.levels(-40.0, 0.5):
            readings[(index, dbm)] = 0.1 * 10 ** ((dbm - 8 * index + 20) / 10)
    _, result = bench.composite(readings, 0.5)
    assert result.range_db == pytest.approx(52.0)


def test_echoed_figure():
    output = "code0 = 31\ncode1 = 30\n"
    assert bench.echoed(output, "code1") == 30
    with pytest.raises(bench.BenchError):
        bench.echoed(output, "code2")
    with pytest.raises(bench.BenchError):
        bench.echoed("code0 = nan\n", "code0")


# ----------------------------------------------------------------------------
# Verilog-A model against its Python mirror
# ----------------------------------------------------------------------------

def test_verilog_model_matches_the_mirror(tmp_path):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    osdi = bench.compile_model(tmp_path)
    card = unit(vb=0.67, vt=0.59, slope=1.36, ispec=1.4e-5, theta=1.5)
    couplings = {"a": [0.40, 0.16, 0.064]}
    sets = {"a": {0: (2e-3, 31, 1), 1: (-1e-3, 33, 0), 2: (0.0, 32, 1)}}
    bench.simulate(tmp_path, "model.sp",
                   bench.model_deck(osdi, card, couplings, sets))
    readings = bench.model_readings(tmp_path, card, couplings, sets)["a"]
    assert len(readings) == 3 * len(bench.levels(-40.0, 0.5))


# ----------------------------------------------------------------------------
# Bench with a broken simulator
# ----------------------------------------------------------------------------
# A stand-in ngspice on PATH writes what each case asks for, so the bench
# reads missing, garbled or failed output from its own decks.

FAKE = textwrap.dedent("""\
    #!{python}
    import re, sys
    deck = open(sys.argv[-1]).read()
    mode = {mode!r}
    for name, vectors in re.findall(r"(?m)^write (\\S+) (.*)$", deck):
        names = vectors.split()
        if mode == "missing":
            continue
        if mode == "garbled":
            open(name, "w").write("Title: cut short\\nNo. Variables:\\n")
            continue
        lines = ["Title: stand-in", "Date: none", "Plotname: Operating Point",
                 "Flags: real", f"No. Variables: {{len(names) + 1}}",
                 "No. Points: 1", "Variables:", "\\t0\\tscale\\tvoltage"]
        lines += [f"\\t{{k + 1}}\\t{{n}}\\tvoltage"
                  for k, n in enumerate(names)]
        values = ["1.2"] * len(names)
        if mode == "nan":
            values[-1] = "nan"
        lines += ["Values:", " 0\\t1.0"] + [f"\\t{{v}}" for v in values]
        open(name, "w").write("\\n".join(lines) + "\\n")
    if mode == "error":
        print("Error: no such vector v(vout0)")
    sys.exit(1 if mode == "crash" else 0)
    """)

CELLS = "".join(f".subckt {cell} A B\n.ends {cell}\n" for cell in
                ("core", "trim_dac", "mux", "zero_amp", "comparator", "bias"))


def run_bench(tmp_path, mode, cells=CELLS, arguments=(), script="model.py"):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, mode=mode))
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    environment = quiet_environment(
        tmp_path, SIGNOFF_DIR=str(tmp_path / "run"),
        SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    environment["PATH"] = f"{tools}:{environment['PATH']}"
    return subprocess.run([sys.executable, f"benches/{script}", *arguments],
                          cwd=ROOT,
                          capture_output=True, text=True, timeout=120,
                          env=environment)


@pytest.mark.parametrize("script", ["model.py", "range.py"])
@pytest.mark.parametrize("mode, message", [
    ("missing", "wrote no"),
    ("garbled", "op.raw"),
    ("nan", "finite"),
    ("crash", "exited with 1"),
    ("error", "no such vector"),
])
def test_bench_fails_on_bad_output(tmp_path, mode, message, script):
    result = run_bench(tmp_path, mode, script=script)
    assert result.returncode != 0
    assert message in result.stderr
    assert "agreement_db" not in result.stdout
    assert "range_db" not in result.stdout


def test_bench_fails_without_a_block(tmp_path):
    result = run_bench(tmp_path, "missing",
                       cells=CELLS.replace("comparator", "latch"))
    assert result.returncode != 0
    assert "no subcircuit comparator" in result.stderr


@pytest.mark.parametrize("script", ["model.py", "range.py"])
def test_bench_refuses_an_unknown_argument(tmp_path, script):
    result = run_bench(tmp_path, "missing", arguments=("--check",),
                       script=script)
    assert result.returncode == 2
    assert "usage" in result.stderr
    assert "range_db" not in result.stdout
