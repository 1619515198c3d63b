# ---------------------------------------------------------------------------
#  test_calibration.py   known answers for the calibration bench's readings
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibration  # noqa: E402

# search.log, codes.log and vt_vco.model are from one run of the bench at
# slow_hot, and the other cases are copies of them with one line changed.
# search_unmeasured_level.log has code2's measure failed as ngspice reports
# it, with the deck's mark printed in place of the level.
CASES = Path(__file__).resolve().parent / "cases/calibration"
VDD   = 1.08


def values(name):
    path = CASES / name
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return calibration.read_values(path.read_text())


def text(name):
    path = CASES / name
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path.read_text()


# ---------------------------------------------------------------------------
#  Chosen code
# ---------------------------------------------------------------------------

def test_chosen_code_of_a_finished_search():
    assert calibration.chosen_code(values("search.log"), VDD) == 19


@pytest.mark.parametrize("case, message", [
    ("search_no_done.log",     "cal_done never rose"),
    ("search_half_level.log",  "not a logic level"),
    ("search_missing_bit.log", "level_code3"),
    ("search_unmeasured_level.log", "code2 was not measured"),
])
def test_unreadable_search_fails(case, message):
    with pytest.raises(calibration.CalibrationError, match=message):
        calibration.chosen_code(values(case), VDD)


def test_unmeasured_level_passes_the_log_check_and_fails_the_reading():
    calibration.check_log(text("search_unmeasured_level.log"))
    with pytest.raises(calibration.CalibrationError, match="not measured"):
        calibration.chosen_code(values("search_unmeasured_level.log"), VDD)


@pytest.mark.parametrize("level", [-0.3, VDD + 0.2])
def test_level_outside_the_rails_fails(level):
    readings = values("search.log")
    readings["level_code4"] = level
    with pytest.raises(calibration.CalibrationError, match="outside the rails"):
        calibration.chosen_code(readings, VDD)


def test_ngspice_error_fails_and_failed_measure_does_not():
    calibration.check_log(text("search.log"))
    calibration.check_log("Error: measure  level  find(AT) : out of interval\n")
    with pytest.raises(calibration.CalibrationError, match="Error on line 14"):
        calibration.check_log(text("search_error.log"))


# ---------------------------------------------------------------------------
#  Best code
# ---------------------------------------------------------------------------

def test_best_code_of_every_code_run():
    frequencies = calibration.code_frequencies(values("codes.log"))
    assert len(frequencies) == 32
    assert all(low < high for low, high in zip(frequencies, frequencies[1:]))
    assert calibration.best_code(frequencies) == 19
    assert frequencies[19] == pytest.approx(2.43781e9, abs=10e3)


@pytest.mark.parametrize("case, message", [
    ("codes_unsettled.log", "code 7: not settled"),
    ("codes_missing.log",   "tb_c12"),
    ("codes_garbled.log",   "ta_c25"),
])
def test_unreadable_code_run_fails(case, message):
    with pytest.raises(calibration.CalibrationError, match=message):
        calibration.code_frequencies(values(case))


def test_tie_goes_to_the_upper_code():
    frequencies = [2.3e9 + 10e6 * code for code in range(32)]
    frequencies[14], frequencies[15] = 2.435e9, 2.445e9
    assert calibration.best_code(frequencies) == 15


def test_short_frequency_list_fails():
    with pytest.raises(calibration.CalibrationError, match="31 code frequencies"):
        calibration.best_code([2.44e9] * 31)


# ---------------------------------------------------------------------------
#  Fit output and deck
# ---------------------------------------------------------------------------

def test_model_card():
    calibration.check_card(text("vt_vco.model"))
    for garbled in (text("vt_vco_two_cards.model"), "", text("vt_vco.model").replace("vt_vco_fit", "vt_vco_x")):
        with pytest.raises(calibration.CalibrationError, match="model cards"):
            calibration.check_card(garbled)


def test_search_deck_sets_target_244_and_long_window():
    deck = calibration.search_deck("header.spice", "vt_vco.model", VDD)
    assert "xctrl  clk rst div8 cal lo lo hi hi hi hi lo hi lo lo lo lo lo lo lo lo lo\n" in deck
    assert "set num_threads=1" in deck
    assert f"let level = {calibration.UNMEASURED}\n" in deck
