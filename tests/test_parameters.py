from pathlib import Path

import pytest

from pilot_ring.parameters import names, read_parameters, write_parameters

CASES = Path(__file__).parent / "cases" / "parameters"


def test_reads_every_value():
    values = read_parameters(CASES / "good.params")
    assert set(values) == set(names(4))
    assert values["gain"] == 3.98
    assert values["level_7"] == -1.805
    assert values["acquisition_per_v"] == 2.5e-4
    assert values["curvature_ns2"] == 0.15
    assert values["delay_square_ns_v2"] == 0.42
    assert values["settle_error_1_v"] == 2e-5
    assert values["settle_error_4_v"] == -2e-5


def test_written_file_reads_back(tmp_path):
    values = read_parameters(CASES / "good.params")
    values["level_4"] = -0.0123456789
    path = write_parameters(tmp_path / "model.params", values, "test")
    assert read_parameters(path) == pytest.approx(values, abs=1e-12)
    assert path.read_text().startswith("# test\n")
    assert "settle_points 4\n" in path.read_text()


@pytest.mark.parametrize("name", [
    "missing_level", "short_table", "repeated_gain", "unknown_name", "garbled_value",
    "missing_value", "not_finite", "missing_curvature", "missing_delay_square",
    "garbled_delay_square",
])
def test_broken_files_fail(name):
    with pytest.raises(ValueError):
        read_parameters(CASES / f"{name}.params")


def test_incomplete_values_are_not_written(tmp_path):
    values = read_parameters(CASES / "good.params")
    del values["wake_4_v"]
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "model.params", values, "test")
    assert not (tmp_path / "model.params").exists()


def test_table_length_bounds():
    assert len(names(3)) == len(names(8)) - 10
    for points in (2, 9):
        with pytest.raises(ValueError):
            names(points)
