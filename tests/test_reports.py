from pathlib import Path

import pytest

from pilot_ring.reports import drc_items, read_figures, route_violations, unannotated_pins

CASES = Path(__file__).parent / "cases/logic_flow"
NAMES = ["setup_slack_ns", "hold_slack_ns", "total_power_uw", "leakage_na"]


def test_figures_of_a_timing_log():
    figures = read_figures((CASES / "timing_slow.log").read_text(), NAMES)
    assert figures == {"setup_slack_ns": 0.4865, "hold_slack_ns": 0.551,
                       "total_power_uw": 553.0, "leakage_na": 0.3951}


def test_negative_slack_keeps_its_sign():
    assert read_figures("setup_slack_ns = -0.25\n", ["setup_slack_ns"]) == {"setup_slack_ns": -0.25}


@pytest.mark.parametrize("case", ["timing_garbled.log", "timing_repeated.log", "timing_missing.log"])
def test_bad_timing_log_fails(case):
    with pytest.raises(ValueError):
        read_figures((CASES / case).read_text(), NAMES)


SPICE_LOG = """Circuit: threshold
error_1_mv = -1.25
 error_2_mv = 3.5e-01
input_uv = 95.21
decision_ns = 1.2
"""
SPICE_NAMES = ["error_1_mv", "error_2_mv", "input_uv"]


def test_figures_of_an_ngspice_log():
    assert read_figures(SPICE_LOG, SPICE_NAMES) == {"error_1_mv": -1.25, "error_2_mv": 0.35,
                                                    "input_uv": 95.21}


@pytest.mark.parametrize("text", [
    SPICE_LOG.replace("input_uv = 95.21\n", ""),
    SPICE_LOG.replace("95.21", "nan"),
    SPICE_LOG.replace("-1.25", "-1.25mV"),
    SPICE_LOG + "error_1_mv = -1.3\n",
])
def test_missing_or_garbled_ngspice_figure_fails(text):
    with pytest.raises(ValueError):
        read_figures(text, SPICE_NAMES)


@pytest.mark.parametrize("case, violations", [("route_clean.log", 0), ("route_dirty.log", 3)])
def test_last_count_of_the_router(case, violations):
    assert route_violations((CASES / case).read_text()) == violations


def test_router_log_without_count_fails():
    with pytest.raises(ValueError):
        route_violations((CASES / "route_cut.log").read_text())


def test_unannotated_pins():
    assert unannotated_pins((CASES / "annotated.log").read_text()) == 5


def test_missing_annotation_fails():
    with pytest.raises(ValueError):
        unannotated_pins((CASES / "unannotated_missing.log").read_text())


@pytest.mark.parametrize("case, items", [("drc_clean.lyrdb", 0), ("drc_two.lyrdb", 2)])
def test_drc_items(case, items):
    assert drc_items((CASES / case).read_text()) == items


def test_cut_drc_database_fails():
    with pytest.raises(ValueError):
        drc_items((CASES / "drc_cut.lyrdb").read_text())
