import pytest

import pump_ctrl_flow as flow
from pump_ctrl_flow import FlowError

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 5 violations.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 1 violations.
[INFO DRT-0199]   Number of violations = {second}.
[INFO DRT-0198] Complete detail routing.
"""

SESSION = """[INFO ORD-0030] Using 1 thread(s).
worst slack max {setup}
worst slack min {hold}
"""


@pytest.mark.parametrize("first, second", [(7, 0), (0, 3), (10, 2)])
def test_violations_from_the_last_iteration(first, second):
    assert flow.route_violations(ROUTE_LOG.format(first=first, second=second)) == second


def test_routing_log_without_count_fails():
    with pytest.raises(FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("setup, hold", [("24.0893", "0.6431"), ("-1.2500", "0.1929"), ("3.5000", "-0.0420")])
def test_slacks_keep_their_sign(setup, hold):
    assert flow.worst_slacks(SESSION.format(setup=setup, hold=hold)) == (float(setup), float(hold))


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 24.0893\n",
    "worst slack min 0.6431\n",
    SESSION.format(setup="24.0893", hold="INF"),
    SESSION.format(setup="1.0e+30", hold="0.6431"),
    SESSION.format(setup="24.08.93", hold="0.6431"),
    SESSION.format(setup="24.0893", hold="0.6431") + "worst slack min 0.1000\n",
])
def test_session_without_two_slacks_fails(text):
    with pytest.raises(FlowError):
        flow.worst_slacks(text)


def test_derate_of_five_percent_passes():
    flow.check_derates("set_false_path -hold\\\n    -from [get_ports {en}]\n"
                       "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n",
    "set_timing_derate -early 0.95x\nset_timing_derate -late 1.0500\n",
])
def test_missing_or_wrong_derate_fails(text):
    with pytest.raises(FlowError):
        flow.check_derates(text)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "none"))
    assert flow.main() == 1
    assert "route_violations" not in capsys.readouterr().out


@pytest.mark.parametrize("recipe", ["exit 3", "true"])
def test_failed_or_empty_flow_fails(tmp_path, monkeypatch, capsys, recipe):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert flow.main() == 1
    assert "slack" not in capsys.readouterr().out
