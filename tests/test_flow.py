import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def case_text(name):
    return (CASES / name).read_text()


def sta_log(max_slack="6.5273", min_slack="0.5793", setup_check="", electrical=""):
    return (
        "OpenSTA 3.1.0\n== paths\n            6.527   slack (MET)\n"
        f"== setup_check\n{setup_check}== electrical\n{electrical}== slack\n"
        f"worst slack max {max_slack}\nworst slack min {min_slack}\n"
    )


# Timing log: known answer from a run at the slow corner

def test_case_log_gives_setup_and_hold():
    setup, hold = run_flow.corner_slacks(case_text("flow_sta_slow.log"))

    assert setup == pytest.approx(6.5273)
    assert hold == pytest.approx(0.5793)


@pytest.mark.parametrize("max_slack, min_slack", [("2.5", "0.125"), ("0.125", "2.5")])
def test_setup_is_max_and_hold_is_min_in_both_orders(max_slack, min_slack):
    setup, hold = run_flow.corner_slacks(sta_log(max_slack, min_slack))

    assert setup == pytest.approx(float(max_slack))
    assert hold == pytest.approx(float(min_slack))


def test_lines_in_reverse_order_keep_their_kind():
    text = sta_log().replace("worst slack max 6.5273\nworst slack min 0.5793",
                             "worst slack min 0.5793\nworst slack max 6.5273")
    assert run_flow.corner_slacks(text) == (pytest.approx(6.5273), pytest.approx(0.5793))


def test_negative_slack_is_kept_signed():
    assert run_flow.corner_slacks(sta_log("-0.0400", "-1.2"))[1] == pytest.approx(-1.2)


@pytest.mark.parametrize(
    "text",
    [
        sta_log(max_slack="6.5x"),
        sta_log(min_slack="INF"),
        sta_log(max_slack="nan"),
        sta_log().replace("worst slack min 0.5793\n", ""),
        sta_log().replace("worst slack max 6.5273\n", "worst slack max 6.5273\nworst slack max 6.5273\n"),
        sta_log().replace("== slack\n", ""),
        sta_log().replace("== electrical\n", ""),
        sta_log() + "== slack\n",
        sta_log(setup_check="Warning: There is 1 unconstrained endpoint.\n  sdo\n"),
        sta_log(electrical="max slew\n\nPin  Limit  Slew  Slack\n_097_/Y  1.5  1.9  -0.4 (VIOLATED)\n"),
        "Error: cannot read file 6_final.spef.\n" + sta_log(),
        "",
    ],
    ids=["garbled", "infinite", "nan", "no-hold", "twice", "no-slack-section", "no-electrical-section",
         "section-twice", "unconstrained", "slew-violation", "error-line", "empty"],
)
def test_bad_timing_log_fails(text):
    with pytest.raises(FlowError):
        run_flow.corner_slacks(text)


def test_timing_script_loads_one_corner_with_the_derate():
    script = run_flow.timing_script("slow.lib", "6_final.v", "6_final.spef", "constraint.sdc")
    lines = script.splitlines()

    assert [line for line in lines if line.startswith("read_liberty")] == ["read_liberty slow.lib"]
    assert "set_timing_derate -early 0.95" in lines
    assert "set_timing_derate -late 1.05" in lines
    assert lines.index("read_sdc constraint.sdc") < lines.index("set_propagated_clock [all_clocks]")
    assert lines.index("set_timing_derate -late 1.05") < lines.index('puts "== slack"')


# Route: metrics and DRC report

def test_case_route_counts_drc_and_antenna():
    count = run_flow.route_violations(case_text("flow_route.json"), case_text("flow_route_drc.rpt"))
    assert count == 3


def test_clean_route_is_zero():
    metrics = json.dumps({run_flow.ROUTE_ERRORS_KEY: 0, run_flow.ANTENNA_NETS_KEY: 0})
    assert run_flow.route_violations(metrics, "") == 0


def replaced_metrics(key, value):
    metrics = json.loads(case_text("flow_route.json"))
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    return json.dumps(metrics)


@pytest.mark.parametrize(
    "metrics, report",
    [
        (replaced_metrics(run_flow.ROUTE_ERRORS_KEY, None), "flow_route_drc.rpt"),
        (replaced_metrics(run_flow.ANTENNA_NETS_KEY, None), "flow_route_drc.rpt"),
        (replaced_metrics(run_flow.ROUTE_ERRORS_KEY, "2"), "flow_route_drc.rpt"),
        (replaced_metrics(run_flow.ROUTE_ERRORS_KEY, -1), "flow_route_drc.rpt"),
        (replaced_metrics(run_flow.ROUTE_ERRORS_KEY, 0), "flow_route_drc.rpt"),
        (case_text("flow_route.json")[:-40], "flow_route_drc.rpt"),
        ("", "flow_route_drc.rpt"),
        (case_text("flow_route.json"), None),
    ],
    ids=["no-drc-count", "no-antenna-count", "text-count", "negative", "report-disagrees", "truncated", "empty",
         "empty-report"],
)
def test_bad_route_record_fails(metrics, report):
    with pytest.raises(FlowError):
        run_flow.route_violations(metrics, case_text(report) if report else "")
