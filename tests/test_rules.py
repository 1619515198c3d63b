# ---------------------------------------------------------------------------
#  test_rules.py   known answers of the own rule check
# ---------------------------------------------------------------------------
import pathlib
import sys
import tomllib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

CASES = tomllib.loads((ROOT / "tests/cases/rules/cases.toml").read_text())["case"]


def draw(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["name"])
    for layer, datatype, x1, y1, x2, y2 in case["boxes"]:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line and not line.startswith(" "):
            key, value = line.split(" = ")
            found[key.split(".", 1)[1]] = int(value)
    return found


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(case, tmp_path):
    path = tmp_path / f"{case['name']}.gds"
    draw(case, path)
    lines, _ = rules.check(str(path))
    found = figures(lines)
    for key, count in case["expect"].items():
        assert found[key] == count, "\n".join(lines)


def test_every_figure_printed(tmp_path):
    path = tmp_path / "empty_metal.gds"
    draw({"name": "empty_metal", "boxes": [[8, 0, 0, 0, 1, 1]]}, path)
    lines, total = rules.check(str(path))
    assert total == 0
    assert len(figures(lines)) == 1 + len(rules.WIDE_RULES)


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "nothing.gds")]) == 1


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 4)
    assert rules.main([str(path)]) == 1


def test_violation_fails(tmp_path):
    path = tmp_path / "far.gds"
    draw(next(case for case in CASES if case["name"] == "tie_out_of_reach"), path)
    assert rules.main([str(path)]) == 1
