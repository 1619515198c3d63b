# ---------------------------------------------------------------------------
#  test_kick.py   the start-up bench's noise kick repeats from its seed
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def kick_line():
    """The kick source exactly as the start-up bench has it."""
    lines = [line for line in (ROOT / "benches/startup.sp").read_text().splitlines() if line.startswith("ikick")]
    assert len(lines) == 1, "benches/startup.sp should hold one ikick source"
    assert "trrandom" in lines[0], "the kick should be a seeded trrandom source"
    return lines[0]


def run_kick(folder, seed):
    """The kick into 1 kohm, as a plain deck with its seed: the kick's samples."""
    source = re.sub(r"^ikick\s+\S+\s+\S+", "ikick 0 node", kick_line())
    deck = folder / f"kick{seed}.sp"
    deck.write_text(f"""* kick alone
.option seed={seed}
{source}
rload node 0 1k
.control
tran 10p 50n
wrdata {folder}/kick{seed}.txt v(node)
.endc
.end
""")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return np.loadtxt(folder / f"kick{seed}.txt")[:, 1]


def test_the_kick_repeats_from_the_same_seed(tmp_path):
    first, second = run_kick(tmp_path, 1), run_kick(tmp_path, 1)
    assert len(first) == len(second)
    assert np.array_equal(first, second)


def test_another_seed_gives_another_kick(tmp_path):
    assert not np.array_equal(run_kick(tmp_path, 1), run_kick(tmp_path, 2))


def test_the_kick_has_the_size_the_bench_states(tmp_path):
    # 1.57 uA rms into 1 kohm: 1.57 mV rms
    samples = run_kick(tmp_path, 1)
    assert np.std(samples) == pytest.approx(1.57e-3, rel=0.15)


def test_the_kick_is_the_tank_noise_density_at_the_carrier():
    # held values of rms a for t each: 2 a^2 t sinc^2(f t), one-sided
    match = re.search(r"trrandom\(2 (\S+)p 0 (\S+)u\)", kick_line())
    assert match, "the kick should be trrandom(2 Tp 0 Au)"
    hold, rms = float(match.group(1)) * 1e-12, float(match.group(2)) * 1e-6
    density = np.sqrt(2 * rms ** 2 * hold * np.sinc(2.4e9 * hold) ** 2)
    assert density == pytest.approx(20e-12, rel=0.05)
