from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "flow"

# worst slacks in the reports of a run of flow/run.sh, excerpted in CASES
SETUP = 22.5091
HOLD = 0.1001


def test_slacks_of_a_real_run():
    slacks = flow.corner_slacks((CASES / "6_corner_slack.rpt").read_text())
    assert flow.worst_slack(slacks, "setup") == pytest.approx(SETUP)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(HOLD)


def test_violations_of_a_real_run():
    route_log = (CASES / "5_2_route.log").read_text()
    assert flow.violations(route_log, "") == 0


@pytest.mark.parametrize("slow, fast", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_corner_in_both_orders(slow, fast):
    text = f"slow setup {slow}\nslow hold {fast / 10}\nfast setup {fast}\nfast hold {slow / 10}\n"
    slacks = flow.corner_slacks(text)
    assert flow.worst_slack(slacks, "setup") == pytest.approx(1.5)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.15)


def test_negative_slack_is_kept():
    slacks = flow.corner_slacks("slow setup -0.25\nslow hold 0.1\nfast setup 3\nfast hold -0.02\n")
    assert flow.worst_slack(slacks, "setup") == pytest.approx(-0.25)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.02)


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold x\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold nan\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold 1e+30\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold 0.2\nfast hold 0.3\n",
    "slow setup 1.0\nslow hold 0.1\ntyp setup 2.0\nfast setup 2.0\nfast hold 0.2\n",
    "worst slack max 1.0\n",
])
def test_missing_or_garbled_slack_report_fails(text):
    with pytest.raises(ValueError):
        flow.corner_slacks(text)


def test_drc_entries_and_antennas_add_up():
    route_log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 2 net violations.\n"
    report = "violation type: Short\n\tsrcs: a b\nviolation type: Metal2.S\n\tsrcs: c\n"
    assert flow.violations(route_log, report) == 4


def test_last_router_and_antenna_counts_stand():
    route_log = ("[INFO DRT-0199]   Number of violations = 12.\n[INFO ANT-0002] Found 3 net violations.\n"
                 "[INFO DRT-0199]   Number of violations = 1.\n[INFO ANT-0002] Found 0 net violations.\n")
    assert flow.violations(route_log, "") == 1


@pytest.mark.parametrize("route_log", [
    "",
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO DRT-0199]   Number of violations = many.\n[INFO ANT-0002] Found 0 net violations.\n",
])
def test_missing_or_garbled_route_log_fails(route_log):
    with pytest.raises(ValueError):
        flow.violations(route_log, "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError):
        flow.read(tmp_path / "6_corner_slack.rpt")
