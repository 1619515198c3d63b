# ---------------------------------------------------------------------------
#  figures.py   row figures from the values a bench printed
# ---------------------------------------------------------------------------
"""Reads the "name = number" lines of a bench's run.log and prints the
figure of its row.

    python3 figures.py detector [LOG]
    python3 figures.py pushing [LOG]
    python3 figures.py count [LOG]
"""

import math
import os
import re
import sys

DETECTOR_CODES = (0, 16, 31)
DETECTOR_LEVELS = (1, 2, 3)
PUSHING_STEP_V = 0.12
WINDOW_CYCLES = 8
REFERENCE_HZ = 40e6
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class FigureError(Exception):
    pass


def parse_values(text):
    """Every "name = number" line; a name printed twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            continue
    return values


def read_values(path):
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    with open(path, errors="replace") as log:
        return parse_values(log.read())


def need(values, name):
    if name not in values:
        raise FigureError(f"the bench printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise FigureError(f"{name} is {value}")
    return value


# ---------------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------------

def detector_error(values):
    """Greatest deviation of DET - DET0 from a line through zero, in percent.

    Each code is read at three reference levels, each with its own DET0, and
    the line is fitted over all nine points. Returns the error and the
    ratios (DET - DET0) / A of every point."""
    rises, amplitudes = [], []
    for code in DETECTOR_CODES:
        for level in DETECTOR_LEVELS:
            amplitude = need(values, f"amp_c{code}_l{level}")
            if amplitude <= 0:
                raise FigureError(f"amp_c{code}_l{level} is {amplitude}")
            zero = need(values, f"det0_l{level}")
            rises.append(need(values, f"det_c{code}_l{level}") - zero)
            amplitudes.append(amplitude)
    slope = sum(a * r for a, r in zip(amplitudes, rises)) / sum(a * a for a in amplitudes)
    if slope == 0:
        raise FigureError("DET does not move with amplitude")
    ratios = [r / a for r, a in zip(rises, amplitudes)]
    return max(abs(ratio - slope) for ratio in ratios) / abs(slope) * 100, ratios


def pushing(values):
    """Worst frequency change over the supply step, in MHz/V."""
    worst = 0.0
    for code in DETECTOR_CODES:
        low = need(values, f"f_c{code}_low")
        high = need(values, f"f_c{code}_high")
        worst = max(worst, abs(high - low) / PUSHING_STEP_V / 1e6)
    return worst


def count_error(values):
    """Counted edges against the simulated frequency over one window."""
    count = need(values, "count")
    frequency = need(values, "f_tank")
    if frequency <= 0:
        raise FigureError(f"f_tank is {frequency}")
    expected = frequency / 8 * WINDOW_CYCLES / REFERENCE_HZ
    return abs(count - expected), expected


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("detector", "pushing", "count"):
        print(__doc__, file=sys.stderr)
        return 2
    figure = argv[0]
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        values = read_values(path)
        if figure == "detector":
            error, ratios = detector_error(values)
            print("ratio per point: " + ", ".join(f"{ratio:.4f}" for ratio in ratios))
            print(f"det0_v = {need(values, 'det0_l2'):.4f}")
            print(f"rep_v = {need(values, 'rep_tester'):.4f}")
            print(f"error_pct = {error:.3f}")
        elif figure == "pushing":
            print(f"pushing_mhz_v = {pushing(values):.3f}")
        else:
            error, expected = count_error(values)
            print(f"expected_count = {expected:.3f}")
            print(f"count_error = {error:.3f}")
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
