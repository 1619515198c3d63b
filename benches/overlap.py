#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  overlap.py   least overlap of adjacent codes' tuning ranges
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import model  # noqa: E402

SWEEP = 3                     # VTUNE points from 0.1 V to VDD - 0.1 V


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        settings = fit.corner()
        vdd = settings["vdd"]
        fit.fit(folder / "fit")
        tunes = [0.1 + (vdd - 0.2) * step / (SWEEP - 1) for step in range(SWEEP)]
        points = [(code, vtune) for code in range(fit.CODES) for vtune in tunes]
        freqs = model.model_freqs(folder, folder / "fit/vt_vco.model", vdd, points)
    except (fit.FitError, OSError) as error:
        print(f"overlap: {error}", file=sys.stderr)
        return 1
    ranges = [(min(freqs[code * SWEEP:(code + 1) * SWEEP]), max(freqs[code * SWEEP:(code + 1) * SWEEP]))
              for code in range(fit.CODES)]
    overlaps = [ranges[code][1] - ranges[code + 1][0] for code in range(fit.CODES - 1)]
    worst = min(range(len(overlaps)), key=lambda code: overlaps[code])
    print(f"code 0: {ranges[0][0] / 1e9:.4f} to {ranges[0][1] / 1e9:.4f} GHz, "
          f"code 31: {ranges[-1][0] / 1e9:.4f} to {ranges[-1][1] / 1e9:.4f} GHz")
    print(f"least overlap between codes {worst} and {worst + 1}")
    print(f"overlap_mhz = {overlaps[worst] / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
