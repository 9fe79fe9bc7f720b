"""Flow results"""

import json

import pytest

from measure import MeasureError
from measure.flow import route_violations, slacks, worst

LOG = """OpenROAD 26Q2
flow slack slow setup 495.3562
flow slack slow hold 0.2828
flow slack fast setup 498.1965
flow slack fast hold -0.1169
"""


def test_reads_every_corner():
    found = slacks(LOG, ["slow", "fast"])
    assert found[("slow", "setup")] == pytest.approx(495.3562)
    assert found[("fast", "hold")] == pytest.approx(-0.1169)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(order):
    values = {"slow": (1.5, 0.3), "fast": (2.5, -0.2)}
    text = "".join(f"flow slack {corner} setup {values[corner][0]}\n"
                   f"flow slack {corner} hold {values[corner][1]}\n" for corner in order)
    found = slacks(text, ["slow", "fast"])
    assert worst(found, "setup") == (pytest.approx(1.5), "slow")
    assert worst(found, "hold") == (pytest.approx(-0.2), "fast")


@pytest.mark.parametrize("text, message", [
    ("flow slack slow setup 1\nflow slack slow hold 1\n", "no slack for setup at fast"),
    (LOG.replace("0.2828", "many"), "not understood|not a number"),
    (LOG.replace("0.2828", "nan"), "not finite"),
    (LOG + "flow slack slow setup 2\n", "given twice"),
    (LOG.replace("slow hold 0.2828", "slow hold"), "not understood"),
    ("", "no slack"),
])
def test_garbled_slack_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        slacks(text, ["slow", "fast"])


def test_route_violations(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 239,
                                "detailedroute__route__drc_errors": 3}))
    assert route_violations(str(path)) == 3


@pytest.mark.parametrize("text", ["{}", '{"detailedroute__route__drc_errors": "none"}', "not json"])
def test_garbled_route_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        route_violations(str(path))


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        route_violations(str(tmp_path / "5_2_route.json"))
