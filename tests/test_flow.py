# ---------------------------------------------------------------------------
#  test_flow.py   known answers of the flow script's parsers
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def test_synchroniser_structure():
    text = (CASES / "synchronisers.v").read_text()
    assert flow.check_synchronisers(text, ["good"]) == []
    for name in ("fanout", "clocks", "single"):
        failures = flow.check_synchronisers(text, [name])
        assert len(failures) == 1 and failures[0].startswith(name)


def test_timing_log():
    slack, counts = flow.parse_timing((CASES / "timing.log").read_text())
    assert slack == {"slow": pytest.approx(0.1496), "fast": pytest.approx(-0.0312)}
    assert counts == {"max_slew_violations": 0, "max_capacitance_violations": 2,
                      "max_fanout_violations": 1, "nets_over_fanout": 1}


def test_timing_log_cut_short():
    text = (CASES / "timing.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text.split("=== checks fast min")[0])
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text.replace("nets_over_fanout 1\n", ""))


def test_route_counts():
    assert flow.route_counts({"detailedroute__route__drc_errors": 3,
                              "detailedroute__antenna__violating__nets": 1}) == (3, 1)
    with pytest.raises(flow.FlowError):
        flow.route_counts({"detailedroute__route__drc_errors": 0})
    assert flow.route_log_drc("Number of violations = 12.\nNumber of violations = 0.\n") == 0
    with pytest.raises(flow.FlowError):
        flow.route_log_drc("no count")
