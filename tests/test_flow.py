import json

import pytest
from conftest import CASES

from heltock import flow
from heltock.waves import MeasureError


def figures_of(corners, route="flow_route.json", final="flow_final.json"):
    return flow.measure(CASES / corners, CASES / route, CASES / final)


# KNOWN ANSWER
def test_known_answer():
    figures, slacks = figures_of("flow_corners.txt")
    assert figures["setup_slack_ns"] == pytest.approx(0.412)      # slow corner
    assert figures["hold_slack_ns"] == pytest.approx(0.087)       # fast corner
    assert slacks["fast"]["setup_slack_ns"] == pytest.approx(5.204)
    # 3 DRC markers, 4 antenna nets, 2 slew and 1 capacitance pins
    assert figures["violations"] == 10


def test_worst_taken_in_other_order():
    # fast is listed first, and the worst setup and hold are at the other corners
    figures, _ = figures_of("flow_corners_swapped.txt", final="flow_final_swapped.json")
    assert figures["setup_slack_ns"] == pytest.approx(-0.3)
    assert figures["hold_slack_ns"] == pytest.approx(-0.04)
    assert figures["violations"] == 7


def test_clean_route_gives_zero(tmp_path):
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 0,
                                 "detailedroute__antenna__violating__nets": 0}))
    corners = tmp_path / "corners.txt"
    corners.write_text((CASES / "flow_corners.txt").read_text()
                       .replace("max_slew_violations 2", "max_slew_violations 0")
                       .replace("max_capacitance_violations 1", "max_capacitance_violations 0"))
    figures, _ = flow.measure(corners, route, CASES / "flow_final.json")
    assert figures["violations"] == 0


# DISAGREEMENT WITH THE FLOW
def test_flow_worst_must_agree():
    with pytest.raises(MeasureError, match="disagrees"):
        figures_of("flow_corners.txt", final="flow_final_swapped.json")


# MISSING OR GARBLED INPUT
def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="corner fast"):
        figures_of("flow_corners_no_fast.txt")


def test_untimed_corner_fails():
    with pytest.raises(MeasureError, match="no path"):
        figures_of("flow_corners_unrun.txt")


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="unread line"):
        figures_of("flow_corners_garbled.txt")


def test_missing_drc_count_fails():
    with pytest.raises(MeasureError, match="drc_errors"):
        figures_of("flow_corners.txt", route="flow_route_no_drc.json")


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        figures_of("flow_corners.txt", route=tmp_path / "none.json")
    with pytest.raises(MeasureError):
        flow.run_folder(tmp_path)


def test_main_prints_nothing_without_figures(tmp_path, capsys):
    assert flow.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
