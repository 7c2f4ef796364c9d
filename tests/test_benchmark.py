import pytest

from artsize.benchmark import report


def test_report_lines():
    assert report(12.0, 10.0) == [
        "table build 12.00 s",
        "model load 10.00 s",
        "ratio 1.200 (table build over model load)",
        "target ratio at most 1.5: met",
    ]


@pytest.mark.parametrize("table_seconds, load_seconds, ratio, verdict", [
    (15.1, 10.0, "1.510", "not met"),
    (14.9, 10.0, "1.490", "met"),
    (15.0, 10.0, "1.500", "met"),
    (16.0, 10.0, "1.600", "not met"),
    (10.0, 16.0, "0.625", "met"),
])
def test_ratio_is_table_over_load(table_seconds, load_seconds, ratio, verdict):
    lines = report(table_seconds, load_seconds)
    assert lines[2] == f"ratio {ratio} (table build over model load)"
    assert lines[3] == f"target ratio at most 1.5: {verdict}"


def test_ratio_just_past_the_target_is_not_met():
    assert report(1.5001, 1.0)[3] == "target ratio at most 1.5: not met"
    assert report(1.4999, 1.0)[3] == "target ratio at most 1.5: met"


@pytest.mark.parametrize("table_seconds, load_seconds", [
    (10.0, 0.0),
    (10.0, -1.0),
    (0.0, 10.0),
    (-1.0, 10.0),
    (10.0, float("nan")),
    (float("inf"), 10.0),
])
def test_times_that_are_not_positive_raise(table_seconds, load_seconds):
    with pytest.raises(ValueError, match="must be a positive number of seconds"):
        report(table_seconds, load_seconds)
