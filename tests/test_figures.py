# ---------------------------------------------------------------------------
#  test_figures.py   known answers for the row figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def detector_lines(ratios, zero=0.47):
    lines = [f"det0_tester = {zero}", "rep_tester = 0.468"]
    for code, ratio in zip((0, 16, 31), ratios):
        amplitude = 0.65
        lines += [f"det_c{code} = {zero + ratio * amplitude}", f"amp_c{code} = {amplitude}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
#  Detector
# ---------------------------------------------------------------------------

def test_detector_error_of_known_ratios(tmp_path):
    # mean -0.30, worst deviation 0.03: 10%
    values = figures.read_values(log(tmp_path, detector_lines([-0.27, -0.30, -0.33])))
    error, ratios = figures.detector_error(values)
    assert ratios == pytest.approx([-0.27, -0.30, -0.33])
    assert error == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("ratios", [[-0.30, -0.30, -0.36], [-0.36, -0.30, -0.30]])
def test_detector_error_takes_the_worst_code_in_either_order(tmp_path, ratios):
    values = figures.read_values(log(tmp_path, detector_lines(ratios)))
    error, _ = figures.detector_error(values)
    assert error == pytest.approx(0.04 / 0.32 * 100, rel=1e-6)


def test_detector_uses_the_tester_zero_level(tmp_path):
    # The same readings with a zero level 10 mV higher give other ratios.
    text = detector_lines([-0.27, -0.30, -0.33]).replace("det0_tester = 0.47", "det0_tester = 0.48")
    error, ratios = figures.detector_error(figures.read_values(log(tmp_path, text)))
    assert ratios[1] == pytest.approx(-0.30 - 0.01 / 0.65)
    assert error != pytest.approx(10.0, rel=1e-3)


def test_detector_with_a_code_missing_fails(tmp_path):
    text = "\n".join(line for line in detector_lines([-0.3] * 3).splitlines() if "c16" not in line)
    with pytest.raises(figures.FigureError, match="_c16"):
        figures.detector_error(figures.read_values(log(tmp_path, text)))


# ---------------------------------------------------------------------------
#  Pushing and count
# ---------------------------------------------------------------------------

def test_pushing_is_the_worst_code(tmp_path):
    text = "\n".join([
        "f_c0_low = 2.200e9", "f_c0_high = 2.203e9",
        "f_c16_low = 2.500e9", "f_c16_high = 2.494e9",
        "f_c31_low = 2.800e9", "f_c31_high = 2.801e9",
    ])
    assert figures.pushing(figures.read_values(log(tmp_path, text))) == pytest.approx(50.0)


def test_count_error_against_the_tank_frequency(tmp_path):
    # 2.44 GHz over 8 cycles of 40 MHz is 61 edges of DIV8
    values = figures.read_values(log(tmp_path, "count = 62\nf_tank = 2.44e9\n"))
    error, expected = figures.count_error(values)
    assert expected == pytest.approx(61.0)
    assert error == pytest.approx(1.0)


def test_count_error_is_not_signed(tmp_path):
    low = figures.count_error(figures.read_values(log(tmp_path, "count = 60\nf_tank = 2.44e9\n")))[0]
    assert low == pytest.approx(1.0)


def test_a_nan_figure_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="nan"):
        figures.count_error(figures.read_values(log(tmp_path, "count = nan\nf_tank = 2.44e9\n")))


def test_missing_log_fails(tmp_path, capsys):
    assert figures.main(["count", str(tmp_path / "none.log")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_unknown_figure_fails():
    assert figures.main(["noise"]) == 2


def test_measure_lines_with_their_window_are_read(tmp_path):
    text = "det0_tester         =  4.667436e-01 from=  1.900000e-06 to=  2.000000e-06\n"
    assert figures.read_values(log(tmp_path, text))["det0_tester"] == pytest.approx(0.4667436)
