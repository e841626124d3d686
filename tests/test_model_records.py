# ============================================================================
# test_model_records.py    Model records: DAC table, draws and inputs
# ============================================================================

import re

import numpy as np
import pytest

from habrad import model_records as records


def write_log(folder, **values):
    folder.mkdir(parents=True)
    text = "".join(f"{name} = {value}\n" for name, value in values.items())
    (folder / "run.log").write_text("Circuit: stand-in\n" + text)


def test_dac_levels_with_one_short_carry():
    carries = [1.0] * len(records.CARRIES)
    carries[records.CARRIES.index(31)] = 0.5
    levels, centre = records.dac_levels(2e-3, carries, 0.5)
    assert levels[32] == 0.0
    assert levels[31] == pytest.approx(-1e-3)
    assert levels[33] == pytest.approx(2e-3)
    assert levels[0] == pytest.approx(-63e-3)
    assert levels[63] == pytest.approx(62e-3)
    assert centre == pytest.approx(1e-3)


@pytest.mark.parametrize("offset_mv", [5.0, -5.0])
def test_draws_without_spread_give_the_search_residual(offset_mv):
    # one DAC sample, equal offsets and thresholds: every draw is alike
    cal = [[offset_mv] * 3, [offset_mv] * 3]
    dac = [[6.0] + [1.0] * len(records.CARRIES) + [0.5]] * 2
    comparator = [[0.0], [0.0]]
    values, offsets, thresholds = records.zero_error_draws(
        cal, dac, comparator, np.random.default_rng(1), draws=5)
    # 5 mV over 6 mV steps ends one code below zero, then half a step up
    expected = (offset_mv - 6.0 * np.ceil(offset_mv / 6.0) + 3.0) * 1e-3
    assert values.shape == (15,)
    assert np.allclose(values, expected)
    assert offsets.std() == 0 and thresholds.std() == 0


def test_samples_read_each_run(tmp_path):
    write_log(tmp_path / "spec" / "comparator" / "tt_sample_1",
              offset_mv=-0.25)
    write_log(tmp_path / "spec" / "comparator" / "tt_sample_2",
              offset_mv=0.5)
    found = records.samples(tmp_path, "comparator", "tt", ["offset_mv"])
    assert found == [[-0.25], [0.5]]


@pytest.mark.parametrize("garble", ["missing", "text", "nan", "none"])
def test_samples_fail_on_bad_runs(tmp_path, garble):
    run = tmp_path / "spec" / "comparator" / "tt_sample_1"
    if garble == "missing":
        run.mkdir(parents=True)
    elif garble == "text":
        write_log(run, offset_mv="low")
    elif garble == "nan":
        write_log(run, offset_mv="nan")
    with pytest.raises(records.RecordError):
        records.samples(tmp_path, "comparator", "tt", ["offset_mv"])


def test_sweep_needs_a_card(tmp_path):
    (tmp_path / "spec" / "model_sweeps" / "tt").mkdir(parents=True)
    with pytest.raises(records.RecordError, match="model card"):
        records.sweep_runs(tmp_path)


def test_sweep_fails_on_a_garbled_row(tmp_path):
    (tmp_path / "sweep.csv").write_text(
        "frequency_hz,unit,dbm,response_v\n1e9,0,-20,0.01\n1e9,0,-19.5,x\n")
    with pytest.raises(records.RecordError):
        records.read_sweep(tmp_path)


def test_record_commit(tmp_path):
    path = tmp_path / "mismatch.rst"
    path.write_text("Mismatch\n========\n\nCommit: 0123abcd4567\n\ncal\n")
    assert records.record_commit(path) == "0123abcd4567"
    path.write_text("Mismatch\n========\n\nno commit here\n")
    with pytest.raises(records.RecordError):
        records.record_commit(path)
    with pytest.raises(records.RecordError):
        records.record_commit(tmp_path / "absent.rst")


def test_card_table_needs_every_corner(tmp_path):
    folder = tmp_path / "spec" / "range" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_card.txt").write_text(
        "".join(f"{name} 1.0\n" for name, *_ in records.CARD_ROWS))
    with pytest.raises(records.RecordError, match="ss_cold"):
        records.card_table(tmp_path, "test")


def test_card_table_scales_its_rows(tmp_path):
    for corner in records.CORNERS:
        folder = tmp_path / "spec" / "range" / corner
        folder.mkdir(parents=True)
        (folder / "model_card.txt").write_text(
            "".join(f"{name} 0.002\n" for name, *_ in records.CARD_ROWS))
    text = records.card_table(tmp_path, "test")
    assert re.search(r"Trim LSB at VOUT, codes 31 to 33 +mV +2 ", text)
    (tmp_path / "spec" / "range" / "tt" / "model_card.txt").write_text(
        "vb nan-ish\n")
    with pytest.raises(records.RecordError):
        records.card_table(tmp_path, "test")
