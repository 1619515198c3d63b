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


AMPLITUDES = (0.55, 0.65, 0.75)
ZEROS      = (0.46, 0.47, 0.48)


def detector_lines(ratios, zeros=ZEROS):
    """Nine readings, one ratio (DET - DET0) / A for each code and level in turn."""
    lines = [f"det0_l{level} = {zero}" for level, zero in zip((1, 2, 3), zeros)]
    lines.append("rep_tester = 0.468")
    points = [(code, level) for code in (0, 16, 31) for level in (1, 2, 3)]
    for (code, level), ratio in zip(points, ratios):
        amplitude = AMPLITUDES[level - 1]
        det = zeros[level - 1] + ratio * amplitude
        lines += [f"det_c{code}_l{level} = {det}", f"amp_c{code}_l{level} = {amplitude}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
#  Detector
# ---------------------------------------------------------------------------

def test_detector_error_of_a_proportional_reading(tmp_path):
    values = figures.read_values(log(tmp_path, detector_lines([-0.30] * 9)))
    error, ratios = figures.detector_error(values)
    assert ratios == pytest.approx([-0.30] * 9)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_detector_error_of_a_square_law_reading(tmp_path):
    # DET - DET0 = -0.46 A^2 at 0.55, 0.65 and 0.75 V: the line through zero
    # has slope -0.46 * sum(A^3) / sum(A^2), and the worst point is 0.55 V.
    ratios = [-0.46 * AMPLITUDES[level] for _ in range(3) for level in range(3)]
    error, _ = figures.detector_error(figures.read_values(log(tmp_path, detector_lines(ratios))))
    slope = 0.46 * sum(a ** 3 for a in AMPLITUDES) / sum(a ** 2 for a in AMPLITUDES)
    assert error == pytest.approx(abs(0.46 * 0.55 - slope) / slope * 100, rel=1e-6)
    assert error > 10


@pytest.mark.parametrize("worst", [0, 8])
def test_detector_error_takes_the_worst_point_in_either_order(tmp_path, worst):
    ratios = [-0.30] * 9
    ratios[worst] = -0.36
    error, _ = figures.detector_error(figures.read_values(log(tmp_path, detector_lines(ratios))))
    amplitudes = [AMPLITUDES[level] for _ in range(3) for level in range(3)]
    rises = [r * a for r, a in zip(ratios, amplitudes)]
    slope = sum(r * a for r, a in zip(rises, amplitudes)) / sum(a * a for a in amplitudes)
    assert error == pytest.approx(abs(-0.36 - slope) / abs(slope) * 100, rel=1e-6)


def test_detector_uses_the_zero_level_of_each_reference(tmp_path):
    # The same readings against one common zero level are no longer proportional.
    text = detector_lines([-0.30] * 9).replace("det0_l1 = 0.46", "det0_l1 = 0.47")
    error, ratios = figures.detector_error(figures.read_values(log(tmp_path, text)))
    assert ratios[0] == pytest.approx(-0.30 - 0.01 / 0.55)
    assert error > 1


def test_detector_with_a_code_missing_fails(tmp_path):
    text = "\n".join(line for line in detector_lines([-0.3] * 9).splitlines() if "c16" not in line)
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
