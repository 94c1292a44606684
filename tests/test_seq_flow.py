# ----------------------------------------------------------------------------
# test_seq_flow.py   report parsing of the sequencer's flow script
# ----------------------------------------------------------------------------

import pytest

from flow import seq_flow
from flow.seq_flow import FlowError


def route_log(*counts):
    lines = ["[INFO DRT-0195] Start detail routing."]
    for count in counts:
        lines += [f"    Completing 100% with {count} violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    return "\n".join(lines) + "\n"


def antenna_log(*counts):
    return "".join(f"[INFO ANT-0002] Found {count} net violations.\n"
                   f"[INFO ANT-0001] Found 0 pin violations.\n" for count in counts)


def timing_log(setup, hold, extra=""):
    return (f"Startpoint: rst_n (input port clocked by clk)\n{extra}"
            f"worst_setup_slack {setup}\nworst_hold_slack {hold}\n")


# ---- routing ----------------------------------------------------------------

def test_route_takes_the_last_count_in_either_order():
    assert seq_flow.route_violations(route_log(63, 6)) == 6
    assert seq_flow.route_violations(route_log(6, 63)) == 63


def test_route_clean():
    assert seq_flow.route_violations(route_log(31, 0)) == 0


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = six.\n",
                                  "Completing 100% with 0 violations.\n"])
def test_route_without_a_count_fails(text):
    with pytest.raises(FlowError):
        seq_flow.route_violations(text)


def test_antenna_takes_the_last_count_in_either_order():
    assert seq_flow.antenna_violations(antenna_log(2, 0)) == 0
    assert seq_flow.antenna_violations(antenna_log(0, 2)) == 2


def test_antenna_without_a_count_fails():
    with pytest.raises(FlowError):
        seq_flow.antenna_violations(route_log(0))


# ---- timing -----------------------------------------------------------------

def test_slacks_keep_their_sign_and_order():
    assert seq_flow.worst_slacks(timing_log("24.6379", "-0.0803")) == (24.6379, -0.0803)
    assert seq_flow.worst_slacks(timing_log("-0.0803", "24.6379")) == (-0.0803, 24.6379)


@pytest.mark.parametrize("text", [
    "worst_setup_slack 24.6379\n",
    "worst_setup_slack 24.6379\nworst_hold_slack INF\n",
    timing_log("1.0", "0.5") + "worst_hold_slack 0.4\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        seq_flow.worst_slacks(text)


def test_only_the_strobe_port_may_lack_an_output_delay():
    allowed = ("Warning: There is 1 output port missing set_output_delay.\n  strobe\n"
               "Warning: There is 1 unconstrained endpoint.\n  strobe\n")
    assert seq_flow.unchecked_endpoints(allowed) == []
    missing = ("Warning: There are 2 unconstrained endpoints.\n  strobe\n  sdo\n"
               "Startpoint: rst_n (input port clocked by clk)\n")
    assert seq_flow.unchecked_endpoints(missing) == ["unconstrained endpoints: sdo"]


def test_each_corner_loads_its_own_liberty_alone(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    slow = seq_flow.timing_script(tmp_path, "slow")
    fast = seq_flow.timing_script(tmp_path, "fast")
    assert slow.count("read_liberty") == 1 and "slow_1p08V_125C" in slow and "fast_" not in slow
    assert fast.count("read_liberty") == 1 and "fast_1p32V_m40C" in fast and "slow_" not in fast
    for script in (slow, fast):
        assert "set_timing_derate -early 0.95" in script
        assert "set_timing_derate -late 1.05" in script
        assert "set_propagated_clock" in script
