#==============================================================================
# test_seq_flow.py    Tests of the flow figures' reading
#==============================================================================
"""Known figures from a recorded set of flow metrics, negative slack kept, bad input refused."""

import shutil
from pathlib import Path

import pytest

from meas import MeasureError
from meas.seq_flow import STAGE_DIR, figures, metric

CASE = Path(__file__).parent / "cases" / "seq_flow"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def logs(work):
    return work / "logs" / STAGE_DIR


def test_known_figures(work):
    found = figures(work)
    assert found["setup_slack_ns"] == pytest.approx(76.7615)
    assert found["hold_slack_ns"] == pytest.approx(-0.0417)
    assert found["route_violations"] == 3


def test_setup_and_hold_not_swapped(work):
    path = logs(work) / "6_report.json"
    text = path.read_text().replace("76.7615", "1.25").replace("-0.0417", "0.5")
    path.write_text(text)
    found = figures(work)
    assert found["setup_slack_ns"] == pytest.approx(1.25)
    assert found["hold_slack_ns"] == pytest.approx(0.5)


def test_last_iteration_not_read(work):
    assert figures(work)["route_violations"] != 23


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "4_1_cts.log", "6_report.log"])
def test_missing_file_fails(work, name):
    (logs(work) / name).unlink()
    with pytest.raises(MeasureError):
        figures(work)


def test_stage_without_derate_fails(work):
    path = logs(work) / "5_1_grt.log"
    path.write_text(path.read_text().replace("seq_flow derate", "derate"))
    with pytest.raises(MeasureError, match="derate"):
        figures(work)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"finish__timing__setup__ws": "76.7"}',
                                  '{"finish__timing__setup__ws": null}', '{"other": 1}'])
def test_garbled_metrics_fail(tmp_path, text):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        metric(path, "finish__timing__setup__ws")


@pytest.mark.parametrize("value", ["-1", "2.5"])
def test_violations_not_a_count_fail(work, value):
    path = logs(work) / "5_2_route.json"
    path.write_text(path.read_text().replace('"detailedroute__route__drc_errors": 3',
                                             f'"detailedroute__route__drc_errors": {value}'))
    with pytest.raises(MeasureError):
        figures(work)
