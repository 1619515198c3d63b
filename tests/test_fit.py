# ---------------------------------------------------------------------------
#  test_fit.py   known answers of the model's parameter fit
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

CASES = ROOT / "tests/cases/fit"


# ---------------------------------------------------------------------------
#  Known answers
# ---------------------------------------------------------------------------

def test_coil_recovered():
    freqs = fit.AC_FREQS
    omega = 2 * np.pi * freqs
    admittance = 1 / (2.8 + 1j * omega * 2.0e-9) + 1j * omega * 12e-15
    params = fit.fit_coil(freqs, admittance)
    assert params["l_coil"] == pytest.approx(2.0e-9, rel=1e-3)
    assert params["r_coil"] == pytest.approx(2.8, rel=1e-2)
    assert params["c_coil"] == pytest.approx(12e-15, abs=1e-15)


def test_varactor_recovered():
    known = {"cv_min": 300e-15, "cv_max": 500e-15, "cv_v0": -0.3, "cv_w": 0.6, "cv_k": 10e-15}
    volts = fit.CV_GATE - fit.CV_WELL
    params = fit.fit_varactor(volts, fit.cv_curve(volts, known))
    for name, value in known.items():
        assert params[name] == pytest.approx(value, rel=0.02, abs=1e-15)


def test_varactor_effective_of_flat_curve():
    flat = {"cv_min": 200e-15, "cv_max": 200e-15, "cv_v0": 0, "cv_w": 0.5, "cv_k": 0}
    # two gates in series across the tank
    assert fit.varactor_effective(flat, 0.4, 0.6, 0.7) == pytest.approx(100e-15, rel=1e-6)


def test_describing_function_of_rc():
    freq, amp, g, c = 2.4e9, 0.7, -4e-3, 900e-15
    time = np.linspace(0, fit.DF_CYCLES / freq, fit.DF_CYCLES * 200 + 1)
    phase = 2 * np.pi * freq * time
    table = {"time": time,
             "idrv": g * amp * np.sin(phase) + c * amp * 2 * np.pi * freq * np.cos(phase)
             + 1e-4 * np.sin(3 * phase),
             "vcm": np.full_like(time, 0.38),
             "iaac": np.full_like(time, -1e-6)}
    result = fit.describe(table, freq, amp)
    assert result["g"] == pytest.approx(g, rel=1e-3)
    assert result["c"] == pytest.approx(c, rel=1e-3)
    assert result["vcm"] == pytest.approx(0.38)
    assert result["iaac"] == pytest.approx(-1e-6)


def test_tank_frequency():
    params = {"l_coil": 2e-9, "r_coil": 0.0, "c_coil": 0.0}
    freq = fit.tank_freq(params, 2e-12)
    assert freq == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-21)))


def test_model_card(tmp_path):
    path = tmp_path / "vt_vco.model"
    fit.write_model(path, {"l_coil": 2e-9, "c0": 1.8e-12})
    text = path.read_text()
    assert text.startswith(".model vt_vco_fit vt_vco (")
    assert text.count(".model") == 1
    assert "l_coil = 2.000000e-09" in text


# ---------------------------------------------------------------------------
#  Bad input
# ---------------------------------------------------------------------------

def test_table_read():
    table = fit.read_table(CASES / "table_good.txt")
    assert list(table) == ["frequency", "yr", "yi"]
    assert table["yi"][1] == pytest.approx(-2.5e-3)


def test_garbled_table_fails():
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "table_garbled.txt")


def test_short_row_fails():
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "table_short_row.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "absent.txt")


def test_bad_varactor_curve_fails():
    volts = fit.CV_GATE - fit.CV_WELL
    with pytest.raises(fit.FitError):
        fit.fit_varactor(volts, np.where(volts > 0, 1e-13, -1e-13))


def test_nan_parameter_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.write_model(tmp_path / "vt_vco.model", {"l_coil": float("nan")})


def test_missing_corner_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert fit.main(["--out", str(tmp_path)]) == 1
    assert not (tmp_path / "vt_vco.model").exists()


# ---------------------------------------------------------------------------
#  Loop time constants
# ---------------------------------------------------------------------------

LOOP_POINT = {"g_tank": 4e-3, "vctrl": 0.28, "a_set": 0.7, "freq": 2.4e9}
LOOP_PARAMS = {"gm_max": 24e-3, "v_sat": 0.2, "r_coil": 3.0, "l_coil": 2e-9, "r_cm": 10e3}
SLOPE = 20.0                    # relative conductance against VCTRL, 1/V


def model_drive():
    loss = 3.0 / (2 * math.pi * 2.4e9 * 2e-9) ** 2 + 1 / 20e3
    gain = loss / fit.limiter_conductance(0.7, 0.2)
    return (2 - 2 * gain / 24e-3) * 0.7 / 0.75


def step_rows(tau_det, tau_loop):
    """Per-cycle rows of a step run whose loop is the model's own."""
    time = (np.arange(fit.LOOP_CYCLES) + 0.5) / 2.4e9
    step = math.log(1 + fit.LOOP_STEP)
    loop = -model_drive() / tau_loop * (time - tau_det * (1 - np.exp(-time / tau_det)))
    vctrl = 0.28 + loop * step / SLOPE
    det = 0.29 + 0.008 * np.exp(-time / tau_det)
    return np.stack([time, np.full_like(time, -4e-3), det, vctrl], axis=1)


def test_loop_fit_recovers_the_models_own_loop():
    limiting = fit.limiter_slope(0.7, 0.2)
    times = fit.loop_fit(step_rows(3.6e-9, 25e-9), LOOP_POINT, LOOP_PARAMS, limiting, SLOPE)
    assert times["tau_env"] == pytest.approx(3.6e-9, abs=0.1e-9)
    assert times["tau_loop"] == pytest.approx(25e-9, rel=0.02)


def test_faster_loop_gives_shorter_settling():
    limiting = fit.limiter_slope(0.7, 0.2)
    slow = fit.loop_fit(step_rows(3.6e-9, 40e-9), LOOP_POINT, LOOP_PARAMS, limiting, SLOPE)
    fast = fit.loop_fit(step_rows(3.6e-9, 20e-9), LOOP_POINT, LOOP_PARAMS, limiting, SLOPE)
    assert fast["settle"] < slow["settle"]
    assert fast["tau_loop"] < slow["tau_loop"]


def test_loop_that_does_not_act_fails():
    rows = step_rows(3.6e-9, 25e-9)
    rows[:, 3] = 0.28 - (rows[:, 3] - 0.28)
    with pytest.raises(fit.FitError, match="no loop time constants"):
        fit.loop_fit(rows, LOOP_POINT, LOOP_PARAMS, 0.9, SLOPE)


def test_closed_loop_of_a_pure_integrator():
    # limiting * u = -k * integral of (u - step): u closes as exp(-k t / limiting)
    period, rate, limiting = 1e-10, 1e8, 1.0
    response = -rate * (np.arange(fit.LOOP_HORIZON) + 1) * period
    settle = fit.closed_settle(response, limiting, period)
    expected = limiting / rate * math.log(fit.LOOP_STEP / fit.SETTLE_BAND)
    assert settle == pytest.approx(expected, rel=0.05)


def test_limiter_conductance_of_a_small_and_a_large_sine():
    assert fit.limiter_conductance(0.001, 0.2) == pytest.approx(1.0, rel=1e-4)
    assert fit.limiter_conductance(20.0, 0.2) == pytest.approx(4 / math.pi * 0.2 / 20.0, rel=0.02)


def test_limiter_slope_of_a_hard_limit():
    assert fit.limiter_slope(20.0, 0.2) == pytest.approx(1.0, abs=0.01)
    assert fit.limiter_slope(0.01, 0.2) == pytest.approx(0.0, abs=0.01)

