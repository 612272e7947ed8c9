# ------------------------------------------------------------------------------
# test_lanetable.py    known-answer tests of the lane tables
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lustrel.lanetable import (CASE_SOURCE, CODES, TRIMS, UI_PS, cases, complete_eyes, in_eye,
                               lane, read_table, trim_thresholds, write_table)


def ramp_lane(start_ps=1000.0, step_ps=10.0, eye_start_ps=100.0, eye_width_ps=300.0):
    return lane(start_ps + step_ps * np.arange(CODES), eye_start_ps, eye_width_ps, (5.0, -3.0))


# ---- Round trip --------------------------------------------------------------

def test_round_trip(tmp_path):
    lanes = [ramp_lane(), ramp_lane(step_ps=8.0, eye_start_ps=450.0)]
    path = tmp_path / "table.txt"
    write_table(path, lanes, "Two ramp lanes for a round trip.")
    table = read_table(path)
    assert table["source"] == "Two ramp lanes for a round trip."
    assert table["ui_ps"] == UI_PS
    assert len(table["lanes"]) == 2
    for written, read in zip(lanes, table["lanes"]):
        for key in ("phase0_ps", "phase1_ps", "threshold0_mv", "threshold1_mv"):
            assert np.allclose(written[key], read[key], atol=0.01)
        assert read["eye_start_ps"] == pytest.approx(written["eye_start_ps"] % UI_PS)
        assert read["eye_width_ps"] == pytest.approx(written["eye_width_ps"])


def test_case_tables_name_their_generator(tmp_path):
    paths = cases(tmp_path)
    assert len(paths) == 5
    for path in paths:
        assert path.read_text().splitlines()[1] == "# " + read_table(path)["source"]
        assert read_table(path)["source"].startswith(CASE_SOURCE)


# ---- Garbled or short tables -------------------------------------------------

@pytest.fixture
def good_table(tmp_path):
    path = tmp_path / "good.txt"
    write_table(path, [ramp_lane()], "One ramp lane.")
    return path


def test_short_table_fails(good_table):
    lines = good_table.read_text().splitlines()
    good_table.write_text("\n".join(lines[:100]) + "\n")
    with pytest.raises(ValueError, match="cut short"):
        read_table(good_table)


def test_missing_code_row_fails(good_table):
    lines = [line for line in good_table.read_text().splitlines() if line != lines_code(good_table, 17)]
    good_table.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_table(good_table)


def lines_code(path, code):
    return next(line for line in path.read_text().splitlines() if line.startswith(f"code 0 {code} "))


def test_garbled_number_fails(good_table):
    text = good_table.read_text().replace(lines_code(good_table, 5), "code 0 5 12x4.0 1704.0")
    good_table.write_text(text)
    with pytest.raises(ValueError, match="not a number"):
        read_table(good_table)


def test_missing_source_fails(good_table):
    lines = good_table.read_text().splitlines()
    good_table.write_text("\n".join(lines[:1] + lines[3:]) + "\n")
    with pytest.raises(ValueError):
        read_table(good_table)


def test_wrong_lengths_refused(tmp_path):
    short = ramp_lane()
    short["phase0_ps"] = short["phase0_ps"][:100]
    with pytest.raises(ValueError, match="128 phases"):
        write_table(tmp_path / "bad.txt", [short], "A short lane.")


# ---- Lane behaviour ----------------------------------------------------------

def test_trim_sign_and_range():
    thresholds = trim_thresholds(10.0)
    assert len(thresholds) == TRIMS
    assert thresholds[0] == pytest.approx(10.0)
    assert thresholds[16] == pytest.approx(10.0)
    # bit 4 high raises the threshold, low lowers it
    assert thresholds[17] == pytest.approx(12.0, abs=0.1)
    assert thresholds[1] == pytest.approx(8.0, abs=0.1)
    assert thresholds[31] == pytest.approx(54.0)
    assert thresholds[15] == pytest.approx(-34.0)
    assert np.all(np.diff(thresholds[16:]) > 0) and np.all(np.diff(thresholds[:16]) < 0)


def test_eye_folds_across_the_bit_boundary():
    assert in_eye(450.0, 400.0, 200.0)
    assert in_eye(1050.0, 400.0, 200.0)
    assert not in_eye(1150.0, 400.0, 200.0)
    assert not in_eye(350.0, 400.0, 200.0)


def test_complete_eyes_skip_cut_ends():
    # 10 ps a code from 0 ps, eye from 100 ps for 300 ps: open at codes 10..39,
    # 60..89 and 110..127, the last cut by the end of the range
    assert complete_eyes(ramp_lane(start_ps=0.0)) == [(10, 39), (60, 89)]
    # from 150 ps the eye at code 0 is cut by the start of the range
    assert complete_eyes(ramp_lane(start_ps=150.0)) == [(45, 74), (95, 124)]
