# ============================================================================
# test_range.py    Range bench: slopes, logic codes and its deck
# ============================================================================

import importlib.util
import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("range_bench",
                                              ROOT / "benches" / "range.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def square_law(slope):
    """Readings 4 dB either side of each unit's mid-range."""
    readings = {}
    for unit, middle in bench.MID_DBM.items():
        for dbm in (middle - 4.0, middle + 4.0):
            readings[(unit, dbm)] = 0.1 * 10 ** (slope[unit] * (dbm - middle)
                                                 / 10)
    return readings


# ----------------------------------------------------------------------------
# Slope about mid-range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0.93, 1.05), (1.05, 0.93)])
def test_slopes_of_each_unit(low, high):
    slopes = bench.slopes(square_law({0: 1.0, 1: low, 2: high}))
    assert slopes[0] == pytest.approx(1.0, rel=1e-9)
    assert slopes[1] == pytest.approx(low, rel=1e-9)
    assert slopes[2] == pytest.approx(high, rel=1e-9)


def test_slope_needs_both_levels():
    readings = square_law({0: 1.0, 1: 1.0, 2: 1.0})
    del readings[(2, bench.MID_DBM[2] + 4.0)]
    with pytest.raises(bench.bench.BenchError, match="unit 2"):
        bench.slopes(readings)


def test_slope_refuses_a_negative_reading():
    readings = square_law({0: 1.0, 1: 1.0, 2: 1.0})
    readings[(0, bench.MID_DBM[0] - 4.0)] = -1e-3
    with pytest.raises(ValueError):
        bench.slopes(readings)


# ----------------------------------------------------------------------------
# Codes that the logic chose
# ----------------------------------------------------------------------------

def echoes(codes, centres):
    return "".join(f"code{unit} = {code}\ncentre{unit} = {centre}\n"
                   for unit, (code, centre) in enumerate(zip(codes, centres)))


def test_logic_codes():
    codes, centres = bench.logic_codes(echoes((29, 0, 63), (1, 1, 0)))
    assert codes == {0: 29, 1: 0, 2: 63}
    assert centres == {0: 1, 1: 1, 2: 0}


@pytest.mark.parametrize("output", [
    echoes((29, 64, 30), (1, 1, 1)),
    echoes((29, 30, 30), (1, 2, 1)),
    echoes((29, 30, 30), (1, 1, 1)).replace("code2 = 30\n", ""),
    echoes((29, 30, 30), (1, 1, 1)) + "code1 = 30\n",
])
def test_logic_codes_refuse_a_bad_echo(output):
    with pytest.raises(bench.bench.BenchError):
        bench.logic_codes(output)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

DECK = "title\n.param ghz=1\nsave v(xdut.xcore.xd0_g1)\n"


@pytest.mark.parametrize("flat, node", [(True, "xd0_g1"), (False, "xd0.g1")])
def test_deck_takes_the_frequency_and_gate(monkeypatch, tmp_path, flat, node):
    monkeypatch.setattr(bench.bench, "bench_deck", lambda *args: DECK)
    deck = bench.range_deck("header", "cells", tmp_path, flat, 2.5)
    assert ".param ghz=2.5\n" in deck
    assert f"save v(xdut.xcore.{node})" in deck


def test_deck_needs_its_frequency_parameter(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.bench, "bench_deck",
                        lambda *args: DECK.replace(".param ghz=1\n", ""))
    with pytest.raises(bench.bench.BenchError, match="ghz"):
        bench.range_deck("header", "cells", tmp_path, True, 1.0)


@pytest.mark.parametrize("text, value", [("", 1.0), ("0.5", 0.5)])
def test_frequency_from_the_run(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_GHZ", text)
    assert bench.frequency_ghz() == value


@pytest.mark.parametrize("text", ["fast", "0", "-1", "nan"])
def test_frequency_refuses_a_bad_value(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_GHZ", text)
    with pytest.raises(bench.bench.BenchError):
        bench.frequency_ghz()


def test_levels_file_marks_each_side(tmp_path):
    readings = {(0, -40.0): 1e-3, (0, -20.0): 0.1}
    model = {(0, -40.0): 2e-3, (0, -20.0): 0.1 * 10 ** 0.01}
    path = tmp_path / "levels.txt"
    bench.write_levels(path, readings, model, 4e-3)
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    assert rows[0][-1] == "LSB" and float(rows[0][-2]) == 0.25
    assert rows[1][-1] == "dB"
    assert math.isclose(float(rows[1][-2]), 0.1, abs_tol=1e-4)
