# ---------------------------------------------------------------------------
#  report.py   writes doc/crossings.md from the crossing runs
# ---------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "crossings" / "valtank_crossings.toml"


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Configuration
# ---------------------------------------------------------------------------

def load(path):
    """A configuration with its includes, as lists of corners and rows."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    corners, rows = [], []
    if "include" in data:
        corners, rows = load(ROOT / data["include"])
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    return corners, rows


def commit(folder, bench):
    """The commit that a bench's crossings ran at, as make crossings kept it."""
    path = folder / f"valtank_crossings.sim.{bench}" / "commit"
    try:
        text = path.read_text().strip()
    except OSError as error:
        raise ReportError(f"no commit to name for {bench} ({error})") from None
    if not text:
        raise ReportError(f"{path} is empty")
    return text


# ---------------------------------------------------------------------------
#  Runs
# ---------------------------------------------------------------------------

def read_figures(folder, bench, figure, corner):
    """Every value of one figure printed by the runs of a bench at a corner."""
    runs = folder / f"valtank_crossings.sim.{bench}" / "spec" / bench
    if not runs.is_dir():
        raise ReportError(f"{runs} not found: run make crossings")
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
    values = []
    for run in sorted(runs.iterdir()):
        if run.name != corner and not run.name.startswith(corner + "_code_"):
            continue
        for log in ("run.log", "post.log"):
            path = run / log
            if path.is_file():
                values += [float(text) for text in pattern.findall(path.read_text())]
    return values


def verdict(row, value):
    low, high = row.get("min"), row.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


# ---------------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------------

def report(folder, crossing, benches):
    corners, rows = load(CONFIG)
    locked = {corner["name"] for corner in load(ROOT / "signoff" / "valtank.toml")[0]}
    lines = [
        "# Crossings",
        "",
        "The crossings that the specification's ranges allow were run once, outside CI, with "
        "`make crossings`: slow and cold transistors at both supplies and both passive corners, "
        "fast and hot transistors at 1.08 V with both passive corners, and typical transistors "
        "with wcs and with bcs passives. Each block's shortest bench was run at each of them, "
        "with the pair, the tail and the bank as extracted from their layouts and the coil's metal "
        "at the crossing's passive corner, at the commit given with each bench. Corners marked "
        "locked are also sign-off corners and run in CI.",
        "",
        "The crossings are defined below. The metal is the coil's TopMetal2 sheet resistance.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Passives | Metal (mohm/sq) |",
        "|---|---|---|---|---|---|",
    ]
    by_name = {corner["name"]: corner for corner in corners}
    for name in crossing:
        if name not in by_name:
            raise ReportError(f"{name} is no corner of {CONFIG.name}")
        corner = by_name[name]
        mark = " (locked)" if name in locked else ""
        metal = corner.get("params", {}).get("rsq_tm2")
        if metal is None:
            raise ReportError(f"{name} sets no coil metal (rsq_tm2)")
        lines.append(f"| {name}{mark} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} | {metal * 1e3:g} |")
    misses = []
    for bench in benches:
        bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench]
        if not bench_rows:
            raise ReportError(f"no row reads the {bench} bench")
        lines += ["", f"## {bench}", "",
                  f"Figures of the {bench} bench at each crossing, over all its points, run at commit "
                  f"{commit(folder, bench)}.", ""]
        lines.append("| Row | Limit | " + " | ".join(crossing) + " |")
        lines.append("|---|---|" + "---|" * len(crossing))
        for row in bench_rows:
            cells = []
            for name in crossing:
                points = read_figures(folder, bench, row["figure"].split(".", 1)[1], name)
                if not points:
                    cells.append("-")
                    misses.append(f"{row['name']} at {name}: no value")
                    continue
                low, high = min(points), max(points)
                state = "met" if verdict(row, low) == verdict(row, high) == "met" else "missed"
                if state != "met" and not row.get("stretch"):
                    misses.append(f"{row['name']} at {name}: {low:g} to {high:g}")
                text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
                cells.append(text + ("" if state == "met" else " (missed)"))
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + " |")
    lines += ["", "## Misses", ""]
    if misses:
        lines.append("The cases below missed their row or gave no value, and stand in signoff/pending.")
        lines.append("")
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append("Every row of these benches held at every crossing.")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: report.py BUILD_SIGNOFF CORNER,CORNER,... BENCH ...", file=sys.stderr)
        return 2
    try:
        print(report(Path(argv[0]), argv[1].split(","), argv[2:]), end="")
    except ReportError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
