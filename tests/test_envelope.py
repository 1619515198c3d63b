# ---------------------------------------------------------------------------
#  test_envelope.py   known answers for the envelope measurements
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import envelope  # noqa: E402

FREQUENCY = 2.4e9
STEP = 2e-12


def carrier(time, amplitude):
    return amplitude * np.sin(2 * math.pi * FREQUENCY * time + 0.3)


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return str(path)


def second_order(time, step, zeta, omega):
    """Unit step response of a second-order low-pass, zero before the step."""
    t = np.clip(time - step, 0, None)
    root = math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * t) * (np.cos(omega * root * t) + zeta / root * np.sin(omega * root * t))
    return np.where(time > step, response, 0.0)


# ---------------------------------------------------------------------------
#  Start-up
# ---------------------------------------------------------------------------

def test_start_up_time_of_a_first_order_rise(tmp_path):
    time = np.arange(0, 200e-9, STEP)
    tau = 15e-9
    amplitude = 0.7 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / tau))
    path = write(tmp_path / "w.txt", time, carrier(time, amplitude))
    times, peaks = envelope.envelope(*envelope.read_wave(path))
    t90, final = envelope.start_up_time(times, peaks, time[-1])
    assert final == pytest.approx(0.7, rel=0.005)
    # 90% of a first-order rise is 2.303 tau after its start
    assert t90 == pytest.approx(20e-9 + tau * math.log(10), abs=0.5e-9)


def test_start_up_time_is_the_last_entry_after_a_quench(tmp_path):
    time = np.arange(0, 200e-9, STEP)
    amplitude = np.where(time < 30e-9, 0.9, np.where(time < 60e-9, 0.05, 0.7))
    path = write(tmp_path / "w.txt", time, carrier(time, amplitude))
    t90, _ = envelope.start_up_time(*envelope.envelope(*envelope.read_wave(path)), time[-1])
    assert t90 == pytest.approx(60e-9, abs=0.5e-9)


def test_start_up_fails_when_the_envelope_has_not_settled(tmp_path):
    time = np.arange(0, 100e-9, STEP)
    amplitude = 0.7 * time / time[-1]
    path = write(tmp_path / "w.txt", time, carrier(time, amplitude))
    with pytest.raises(envelope.MeasureError, match="not settled"):
        envelope.start_up_time(*envelope.envelope(*envelope.read_wave(path)), time[-1])


def tail(time, start, tau, level=0.73):
    """A linear rise to 70% of level at start, then closing in with tau."""
    rise = 0.7 * level * np.clip((time - 20e-9) / (start - 20e-9), 0, 1)
    closing = level * (1 - 0.3 * np.exp(-np.clip(time - start, 0, None) / tau))
    return np.where(time < start, rise, closing)


def test_start_up_fails_on_a_slow_tail(tmp_path):
    # true t90 is 60 + 100 ln 3 = 170 ns; a final level from the last 10 ns gives 98 ns
    time = np.arange(0, 160e-9 + STEP / 2, STEP)
    path = write(tmp_path / "w.txt", time, carrier(time, tail(time, 60e-9, 100e-9)))
    with pytest.raises(envelope.MeasureError, match="not settled"):
        envelope.start_up_time(*envelope.envelope(*envelope.read_wave(path)), time[-1])


@pytest.mark.parametrize("start", [100e-9, 130e-9])
def test_start_up_on_a_tail_still_closing_in(tmp_path, start):
    # t90 at start + tau ln 3: 133 ns, and 163 ns after the run's end
    time = np.arange(0, 160e-9 + STEP / 2, STEP)
    path = write(tmp_path / "w.txt", time, carrier(time, tail(time, start, 30e-9)))
    t90, final = envelope.start_up_time(*envelope.envelope(*envelope.read_wave(path)), time[-1])
    assert final == pytest.approx(0.73, rel=0.003)
    assert t90 == pytest.approx(start + 30e-9 * math.log(3), abs=1e-9)


def test_a_dead_tank_fails(tmp_path):
    time = np.arange(0, 50e-9, STEP)
    path = write(tmp_path / "w.txt", time, 1e-3 + 0 * time)
    with pytest.raises(envelope.MeasureError, match="does not oscillate"):
        envelope.envelope(*envelope.read_wave(path))


# ---------------------------------------------------------------------------
#  Overshoot
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_overshoot_of_a_second_order_step(tmp_path, zeta):
    time = np.arange(0, 400e-9, STEP)
    omega = 2 * math.pi * 20e6
    amplitude = 0.70 + 0.07 * second_order(time, 100e-9, zeta, omega)
    path = write(tmp_path / "w.txt", time, carrier(time, amplitude))
    percent, initial, final = envelope.overshoot(*envelope.envelope(*envelope.read_wave(path)), 100e-9, time[-1])
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    assert initial == pytest.approx(0.70, rel=0.005)
    assert final == pytest.approx(0.77, rel=0.005)
    assert percent == pytest.approx(expected, abs=1.0)


def test_overshoot_of_a_step_down_is_positive(tmp_path):
    time = np.arange(0, 400e-9, STEP)
    amplitude = 0.77 - 0.07 * second_order(time, 100e-9, 0.5, 2 * math.pi * 20e6)
    path = write(tmp_path / "w.txt", time, carrier(time, amplitude))
    percent, _, _ = envelope.overshoot(*envelope.envelope(*envelope.read_wave(path)), 100e-9, time[-1])
    assert percent == pytest.approx(16.3, abs=1.0)


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_aac_reports_the_worse_of_two_steps(tmp_path, capsys, order):
    time = np.arange(0, 800e-9, STEP)
    omega = 2 * math.pi * 20e6
    up = 0.07 * second_order(time, 100e-9, order[0], omega)
    down = 0.07 * second_order(time, 450e-9, order[1], omega)
    path = write(tmp_path / "w.txt", time, carrier(time, 0.70 + up - down))
    assert envelope.main(["aac", path, "--steps", "100e-9:450e-9", "450e-9:800e-9"]) == 0
    printed = capsys.readouterr().out
    worst = float(printed.split("overshoot_pct = ")[1].split()[0])
    assert worst == pytest.approx(100 * math.exp(-0.3 * math.pi / math.sqrt(1 - 0.09)), abs=1.0)


def first_order_steps(tau, stop=300e-9):
    time = np.arange(0, stop, STEP)
    rise = 0.07 * np.where(time > 100e-9, 1 - np.exp(-np.clip(time - 100e-9, 0, None) / tau), 0.0)
    return time, 0.70 + rise


def test_settling_time_of_a_first_order_step(tmp_path, capsys):
    time, level = first_order_steps(10e-9)
    path = write(tmp_path / "w.txt", time, carrier(time, level))
    assert envelope.main(["aac", path, "--steps", "100e-9:300e-9"]) == 0
    printed = capsys.readouterr().out
    settle = float(printed.split("settle_ns = ")[1].split()[0])
    assert settle == pytest.approx(10 * math.log(0.07 / (0.01 * 0.77)), abs=0.6)


def test_settling_time_of_a_slow_tail_is_extrapolated(tmp_path, capsys):
    time, level = first_order_steps(60e-9)
    path = write(tmp_path / "w.txt", time, carrier(time, level))
    assert envelope.main(["aac", path, "--steps", "100e-9:220e-9"]) == 0
    printed = capsys.readouterr().out
    settle = float(printed.split("settle_ns = ")[1].split()[0])
    assert settle > 120
    assert settle == pytest.approx(60 * math.log(0.07 / (0.01 * 0.77)), rel=0.1)


def test_a_step_that_moves_nothing_fails(tmp_path):
    time = np.arange(0, 300e-9, STEP)
    path = write(tmp_path / "w.txt", time, carrier(time, 0.7 + 0 * time))
    with pytest.raises(envelope.MeasureError, match="moved the envelope"):
        envelope.overshoot(*envelope.envelope(*envelope.read_wave(path)), 100e-9, time[-1])


# ---------------------------------------------------------------------------
#  Amplitude and input
# ---------------------------------------------------------------------------

def test_settled_amplitude(tmp_path, capsys):
    time = np.arange(0, 60e-9, STEP)
    path = write(tmp_path / "w.txt", time, carrier(time, 0.65))
    assert envelope.main(["settled", path, "--window", "30e-9", "60e-9"]) == 0
    assert float(capsys.readouterr().out.split("amp_v = ")[1]) == pytest.approx(0.65, rel=0.005)


@pytest.mark.parametrize("sign", [1, -1])
def test_amplitude_still_closing_in_is_extrapolated(tmp_path, sign):
    # 0.70 V approached with a 20 ns time constant, still 5% off at the end
    time = np.arange(0, 60e-9, STEP)
    amplitude = 0.70 - sign * 0.70 * 0.05 * np.exp(-(time - 60e-9) / 20e-9)
    path = write(tmp_path / "w.txt", time, carrier(time, amplitude))
    level, last = envelope.final_level(*envelope.envelope(*envelope.read_wave(path)), 30e-9, 60e-9)
    assert abs(last - 0.70) > 0.01
    assert level == pytest.approx(0.70, rel=0.003)


def test_a_ringing_amplitude_is_not_settled(tmp_path):
    time = np.arange(0, 60e-9, STEP)
    amplitude = 0.70 + 0.05 * np.cos(2 * math.pi * time / 26e-9)
    path = write(tmp_path / "w.txt", time, carrier(time, amplitude))
    with pytest.raises(envelope.MeasureError, match="not settled"):
        envelope.final_level(*envelope.envelope(*envelope.read_wave(path)), 30e-9, 60e-9)


def test_missing_file_fails(tmp_path, capsys):
    assert envelope.main(["startup", str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "w.txt"
    path.write_text("0 0.1\n1e-12 abc\n")
    assert envelope.main(["startup", str(path)]) == 1
    assert "unreadable" in capsys.readouterr().err


@pytest.mark.parametrize("figure", [["startup"], ["settled", "--window", "30e-9", "60e-9"],
                                    ["aac", "--steps", "60e-9:100e-9"]])
def test_a_truncated_file_fails(tmp_path, capsys, figure):
    time = np.arange(0, 150e-9 + STEP / 2, STEP)
    path = write(tmp_path / "w.txt", time, carrier(time, 0.7))
    assert envelope.main([figure[0], path, *figure[1:], "--stop", "160e-9"]) == 1
    assert "ends at 150 ns, before the run's stop time 160 ns" in capsys.readouterr().err


@pytest.mark.parametrize("stop", [160e-9, 160e-9 * (1 + 5e-7)])
def test_a_complete_file_passes(tmp_path, capsys, stop):
    time = np.arange(0, 160e-9 + STEP / 2, STEP)
    path = write(tmp_path / "w.txt", time, carrier(time, tail(time, 60e-9, 15e-9)))
    assert envelope.main(["startup", path, "--stop", str(stop)]) == 0
    assert "t90_ns = " in capsys.readouterr().out


def test_time_running_backwards_fails(tmp_path):
    time = np.arange(0, 20e-9, STEP)[::-1]
    path = write(tmp_path / "w.txt", time, carrier(time, 0.6))
    with pytest.raises(envelope.MeasureError, match="does not increase"):
        envelope.read_wave(path)


def test_a_step_window_outside_the_run_fails(tmp_path, capsys):
    time = np.arange(0, 300e-9, STEP)
    path = write(tmp_path / "w.txt", time, carrier(time, 0.7 + 0.07 * (time > 100e-9)))
    assert envelope.main(["aac", path, "--steps", "100e-9:900e-9"]) == 1
    assert "outside the run" in capsys.readouterr().err


# ---------------------------------------------------------------------------
#  Peaks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("step, tolerance", [(10e-12, 1e-4), (20e-12, 5e-4), (30e-12, 2e-3)])
def test_peaks_do_not_depend_on_the_time_step(tmp_path, step, tolerance):
    time = np.arange(0, 20e-9, step)
    time = time + np.where(np.arange(len(time)) % 3 == 1, 0.3 * step, 0.0)
    path = write(tmp_path / "w.txt", time, carrier(time, 0.7))
    _, peaks = envelope.envelope(*envelope.read_wave(path))
    assert peaks.min() == pytest.approx(0.7, rel=tolerance)
    assert peaks.max() == pytest.approx(0.7, rel=tolerance)
