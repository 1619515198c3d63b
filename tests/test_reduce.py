# ---------------------------------------------------------------------------
#  test_reduce.py   known answers of the extraction reduction
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import reduce_extraction  # noqa: E402

CASE = ROOT / "tests/cases/reduce/cell.spice"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


@pytest.fixture
def merged():
    return reduce_extraction.reduce(CASE.read_text().splitlines())


def test_fingers_of_one_device_merged(merged):
    found = devices(merged)
    assert sorted(found) == ["X0", "X3", "X4"]
    nodes, parameters = found["X0"]
    assert nodes == ["A", "G", "VSS", "VSS"]
    assert float(parameters["w"]) == pytest.approx(5e-6)
    assert parameters["m"] == "3"
    assert "ng" not in parameters


def test_junctions_summed_over_the_fingers(merged):
    # two inner fingers (one flipped) and the end finger, whose source is wider
    _, parameters = devices(merged)["X0"]
    assert 3 * float(parameters["ad"]) == pytest.approx(3 * 0.95e-12)
    assert 3 * float(parameters["as"]) == pytest.approx(0.5e-12 + 0.5e-12 + 1.7e-12)
    assert 3 * float(parameters["pd"]) == pytest.approx(3 * 5.38e-6)
    assert 3 * float(parameters["ps"]) == pytest.approx(3e-6 + 3e-6 + 10.68e-6)


def test_other_geometry_stays_apart(merged):
    found = devices(merged)
    assert float(found["X3"][1]["l"]) == pytest.approx(0.3e-6)
    assert found["X3"][1]["m"] == "1"
    assert found["X4"][0] == ["B", "G", "VSS", "VSS"]


def test_fingers_counted_once(merged):
    total = sum(int(parameters["m"]) for _, parameters in devices(merged).values())
    assert total == 5


def test_other_lines_kept(merged):
    for line in ("X5 A B cap_cmim l=8.3u w=8.3u", "Cw0 A VSS 1.5e-15", "Cw1 A B 2.5e-16",
                 "Cw3 n1 A 5e-17", "Cw4 n1 n2 2e-16", ".ends cell"):
        assert line in merged


def test_small_inner_capacitor_decoupled(merged):
    assert "Cw2 n1 n2 5e-17" not in merged
    assert "Cw2a n1 VSS 5e-17" in merged
    assert "Cw2b n2 VSS 5e-17" in merged


def test_cell_without_ground_fails():
    lines = [line.replace(" VSS", " GND") for line in CASE.read_text().splitlines()]
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce(lines)


def test_garbled_number_fails():
    lines = CASE.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("X0 "))
    lines[index] = lines[index].replace("w=5u", "w=5x")
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce(lines)


def test_missing_file_fails(tmp_path):
    assert reduce_extraction.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1


# ---------------------------------------------------------------------------
#  Bank units
# ---------------------------------------------------------------------------

UNITS = ROOT / "tests/cases/reduce/bank_units.spice"


@pytest.fixture
def joined():
    return reduce_extraction.reduce(UNITS.read_text().splitlines(), units=True)


def test_units_of_one_bit_joined(joined):
    found = devices(joined)
    assert sorted(found) == ["X0", "X2"]
    assert found["X0"][0] == ["gb0_OUTN", "gb0", "gb0_OUTP", "VSS"]
    assert found["X0"][1]["m"] == "2"
    assert found["X2"][0] == ["gb1_OUTN", "gb1", "gb1_OUTP", "VSS"]
    assert found["X2"][1]["m"] == "4"


def test_mim_capacitors_stay_one_a_unit(joined):
    assert joined.count("X8 OUTP gb1_OUTP cap_cmim l=8.3u w=8.3u") == 1
    assert joined.count("X10 OUTP gb1_OUTP cap_cmim l=8.3u w=8.3u") == 1
    assert "X13 gb1_OUTP VSS VSS rhigh l=15u w=0.5u" in joined


def test_wiring_capacitors_summed(joined):
    capacitors = [line for line in joined if line.startswith("Cw")]
    assert "Cw2 OUTP gb1_OUTP 3e-15" in capacitors
    assert "Cw4 gb0_OUTP gb1_OUTP 4e-16" in capacitors
    assert "Cw5 VSS gb1_OUTN 5e-16" in capacitors
    assert not any(line.startswith(("Cw1 ", "Cw3 ")) for line in capacitors)


def test_capacitor_inside_a_unit_kept(joined):
    assert "Cw0 gb0_OUTN gb0_OUTP 2e-16" in joined


def test_switch_node_on_two_ports_fails():
    lines = UNITS.read_text().splitlines()
    lines.insert(-1, "X14 OUTN a1 cap_cmim l=8.3u w=8.3u")
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce(lines, units=True)


def test_netlist_without_units_fails():
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce(CASE.read_text().splitlines(), units=True)
