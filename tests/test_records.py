# ============================================================================
# test_records.py    Run records from signoff sim output
# ============================================================================

import pytest

from habrad import records

TRANSCRIPT = """\
cal ss_cold_low: zero_error_mv=3.64, code0=31
cal ff_cold: zero_error_mv=1.22, code0=30
cal tt mismatch: zero_error_mv=1.79..4.13(sigma 0.826)
s11 ff_cold: the post of bench s11 exited with 1: no raw file
row crossing_zero_error_mv, met on the schematic: 3.64 mV (at most 8) at ss_cold_low
Not a sign-off. Schematic of bias, core.
"""


def test_figures_by_bench_and_corner():
    figures, failures, rows = records.parse(TRANSCRIPT)
    assert figures[("cal", "ss_cold_low")] == {"zero_error_mv": "3.64",
                                               "code0": "31"}
    assert figures[("cal", "ff_cold")]["code0"] == "30"
    assert figures[("cal", "tt mismatch")]["zero_error_mv"] == \
        "1.79..4.13(sigma 0.826)"
    assert failures == {("s11", "ff_cold"):
                        "the post of bench s11 exited with 1: no raw file"}
    assert rows == [("crossing_zero_error_mv", "met on the schematic: 3.64 mV "
                     "(at most 8) at ss_cold_low")]


def test_render_keeps_every_figure_and_failure():
    text = records.render("Crossings", "make crossings", "abc1234", TRANSCRIPT)
    assert "Commit: abc1234" in text
    assert "3.64" in text and "1.22" in text and "1.79..4.13(sigma 0.826)" in text
    assert "No figures at ff_cold: the post of bench s11 exited with 1" in text
    # corners keep the order of the transcript
    assert text.index("ss_cold_low  ff_cold") > 0


def test_empty_transcript_fails():
    with pytest.raises(records.RecordError):
        records.parse("Not a sign-off.\n")


def test_transcript_without_rows():
    text = records.render("T", "c", "0", "cal tt: zero_error_mv=1\n")
    assert "zero_error_mv  1" in text and "Rows" not in text


def test_garbled_summary_line_fails():
    with pytest.raises(records.RecordError):
        records.parse("cal tt: zero_error_mv=1, code0 31\nrow x, met\n")


def test_missing_transcript_fails(tmp_path, capsys):
    status = records.main([str(tmp_path / "none.txt"), "--title", "T",
                           "--command", "c", "--commit", "0"])
    assert status == 1
    assert "error" in capsys.readouterr().err


VALUES = """\
row,where,value,unit,netlist
zero_error_mv,tt sample 1,3.4,mV,schematic
zero_error_mv,ss_cold sample 7,8.6,mV,schematic
zero_error_mv,ff_hot sample 2,7.9,mV,schematic
"""
ROWS = [("zero_error_mv", "missed on the schematic: 8.6 mV (at most 8) at "
         "ss_cold sample 7")]


def test_samples_outside_an_upper_limit():
    assert records.outside(ROWS, VALUES) == [
        ("zero_error_mv", "ss_cold sample 7", "8.6")]


def test_samples_outside_a_lower_limit():
    rows = [("zero_error_mv", "met: 3.4 (at least 7.95) at tt sample 1")]
    assert [where for _, where, _ in records.outside(rows, VALUES)] == [
        "tt sample 1", "ff_hot sample 2"]


def test_garbled_values_fail():
    with pytest.raises(records.RecordError):
        records.outside(ROWS, "row,where,value\nzero_error_mv,tt sample 1,x\n")


def test_swept_setting_is_a_column():
    figures, _, _ = records.parse("cal_carrier tt carrier_dbm=-40.0: shift_mv=3.1\n"
                                  "cal_carrier tt carrier_dbm=-20.0: shift_mv=43.9\n")
    assert figures[("cal_carrier", "tt carrier_dbm=-20.0")] == {"shift_mv": "43.9"}
    assert len(figures) == 2


CROSSING = """\
trim_dac ff_hot_high mismatch: lsb_mv=5.1..5.7(sigma 0.2)
row crossing_zero_error_mv, missed on the schematic: 8.4 mV (at most 8) at ff_hot_high sample 20003
"""
CROSSING_VALUES = """\
row,where,value,unit,netlist
crossing_zero_error_mv,ff_hot_high sample 20003,8.4,mV,schematic
crossing_zero_error_mv,ff_hot_high sample 20004,2.1,mV,schematic
"""


def test_two_runs_make_one_record():
    corners = "cal ss_cold mismatch: zero_error_mv=1.2..8.6(sigma 2)\nrow " + \
        ROWS[0][0] + ", " + ROWS[0][1] + "\n"
    text = records.render("Mismatch", "make mismatch", "0",
                          [corners, CROSSING], [VALUES, CROSSING_VALUES])
    assert "ff_hot_high mismatch" in text and "5.1..5.7(sigma 0.2)" in text
    assert "- crossing_zero_error_mv: missed" in text
    assert "ss_cold sample 7" in text
    assert "ff_hot_high sample 20003" in text
    assert "ff_hot_high sample 20004" not in text


def test_main_takes_several_transcripts(tmp_path, capsys):
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    first.write_text(TRANSCRIPT)
    second.write_text(CROSSING)
    status = records.main([str(first), str(second), "--title", "T",
                           "--command", "c", "--commit", "0"])
    assert status == 0
    out = capsys.readouterr().out
    assert "ss_cold_low" in out and "ff_hot_high mismatch" in out


NOISY = """\
zero_error_mv,tt sample 1,3.0,mV,schematic
zero_error_mv,tt sample 2,9.0,mV,schematic
zero_error_mv,tt sample 3,1.0,mV,schematic
zero_error_mv,ff_hot sample 1,2.0,mV,schematic
zero_error_mv,ff_hot sample 2,4.0,mV,schematic
zero_error_mv,ff_hot,5.0,mV,schematic
cal_time_us,tt sample 1,8.0,us,schematic
"""
NOISY_ROWS = [("zero_error_mv", "missed on the schematic: 9.0 mV (at most 8) at "
               "tt sample 2")]


def test_distribution_by_corner():
    side, limit, spread = records.distribution(
        "zero_error_mv", NOISY_ROWS, "row,where,value,unit,netlist\n" + NOISY)
    assert (side, limit) == ("most", 8.0)
    # corners in file order, the nominal run left out
    assert [corner for corner, *_ in spread] == ["tt", "ff_hot"]
    corner, count, median, high, worst, beyond = spread[0]
    assert (count, median, worst, beyond) == (3, 3.0, 9.0, 1)
    assert high == pytest.approx(7.8)
    assert spread[1][1:] == (2, 3.0, pytest.approx(3.8), 4.0, 0)


def test_distribution_of_a_lower_limit():
    rows = [("zero_error_mv", "met: 1 (at least 2.5) at tt sample 3")]
    _, _, spread = records.distribution(
        "zero_error_mv", rows, "row,where,value,unit,netlist\n" + NOISY)
    # the worst of a lower limit is the smallest
    assert spread[0][4] == 1.0 and spread[0][5] == 1
    assert spread[1][4] == 2.0 and spread[1][5] == 1


def test_distribution_without_limit_or_samples_fails():
    with pytest.raises(records.RecordError):
        records.distribution("zero_error_mv", [], "row,where,value\n" + NOISY)
    with pytest.raises(records.RecordError):
        records.distribution("zero_error_mv", NOISY_ROWS,
                             "row,where,value\nzero_error_mv,tt,3.0\n")


def test_distribution_in_the_record():
    text = records.render("Noise", "make noise", "abc", TRANSCRIPT.replace(
        "crossing_zero_error_mv, met on the schematic: 3.64 mV (at most 8) at "
        "ss_cold_low", "zero_error_mv, missed on the schematic: 9.0 mV (at "
        "most 8) at tt sample 2"), "row,where,value,unit,netlist\n" + NOISY,
        "zero_error_mv")
    assert "Distribution of zero_error_mv" in text
    assert "tt      3" in text
