import os

import pytest

import flow_post
from flow_post import ReportError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_figures_of_a_known_run():
    result = flow_post.figures(case("flow_timing.rpt"), case("flow_route.json"))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(2.815)
    assert result["hold_slack_ns"] == pytest.approx(0.0933)
    assert result["setup_slack_fast_ns"] == pytest.approx(3.9413)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.5175)
    assert result["logic_power_uw"] == pytest.approx(92.0454)
    assert result["logic_area_um2"] == pytest.approx(13118.11)
    assert result["tap_hold_slack_ns"] == pytest.approx(0.3115)
    assert result["tap_hold_required_ns"] == pytest.approx(0.5318)
    assert result["tap_hold_slack_slow_ns"] == pytest.approx(1.204)


def test_worst_corner_in_the_other_order():
    # fast first, and the worse setup and hold at different corners
    result = flow_post.figures(case("flow_timing_fast_first.rpt"), case("flow_route.json"))
    assert result["setup_slack_ns"] == pytest.approx(-0.42)
    assert result["hold_slack_ns"] == pytest.approx(-0.07)
    # the tap path's required time comes with its slack, from the slow corner here
    assert result["tap_hold_slack_ns"] == pytest.approx(0.281)
    assert result["tap_hold_required_ns"] == pytest.approx(0.5562)


def test_typical_corner_is_not_timed():
    # typ has the larger slack in one file and never sets the worst
    result = flow_post.figures(case("flow_timing.rpt"), case("flow_route.json"))
    assert result["hold_slack_ns"] != pytest.approx(0.2752)


def test_route_violations_counted():
    result = flow_post.figures(case("flow_timing.rpt"), case("flow_route_violations.json"))
    assert result["route_violations"] == 3


@pytest.mark.parametrize("timing, route", [
    ("flow_timing_no_fast.rpt", "flow_route.json"),
    ("flow_timing_unconstrained.rpt", "flow_route.json"),
    ("flow_timing_garbled.rpt", "flow_route.json"),
    ("flow_timing.rpt", "flow_route_unfinished.json"),
    ("missing.rpt", "flow_route.json"),
    ("flow_timing.rpt", "missing.json"),
    ("flow_timing.rpt", "flow_timing.rpt"),
    ("flow_timing_no_tap_hold.rpt", "flow_route.json"),
])
def test_bad_reports_fail(timing, route):
    with pytest.raises(ReportError):
        flow_post.figures(case(timing), case(route))


def test_main_fails_on_a_bad_report(capsys):
    assert flow_post.main(["flow_post.py", case("flow_timing_garbled.rpt"), case("flow_route.json")]) == 1
    assert "flow_post:" in capsys.readouterr().out


def test_main_prints_the_figures(capsys):
    assert flow_post.main(["flow_post.py", case("flow_timing.rpt"), case("flow_route.json")]) == 0
    out = capsys.readouterr().out
    assert "route_violations = 0\n" in out
    assert "setup_slack_ns = 2.815\n" in out
    assert "hold_slack_ns = 0.0933\n" in out


def test_lost_tap_hold_constraint_is_named(capsys):
    assert flow_post.main(["flow_post.py", case("flow_timing_no_tap_hold.rpt"), case("flow_route.json")]) == 1
    assert "no hold path reaches d[*] and cal[*] at corner fast" in capsys.readouterr().out


def test_none_is_read_only_for_the_tap_lines(tmp_path):
    text = open(case("flow_timing.rpt")).read().replace("hold_slack_ns 0.0933", "hold_slack_ns none")
    path = tmp_path / "timing.rpt"
    path.write_text(text)
    with pytest.raises(ReportError, match="not a number"):
        flow_post.figures(str(path), case("flow_route.json"))


def test_a_figure_twice_in_a_corner_fails(tmp_path):
    text = open(case("flow_timing.rpt")).read().replace("tap_hold_slack_ns 0.3115", "tap_hold_slack_ns 0.3115\ntap_hold_slack_ns 0.9")
    path = tmp_path / "timing.rpt"
    path.write_text(text)
    with pytest.raises(ReportError, match="twice"):
        flow_post.figures(str(path), case("flow_route.json"))


def with_counts(tmp_path, corner, registers, clocked):
    """flow_timing.rpt with the register counts of one corner replaced."""
    blocks = open(case("flow_timing.rpt")).read().split("corner ")
    for index, block in enumerate(blocks):
        if block.startswith(corner + "\n"):
            block = block.replace("registers 61\n", f"registers {registers}\n", 1)
            blocks[index] = block.replace("clocked_registers 8\n", f"clocked_registers {clocked}\n", 1)
    path = tmp_path / "timing.rpt"
    path.write_text("corner ".join(blocks))
    return str(path)


def test_register_counts_of_a_known_run():
    result = flow_post.figures(case("flow_timing.rpt"), case("flow_route.json"))
    assert result["logic_registers"] == 61
    assert result["logic_clocked_registers"] == 8


def test_register_counts_come_from_the_power_corner(tmp_path):
    # unequal counts at typ and slow, in both directions
    result = flow_post.figures(with_counts(tmp_path, "slow", 61, 61), case("flow_route.json"))
    assert result["logic_clocked_registers"] == 8
    result = flow_post.figures(with_counts(tmp_path, "typ", 60, 10), case("flow_route.json"))
    assert (result["logic_registers"], result["logic_clocked_registers"]) == (60, 10)


def test_clock_gate_left_open_in_the_power_report_fails(tmp_path, capsys):
    path = with_counts(tmp_path, "typ", 61, 61)
    assert flow_post.main(["flow_post.py", path, case("flow_route.json")]) == 1
    assert "controller's clock gate was not shut" in capsys.readouterr().out


@pytest.mark.parametrize("registers, clocked, message", [
    ("61", "62", "62 clocked registers of 61"),
    ("61", "8.0", "not a count"),
    ("61", "-1", "not a count"),
    ("sixty", "8", "not a count"),
])
def test_bad_register_counts_fail(tmp_path, registers, clocked, message):
    with pytest.raises(ReportError, match=message):
        flow_post.figures(with_counts(tmp_path, "typ", registers, clocked), case("flow_route.json"))


def test_missing_register_count_fails(tmp_path):
    text = open(case("flow_timing.rpt")).read().replace("clocked_registers 8\n", "", 1)
    path = tmp_path / "timing.rpt"
    path.write_text(text)
    with pytest.raises(ReportError, match="lacks clocked_registers"):
        flow_post.figures(str(path), case("flow_route.json"))
