# ---------------------------------------------------------------------------
#  test_bank_units.py   joined bank units against the full extraction
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FULL = ROOT / "build/extracted/vt_bank.spice"
JOINED = ROOT / "build/joined/vt_bank.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

FREQUENCY = 2.4e9
TOLERANCE = 1e-3
VCM = 0.35

# name: (MOS, passives, VDD, temperature), as in the sign-off corners
CORNERS = {"typ":      ("tt", "typ", 1.20, 25),
           "fast_hot": ("ff", "wcs", 1.08, 125)}
CODES = (0, 16, 31)


def admittance(folder, netlist, corner, code):
    """Differential admittance of the bank between OUTP and OUTN (S)."""
    process, passives, vdd, temp = CORNERS[corner]
    bits = " ".join(f"c{bit}" for bit in range(5))
    deck = [f"* bank admittance, {netlist.name}",
            f".temp {temp}",
            f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/models/cornerCAP.lib cap_{passives}",
            f".lib {MODELS}/models/cornerRES.lib res_{passives}",
            f".include {netlist}",
            f"xbank outp outn {bits} vdd 0 vt_bank",
            f"vdd vdd 0 {vdd}",
            f"vp outp 0 dc {VCM} ac 0.5",
            f"vn outn 0 dc {VCM} ac 0.5 180"]
    deck += [f"vc{bit} c{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5)]
    deck += [".control",
             "set num_threads=1",
             f"ac lin 1 {FREQUENCY} {FREQUENCY}",
             "let y = (i(vn) - i(vp)) / 2",
             "let y_real = real(y)",
             "let y_imag = imag(y)",
             "echo y_real = $&y_real",
             "echo y_imag = $&y_imag",
             ".endc",
             ".end"]
    (folder / "bank.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("\n".join([
        f"osdi {MODELS}/osdi/psp103.osdi",
        f"osdi {MODELS}/osdi/r3_cmc.osdi",
        "set ng_nomodcheck",
        "set numdgt=10"]) + "\n")
    environment = {**os.environ, "HOME": str(folder), "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", "bank.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^y_(real|imag) = (\S+)$", done.stdout, re.M))
    assert set(found) == {"real", "imag"}, done.stdout + done.stderr
    return complex(float(found["real"]), float(found["imag"]))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("code", CODES)
def test_joined_units_match_full_extraction(tmp_path, corner, code):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for netlist in (FULL, JOINED):
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing: run make extract")
    assert "gb4_OUTP" in JOINED.read_text(), "the joined bank has its units apart"

    (tmp_path / "full").mkdir()
    (tmp_path / "joined").mkdir()
    full = admittance(tmp_path / "full", FULL, corner, code)
    joined = admittance(tmp_path / "joined", JOINED, corner, code)
    assert full.imag > 0
    error = abs(joined - full) / abs(full)
    print(f"{corner} code {code}: C {full.imag / (2e-15 * 3.14159265 * FREQUENCY):.2f} fF, "
          f"G {full.real * 1e6:.1f} uS, error {error:.2e}")
    assert error <= TOLERANCE
