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
