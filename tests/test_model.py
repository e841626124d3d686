# ============================================================================
# test_model.py    Unit model fit and model bench failures
# ============================================================================

import importlib.util
import shutil
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from conftest import ROOT, SPICEINIT, quiet_environment

SPEC = importlib.util.spec_from_file_location("model_bench",
                                              ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

KNOWN   = {"sensitivity": 850.0, "knee": 0.45, "sharpness": 1.6}
GAIN    = 4.5
OFFSETS = {0: 2e-3, 1: -1e-3, 2: 0.5e-3}


def synthetic_table(values, step=2.0):
    rows = []
    for unit in bench.UNITS:
        for dbm in np.arange(-40.0, 12.0 + step / 2, step):
            response = bench.unit_response(dbm, bench.TAP_DB[unit],
                                           gain=GAIN, offset=OFFSETS[unit],
                                           **values)
            if bench.FLOOR <= response <= bench.CEILING:
                rows.append((unit, float(dbm), float(response)))
    return rows


# ----------------------------------------------------------------------------
# Unit equations
# ----------------------------------------------------------------------------

def test_square_law_level():
    # 1000 V/W at -20 dBm is 10 mV at the unit, 45 mV at VOUT
    value = bench.unit_response(-20.0, 0.0, 1000.0, 1e6, 1.0, GAIN)
    assert value == pytest.approx(0.045, rel=1e-6)


def test_tap_attenuation():
    low = bench.unit_response(-20.0, 0.0, **KNOWN, gain=GAIN)
    high = bench.unit_response(-12.0, 8.0, **KNOWN, gain=GAIN)
    assert high == pytest.approx(low, rel=1e-12)


def test_compression_slope():
    # far above the knee the unit rises 0.5 dB per dB
    low = bench.unit_response(40.0, 0.0, 1000.0, 1e-3, 1.0, GAIN)
    high = bench.unit_response(50.0, 0.0, 1000.0, 1e-3, 1.0, GAIN)
    assert 10 * np.log10(high / low) == pytest.approx(5.0, abs=1e-3)


def test_trim_code_and_centre():
    base = bench.unit_response(-100.0, 0.0, **KNOWN, gain=GAIN,
                               offset=1e-3, lsb=4e-3)
    up = bench.unit_response(-100.0, 0.0, **KNOWN, gain=GAIN, offset=1e-3,
                             lsb=4e-3, code=33)
    centred = bench.unit_response(-100.0, 0.0, **KNOWN, gain=GAIN,
                                  offset=1e-3, lsb=4e-3, centre=1)
    assert base == pytest.approx(1e-3, abs=1e-9)
    assert up - base == pytest.approx(4e-3, rel=1e-9)
    assert centred - base == pytest.approx(2e-3, rel=1e-9)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_parameters():
    result = bench.fit_unit(synthetic_table(KNOWN), GAIN, OFFSETS)
    for name, value in KNOWN.items():
        assert result[name] == pytest.approx(value, rel=1e-3), name
    assert result["fit_error_db"] < 1e-4


def test_fit_recovers_a_soft_knee():
    values = {"sensitivity": 1200.0, "knee": 0.2, "sharpness": 0.7}
    result = bench.fit_unit(synthetic_table(values), GAIN, OFFSETS)
    for name, value in values.items():
        assert result[name] == pytest.approx(value, rel=1e-3), name


def test_fit_needs_points():
    with pytest.raises(bench.BenchError):
        bench.fit_unit(synthetic_table(KNOWN)[:3], GAIN, OFFSETS)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_agreement_takes_the_window(first, second):
    transistor = {(0, -20.0): 0.05, (0, -10.0): 0.5, (1, -30.0): 0.002,
                  (2, 12.0): 1.3}
    model = {(0, -20.0): 0.05 * 10 ** (first / 10),
             (0, -10.0): 0.5 / 10 ** (second / 10),
             (1, -30.0): 0.02, (2, 12.0): 0.1}
    # the last two lie below the floor and above the ceiling
    assert bench.agreement_db(transistor, model) == pytest.approx(0.3)


@pytest.mark.parametrize("plus, minus, sign", [(36.0, 33.5, "-"),
                                               (33.5, 36.0, "+"),
                                               (35.0, 35.0, "+")])
def test_worse_sign(plus, minus, sign):
    assert bench.worse_sign({"+": plus, "-": minus}) == sign


def test_agreement_fails_without_model_point():
    with pytest.raises(bench.BenchError):
        bench.agreement_db({(0, -20.0): 0.05}, {(1, -20.0): 0.05})


def test_composite_range_of_square_law():
    # Unit 0 meets its floor at -15.3 dBm, and the run may start at -17.0
    # (1.7 dB above the line, -17.5 gives 2.2). The sweep stops at +12 dBm,
    # short of unit 2's clip at +16.1, so the range is 29 dB.
    floor, clip = 10 ** (-1.53), 10 ** 0.01
    model = {}
    for unit in bench.UNITS:
        for dbm in bench.levels(bench.MODEL_STEP_DB):
            watts = 1e-3 * 10 ** ((dbm - bench.TAP_DB[unit]) / 10)
            model[(unit, dbm)] = min(max(1000 * watts, floor), clip)
    assert bench.composite_range(model) == 29.0


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_transistor_deck(tmp_path):
    deck = bench.transistor_deck(tmp_path / "header.spice",
                                 tmp_path / "cells.spice", True, 1.62)
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    # the core comes from the netlist that signoff supplies, never ip/
    assert "core.spice" not in deck
    assert ".options reltol=1e-6" in deck
    assert "ac lin 1 1e+09 1e+09" in deck
    assert deck.count(" zero_amp") == 3

    # 27 levels of 100 ns, the last at +12 dBm
    staircase = bench.staircase().split()
    assert len(bench.levels(bench.STEP_DB)) == 27
    assert staircase[-2:] == ["2.6005e-06", "12"]

    # code 32 on every unit, 31 and 33 on unit 0 alone
    assert "VT1_5 T1_5 0 1.62" in deck and "VT1_0 T1_0 0 0" in deck
    assert deck.count("alter VT0_5 dc = 0\n") == 2


def test_stand_in_load(tmp_path):
    deck = bench.transistor_deck(tmp_path / "header.spice",
                                 tmp_path / "cells.spice", False, 1.8)
    assert "\nXAMP" not in deck and "\nXMUX" not in deck
    assert deck.count(" CM 130k") == 6


# ----------------------------------------------------------------------------
# Verilog-A model against the same equations
# ----------------------------------------------------------------------------

def test_verilog_model_matches(tmp_path):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    osdi = bench.compile_model(tmp_path)
    values = dict(KNOWN, gain=GAIN, lsb=4e-3, common=1.3)
    sets = {"a": OFFSETS}
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    bench.simulate(tmp_path, "model.sp", bench.model_deck(osdi, values, sets))
    readings = bench.model_readings(tmp_path, sets, GAIN)["a"]
    for (unit, dbm), value in readings.items():
        expected = bench.unit_response(dbm, bench.TAP_DB[unit], gain=GAIN,
                                       offset=OFFSETS[unit], **KNOWN)
        assert value == pytest.approx(expected, rel=1e-6, abs=1e-7)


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
    for name, vectors in re.findall(r"(?m)^wrdata (\\S+) (.*)$", deck):
        names = vectors.split()
        if mode == "missing":
            continue
        header = "scale " + " ".join(names)
        values = ["1.2"] * len(names)
        if mode == "garbled":
            values = values[1:]
        elif mode == "nan":
            values[-1] = "nan"
        rows = ["1.2 " + " ".join(values)]
        open(name, "w").write("\\n".join([header] + rows) + "\\n")
    if mode == "error":
        print("Error: no such vector v(vout0)")
    sys.exit(1 if mode == "crash" else 0)
    """)


def run_bench(tmp_path, mode):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, mode=mode))
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt zero_amp INN INP VZERO OUT VBN VDD VSS\n"
                       ".ends zero_amp\n")
    environment = quiet_environment(
        tmp_path, SIGNOFF_DIR=str(tmp_path / "run"),
        SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    environment["PATH"] = f"{tools}:{environment['PATH']}"
    return subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120,
                          env=environment)


@pytest.mark.parametrize("mode, message", [
    ("missing", "wrote no"),
    ("garbled", "rows do not match"),
    ("nan", "NaN"),
    ("crash", "exited with 1"),
    ("error", "no such vector"),
])
def test_bench_fails_on_bad_output(tmp_path, mode, message):
    result = run_bench(tmp_path, mode)
    assert result.returncode != 0
    assert message in result.stderr
    assert "agreement_db" not in result.stdout
    assert "range_db" not in result.stdout
