# ============================================================================
# test_post.py    Bench post scripts on synthetic ngspice runs
# ============================================================================

import math
import shutil

import numpy as np
import pytest

from conftest import CASES, figures, run_deck, run_post
from habrad import fit, post


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    for deck in ("range_bench.cir", "detect_bench.cir", "flat_bench.cir",
                 "drift_bench.cir", "s11_bench.cir"):
        run_deck(deck, folder / deck.split("_")[0])
    return folder


def fresh(runs, bench, tmp_path, names):
    """Copy of a run folder holding only the given raw files."""
    folder = tmp_path / bench
    folder.mkdir()
    for name in names:
        shutil.copy(runs / bench / name, folder / name)
    return folder


# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------

TAP_DB = [0.0, 8.0, 16.0]


def test_range(runs, tmp_path):
    folder = fresh(runs, "range", tmp_path, ["range.raw"])
    values, _ = post.range_figures(folder, TAP_DB)

    # same curve and 2 dB grid as the synthetic square-law test
    assert values["range_db"] == 32.0
    for unit in range(3):
        assert values[f"fullscale{unit}_dbm"] == pytest.approx(8 * unit,
                                                               abs=1e-9)

    rows = (folder / "range.csv").read_text().splitlines()
    assert rows[0] == "dbm,unit,response,referred"
    assert len(rows) == 1 + 28
    dbm, unit, response, referred = rows[16].split(",")
    assert (float(dbm), int(unit)) == (0.0, 1)
    assert float(referred) == pytest.approx(0.0, abs=1e-6)
    assert (folder / "range.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    # Line at +0.35 dB, so both ends sit 0.65 dB inside the band. Unit 0
    # floors at -18 dBm (+2.7 dB) and unit 2 clips at +18 dBm (-1.9 dB).
    assert (values["first_dbm"], values["last_dbm"]) == (-16.0, 16.0)
    assert values["first_margin_db"] == pytest.approx(0.65, abs=1e-6)
    assert values["last_margin_db"] == pytest.approx(0.65, abs=1e-6)
    assert values["below_miss_db"] == pytest.approx(1.35, abs=1e-6)
    assert values["above_miss_db"] == pytest.approx(1.25, abs=1e-6)
    assert values["below_reach_db"] == pytest.approx(0.65, abs=1e-6)
    assert values["above_reach_db"] == pytest.approx(1.3 / 1.9, abs=1e-6)


def test_range_reads_tap_nodes(runs, tmp_path):
    # Tap nodes of 0, 8.5 and 17 dB lift units 1 and 2 by 0.5 and 1 dB, so
    # -16 to +18 dBm spreads from +1 down to -0.9 dB and spans 34 dB
    folder = tmp_path / "range"
    folder.mkdir()
    shutil.copy(runs / "range" / "range_taps.raw", folder / "range.raw")
    assert post.range_figures(folder, TAP_DB)[0]["range_db"] == 34.0


# ----------------------------------------------------------------------------
# Detect, flatness and drift
# ----------------------------------------------------------------------------

def test_detect(runs, tmp_path):
    folder = fresh(runs, "detect", tmp_path, ["detect.raw"])
    values = figures(run_post("detect_post.py", folder, SIGNOFF_VDD="1.8"))
    assert values["slope0"] == pytest.approx(1.00, rel=1e-9)
    assert values["slope1"] == pytest.approx(0.92, rel=1e-9)
    assert values["slope2"] == pytest.approx(1.05, rel=1e-9)

    # furthest from 1 dB/dB, not the largest
    assert values["slope_db_per_db"] == pytest.approx(0.92, rel=1e-9)


def test_flat(runs, tmp_path):
    # Unit 1 swings from 1.10 to 0.85 of its 0.1 V once its -3 mV offset
    # is taken off
    folder = fresh(runs, "flat", tmp_path, ["flat.raw"])
    values = figures(run_post("flat_post.py", folder, SIGNOFF_VDD="1.8"))
    assert values["change_db"] == pytest.approx(10 * math.log10(1.10 / 0.85),
                                                rel=1e-9)

    # unit 1's second 500 MHz reading moves further than unit 0's
    assert values["repeat_db"] == pytest.approx(-10 * math.log10(0.995),
                                                rel=1e-9)


def test_flat_needs_the_repeat(tmp_path):
    # the same staircase stopped before its last slot reads no frequency twice
    deck = (CASES / "flat_bench.cir").read_text()
    assert "tran 50n 15u 0 50n" in deck
    (tmp_path / "short.cir").write_text(
        deck.replace("tran 50n 15u 0 50n", "tran 50n 12u 0 50n"))
    folder = run_deck("short.cir", tmp_path / "flat", cases=tmp_path)
    result = run_post("flat_post.py", folder, SIGNOFF_VDD="1.8")
    assert result.returncode != 0
    assert "never reads its first frequency again" in result.stderr


def test_drift(runs, tmp_path):
    # Unit 0 reads 1 - 0.067 at -40 C and 1 + 0.078 at 105 C
    folder = fresh(runs, "drift", tmp_path,
                   ["drift_m40.raw", "drift_27.raw", "drift_105.raw"])
    values = figures(run_post("drift_post.py", folder))
    assert values["change_db"] == pytest.approx(
        10 * math.log10(1.078 / 0.933), rel=1e-9)


# ----------------------------------------------------------------------------
# S11
# ----------------------------------------------------------------------------

def test_s11(runs, tmp_path):
    # 60 ohm || 1 pF: -18.89, -14.37 and -7.90 dB at 0.4, 1 and 2.5 GHz
    folder = fresh(runs, "s11", tmp_path,
                   ["s11_400.raw", "s11_1000.raw", "s11_2500.raw"])
    values = figures(run_post("s11_post.py", folder))
    assert values["s11_db"] == pytest.approx(-7.90, abs=0.02)
    assert values["s11_worst_mhz"] == 2500.0

    (folder / "s11_2500.raw").unlink()
    values = figures(run_post("s11_post.py", folder))
    assert values["s11_db"] == pytest.approx(-14.37, abs=0.02)
    assert values["s11_worst_mhz"] == 1000.0


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def failed(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


@pytest.mark.parametrize("script", ["detect_post.py", "s11_post.py",
                                    "flat_post.py", "drift_post.py"])
def test_missing_raw_fails(tmp_path, script):
    failed(run_post(script, tmp_path, SIGNOFF_VDD="1.8"), "raw")


def test_range_fails_without_its_raw(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        post.range_figures(tmp_path, TAP_DB)


@pytest.mark.parametrize("bench, name, script", [
    ("detect", "detect.raw", "detect_post.py"),
    ("flat", "flat.raw", "flat_post.py"),
    ("s11", "s11_1000.raw", "s11_post.py"),
])
def test_truncated_raw_fails(runs, tmp_path, bench, name, script):
    folder = fresh(runs, bench, tmp_path, [name])
    path = folder / name
    path.write_bytes(path.read_bytes()[:-64])
    failed(run_post(script, folder, SIGNOFF_VDD="1.8"), "truncated")


def test_range_fails_on_a_truncated_raw(runs, tmp_path):
    folder = fresh(runs, "range", tmp_path, ["range.raw"])
    path = folder / "range.raw"
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(ValueError, match="truncated"):
        post.range_figures(folder, TAP_DB)


def test_unset_run_folder_fails(runs):
    result = run_post("detect_post.py", runs / "detect", SIGNOFF_DIR="")
    failed(result, "SIGNOFF_DIR")


def test_unknown_supply_fails(runs, tmp_path):
    folder = fresh(runs, "detect", tmp_path, ["detect.raw"])
    failed(run_post("detect_post.py", folder), "SIGNOFF_VDD")


def test_one_temperature_fails(runs, tmp_path):
    folder = fresh(runs, "drift", tmp_path, ["drift_27.raw"])
    failed(run_post("drift_post.py", folder), "two or more")


def test_wrong_raw_fails(runs, tmp_path):
    # A flatness run holds no RF-on step pair per unit for the detect bench
    folder = tmp_path / "detect"
    folder.mkdir()
    shutil.copy(runs / "flat" / "flat.raw", folder / "detect.raw")
    failed(run_post("detect_post.py", folder, SIGNOFF_VDD="1.8"), "unit")


# ----------------------------------------------------------------------------
# Range end margins
# ----------------------------------------------------------------------------
#
# The run spans -4 to +4 dBm with its error between +0.5 (at -2 dBm) and
# -0.9 dB, so the line sits at -0.2 dB. The first point is 0.5 dB inside
# the band and the last 0.3 dB. The points outside lie 2.2 and 1.3 dB past
# the band edge, which the interpolated error meets 2*0.5/2.7 and
# 2*0.3/1.6 dB past the ends.

MARGIN_DBM = [-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0]
MARGIN_ERROR = [3.0, 0.3, 0.5, 0.0, 0.2, -0.9, -2.5]


def margins(dbm, error):
    dbm = np.array(dbm)
    referred = dbm + np.array(error)
    return post.range_margins(dbm, referred, fit.conformance(dbm, referred))


def test_range_margins():
    values, notes = margins(MARGIN_DBM, MARGIN_ERROR)
    assert notes == []
    assert (values["first_dbm"], values["last_dbm"]) == (-4.0, 4.0)
    assert values["first_margin_db"] == pytest.approx(0.5, abs=1e-12)
    assert values["last_margin_db"] == pytest.approx(0.3, abs=1e-12)
    assert values["below_miss_db"] == pytest.approx(2.2, abs=1e-12)
    assert values["above_miss_db"] == pytest.approx(1.3, abs=1e-12)
    assert values["below_reach_db"] == pytest.approx(1.0 / 2.7, abs=1e-12)
    assert values["above_reach_db"] == pytest.approx(0.6 / 1.6, abs=1e-12)


def test_range_margins_mirrored():
    # The same curve run from the other end swaps the two ends
    dbm = [-value for value in reversed(MARGIN_DBM)]
    values, _ = margins(dbm, list(reversed(MARGIN_ERROR)))
    assert values["first_margin_db"] == pytest.approx(0.3, abs=1e-12)
    assert values["last_margin_db"] == pytest.approx(0.5, abs=1e-12)
    assert values["below_miss_db"] == pytest.approx(1.3, abs=1e-12)
    assert values["above_miss_db"] == pytest.approx(2.2, abs=1e-12)
    assert values["below_reach_db"] == pytest.approx(0.6 / 1.6, abs=1e-12)
    assert values["above_reach_db"] == pytest.approx(1.0 / 2.7, abs=1e-12)


def test_range_margins_at_sweep_edge():
    values, notes = margins(MARGIN_DBM[:-1], MARGIN_ERROR[:-1])
    assert values["last_dbm"] == 4.0
    assert "above_miss_db" not in values and "above_reach_db" not in values
    assert values["below_miss_db"] == pytest.approx(2.2, abs=1e-12)
    assert len(notes) == 1 and "highest power" in notes[0]


def test_range_margins_silent_point():
    # A point below the floor reads no response and has no miss
    values, notes = margins(MARGIN_DBM, [-math.inf] + MARGIN_ERROR[1:])
    assert "below_miss_db" not in values
    assert len(notes) == 1 and "-6 dBm reads no response" in notes[0]


def shifted(result, **changes):
    return result._replace(**changes)


@pytest.mark.parametrize("garble", [
    lambda dbm, referred, result: (dbm, referred[:-1], result),
    lambda dbm, referred, result: (dbm, np.where(dbm == 0, np.nan, referred),
                                   result),
    lambda dbm, referred, result: (dbm[::-1], referred[::-1], result),
    lambda dbm, referred, result: (dbm, referred,
                                   shifted(result, first_dbm=-3.0)),
    lambda dbm, referred, result: (dbm, referred,
                                   shifted(result, range_db=10.0)),
    lambda dbm, referred, result: (dbm, referred,
                                   shifted(result, intercept=0.5)),
    lambda dbm, referred, result: (dbm, referred,
                                   shifted(result, last_dbm=2.0,
                                           range_db=6.0)),
], ids=["length", "nan", "order", "off grid", "span", "outside band",
        "not longest"])
def test_range_margins_garbled_fails(garble):
    dbm = np.array(MARGIN_DBM)
    referred = dbm + np.array(MARGIN_ERROR)
    result = fit.conformance(dbm, referred)
    with pytest.raises(post.BenchError):
        post.range_margins(*garble(dbm, referred, result))
