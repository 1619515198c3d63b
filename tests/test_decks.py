# ---------------------------------------------------------------------------
#  test_decks.py   known answers for the decks' own measurements
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/decks"

# sign-off's header and settings, less the kit's
HEADER = [".param vdd=1.2", ".temp 27", ".option method=gear"]
SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
KIT_ONLY = ("altermod", "shell")

# starts the loop with a copy of the kit's transistor, which a stand-in lacks
KIT_INCLUDES = ("benches/prestart.inc",)

# KLU stops with "out of memory" on the stand-ins, so they keep the default solver
SOLVER = [".options", "klu"]

SINES = {"low": 2.345e9, "high": 3.1e9, "divide": 8, "drift": 0, "settle": 1e-9}
PRINTED = 1e-5          # echo prints six digits: 10 kHz in GHz


def run(folder, deck, stand_ins, **params):
    """The deck with stand-ins for its spice/ files: its "name = number" values and log."""
    path = ROOT / "benches" / deck
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "benches").mkdir()
    title, *lines = path.read_text().splitlines()
    kept = []
    for line in lines:
        words = line.split() or [""]
        if words[0] == ".include" and words[1].startswith("spice/"):
            line = f".include {CASES / stand_ins[words[1]]}"
        elif words[0] == ".include" and words[1] in KIT_INCLUDES:
            continue
        elif words[0] == ".include":
            shutil.copy(ROOT / words[1], folder / words[1])
        if words[0] not in KIT_ONLY and words != SOLVER:
            kept.append(line)
    cards = [f".param {name}={value}" for name, value in params.items()]
    (folder / "run.sp").write_text("\n".join([title, *HEADER, *cards, *kept]) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
    environment = {**os.environ, "HOME": str(folder), "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}, log


# ---------------------------------------------------------------------------
#  Tuning range
# ---------------------------------------------------------------------------

TUNE = {"spice/valtank.spice": "sines.spice"}


def settled_frequency(low, drift, settle):
    """f_second of the deck's first two 40-cycle windows within 0.5 MHz."""
    def cycles(time):
        return low * time + drift * settle * (1 - math.exp(-time / settle))

    def crossing(cycle):
        time = cycle / low
        for _ in range(20):
            time -= (cycles(time) - cycle) / (low + drift * math.exp(-time / settle))
        return time

    for now in (75e-9, 95e-9, 115e-9, 135e-9, 155e-9, 175e-9, 195e-9, 215e-9):
        first = math.ceil(cycles(now - 45e-9))
        start, middle, end = (crossing(first + cycle) for cycle in (0, 40, 80))
        if abs(40 / (end - middle) - 40 / (middle - start)) < 0.5e6:
            return 40 / (end - middle)
    raise AssertionError("the stand-in never settles")


def test_tune_reads_both_band_edges(tmp_path):
    values, _ = run(tmp_path, "tune.sp", TUNE, **SINES)
    assert values["f_low_ghz"] == pytest.approx(2.345, abs=PRINTED)
    assert values["f_high_ghz"] == pytest.approx(3.1, abs=PRINTED)
    assert values["div8_ratio"] == pytest.approx(1, abs=1e-4)


def test_tune_catches_a_lost_divider_edge(tmp_path):
    values, _ = run(tmp_path, "tune.sp", TUNE, **{**SINES, "divide": 4})
    assert values["div8_ratio"] == pytest.approx(2, abs=2e-4)


def test_tune_waits_for_a_settling_frequency(tmp_path):
    # 50 MHz high at the start, closing in with 20 ns
    values, _ = run(tmp_path, "tune.sp", TUNE, **{**SINES, "drift": 50e6, "settle": 20e-9})
    assert values["f_low_ghz"] == pytest.approx(settled_frequency(2.345e9, 50e6, 20e-9) / 1e9, abs=PRINTED)
    assert values["f_high_ghz"] == pytest.approx(settled_frequency(3.1e9, 50e6, 20e-9) / 1e9, abs=PRINTED)


def test_tune_gives_up_on_a_drifting_frequency(tmp_path):
    # 1 GHz high at the start, closing in with 1 us
    values, log = run(tmp_path, "tune.sp", TUNE, **{**SINES, "drift": 1e9, "settle": 1e-6})
    assert "tune: frequency still moving at code 0" in log
    assert "f_low_ghz" not in values and "f_high_ghz" not in values


# ---------------------------------------------------------------------------
#  Start-up
# ---------------------------------------------------------------------------

STARTUP = {"spice/valtank.spice": "envelope.spice"}
RISE = {"first": 0.7, "final": 0.7, "tau": 10e-9, "pause": 0, "rate": 0}


def envelope_at(time, first, final, tau, pause, rate):
    return first * (1 - math.exp(-time / 2e-9)) + (final - first) * (1 - math.exp(-max(time - pause, 0) / tau))


def settled_stop(**envelope):
    """First check time at which the deck's settle test holds, from the
    stand-in's envelope and loop output alone. The rms of vd over a
    window is the envelope's rms over sqrt(2)."""
    def mean(function, start):
        return sum(function(start + (step + 0.5) * 1e-10) for step in range(100)) / 100

    def level(time):
        return envelope_at(time, **envelope) ** 2 / 2

    def control(time):
        return envelope["rate"] * min(time, envelope["pause"])

    for now in (70e-9 + 10e-9 * step for step in range(20)):
        first, second, last = (math.sqrt(mean(level, now - offset)) for offset in (30e-9, 20e-9, 10e-9))
        moved = abs(mean(control, now - 10e-9) - mean(control, now - 30e-9))
        if abs(last - second) <= 0.0025 * last and abs(last - first) <= 0.005 * last \
                and moved <= 0.5e-3 and last > 0.2:
            return now
        ratio = (last - second) / (second - first) if abs(second - first) > 1e-6 else 1
        if now >= 160e-9 and 0 < ratio <= 0.7 and last > 0.2:
            return now
    return 260e-9


def stops(log):
    found = [float(value) for value in re.findall(r"^start with ramp = \d: stopped at (\S+) s$", log, re.M)]
    assert len(found) == 2, log
    return found


def test_startup_stops_once_settled(tmp_path):
    _, log = run(tmp_path, "startup.sp", STARTUP, **RISE)
    assert settled_stop(**RISE) < 100e-9
    assert stops(log) == pytest.approx([settled_stop(**RISE)] * 2, abs=0.1e-9)
    for wave in ("startup.txt", "enstart.txt"):
        assert (tmp_path / wave).is_file()


def test_startup_stops_on_a_tail_that_closes_in(tmp_path):
    # 0.5 V until 100 ns while the loop output ramps, then on to 0.7 V with
    # 25 ns: steps that shrink by 0.67 every 10 ns
    tail = {**RISE, "first": 0.5, "pause": 100e-9, "rate": 1e6, "tau": 25e-9}
    _, log = run(tmp_path, "startup.sp", STARTUP, **tail)
    assert settled_stop(**tail) == pytest.approx(160e-9)
    assert stops(log) == pytest.approx([160e-9] * 2, abs=0.1e-9)


def test_startup_runs_on_while_the_envelope_moves(tmp_path):
    _, log = run(tmp_path, "startup.sp", STARTUP, **{**RISE, "first": 0.3, "tau": 1e-6})
    assert stops(log) == pytest.approx([260e-9] * 2, abs=0.1e-9)


def test_startup_does_not_stop_on_a_pause(tmp_path):
    # a level of 0.5 V from 10 to 100 ns while the loop output ramps
    pause = {**RISE, "first": 0.5, "pause": 100e-9, "rate": 1e6}
    _, log = run(tmp_path, "startup.sp", STARTUP, **pause)
    assert stops(log) == pytest.approx([settled_stop(**pause)] * 2, abs=0.1e-9)
    assert min(stops(log)) > 100e-9


# ---------------------------------------------------------------------------
#  Negative conductance
# ---------------------------------------------------------------------------

TANK = {"spice/valtank.spice": "tank.spice"}

@pytest.mark.parametrize("pair, tank", [(6e-3, 1e-3), (2.5e-3, 2e-3)])
def test_gm_ratio_of_an_ideal_pair_over_its_tank(tmp_path, pair, tank):
    # the pair falls to half at code 31, the worst code
    values, _ = run(tmp_path, "gm.sp", TANK, gn=pair, gt=tank, cubic=0)
    assert values["gm_ratio"] == pytest.approx(pair / 2 / tank, rel=0.01)
    assert values["gm_worst_code"] == 31
    assert values["tail_vds"] == pytest.approx(1.0, abs=1e-6)


# ---------------------------------------------------------------------------
#  Count
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("word", [0b1001101011, 0b1010011100])
def test_count_reads_the_word_at_valid(tmp_path, word):
    stand_ins = {"spice/valtank.spice": "sines.spice", "spice/vt_ctrl_cosim.spice": "word.spice"}
    values, _ = run(tmp_path, "count.sp", stand_ins, **SINES, word=word)
    assert values["count"] == word
    # test code 16, with CTEST at an eighth
    assert values["f_tank"] == pytest.approx(2.345e9 + 0.755e9 * 16 / 31, rel=1e-5)
    assert values["ctest_ratio"] == pytest.approx(8, abs=1e-3)


# ---------------------------------------------------------------------------
#  Phase noise
# ---------------------------------------------------------------------------

# 1 kohm, 1 nH and 4.398 pF at 27 C; the pair holds 0.60 V at code 16
NOISY = {"gt": 1e-3, "gn": 5e-3, "cubic": 0.01}
RESONANCE = 1 / (2 * math.pi * math.sqrt(1e-9 * 4.398e-12))
QUALITY = 2 * math.pi * RESONANCE * 4.398e-12 * 1e3
NOISE = math.sqrt(4 * 1.380649e-23 * 300.15 / 1e3)


def test_phase_noise_of_a_tank_and_its_resistor(tmp_path):
    values, _ = run(tmp_path, "phase_noise.sp", TANK, **NOISY)
    assert values["q_loaded"] == pytest.approx(QUALITY, rel=0.02)
    assert values["noise_pa_rthz"] == pytest.approx(NOISE * 1e12, rel=0.02)


def test_phase_noise_follows_leeson(tmp_path):
    # cubic term: 4 (gn (1 - 16/62) - gt) / 3 cubic = 0.601^2, 2% less with gear's damping
    values, _ = run(tmp_path, "phase_noise.sp", TANK, **NOISY)
    leeson = NOISE ** 2 * 1e6 / 0.60 ** 2 * (RESONANCE / (2 * QUALITY * 1e6)) ** 2
    assert values["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(leeson), abs=0.3)
