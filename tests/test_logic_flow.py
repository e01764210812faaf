import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_reports  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic_flow")
REGISTERS = "sync,state,timer,count,cb,trial"


def case(name):
    return os.path.join(CASES, name)


def arguments(**changes):
    files = {
        "netlist": "netlist_kept.v",
        "route_drc": "route_drc_clean.rpt",
        "route_metrics": "route_clean.json",
        "klayout_drc": "klayout_drc_clean.lyrdb",
        "final_metrics": "final_clean.json",
        "slow": "sta_slow.log",
        "fast": "sta_fast.log",
    }
    files.update(changes)
    words = ["--registers", REGISTERS]
    for key, name in files.items():
        words += ["--" + key.replace("_", "-"), case(name)]
    return words


def test_clean_run(capsys):
    assert flow_reports.main(arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0",
        "slack_slow_ns = 0.5633",
        "slack_fast_ns = 0.1011",
    ]


def test_violations_add_up(capsys):
    changed = arguments(route_drc="route_drc_four.rpt", route_metrics="route_two_antennas.json",
                        klayout_drc="klayout_drc_three.lyrdb", final_metrics="final_one_slew.json")
    assert flow_reports.main(changed) == 0
    assert capsys.readouterr().out.splitlines()[0] == "violations = 10"


def test_worst_of_setup_and_hold():
    hold_worse = flow_reports.corner_figures(case("sta_slow.log"), "slow")
    setup_worse = flow_reports.corner_figures(case("sta_slow_setup_worse.log"), "slow")
    assert flow_reports.worst_slack(hold_worse) == 0.5633
    assert flow_reports.worst_slack(setup_worse) == -0.042


@pytest.mark.parametrize("changes, message", [
    ({"route_drc": "missing.rpt"}, "cannot be read"),
    ({"route_drc": "route_drc_cut.rpt"}, "cut short"),
    ({"route_drc": "sta_fast.log"}, "unexpected line"),
    ({"klayout_drc": "route_clean.json"}, "not a report database"),
    ({"final_metrics": "route_clean.json"}, "no finish__timing__drv__max_slew"),
    ({"route_metrics": "final_clean.json"}, "no detailedroute__antenna__violating__nets"),
    ({"slow": "sta_slow_garbled.log"}, "not a number"),
    ({"slow": "sta_slow_no_hold.log"}, "no hold_ns"),
    ({"slow": "sta_slow_untimed.log"}, "no path was timed"),
    ({"slow": "sta_slow_unannotated.log"}, "without parasitics"),
    ({"fast": "sta_slow.log"}, "corner slow, not fast"),
    ({"netlist": "netlist_no_state.v"}, "no registers state"),
])
def test_failures_print_no_figure(capsys, changes, message):
    assert flow_reports.main(arguments(**changes)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err
