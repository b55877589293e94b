import importlib.util
import json

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("encoder_flow", ROOT / "flow" / "run.py")
encoder_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(encoder_flow)

ROUTE_REPORT = """violation type: Short
    srcs: net12 net14
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: EOL
    srcs: net7
    bbox = ( 31.0, 8.1 ) - ( 31.2, 8.3) on Layer met2
"""


def write_run(folder, drc="3", route=ROUTE_REPORT, route_errors=2, antenna_nets=1,
              slow=(1.25, 0.52), fast=(2.85, 0.11)):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_drc_count.rpt").write_text(drc + "\n")
    (reports / "5_route_drc.rpt").write_text(route)
    metrics = {"detailedroute__route__drc_errors": route_errors,
               "detailedroute__antenna__violating__nets": antenna_nets}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    sta_logs = []
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        log = folder / f"sta_{corner}.log"
        log.write_text(f"Startpoint: x\nworst slack max {setup:.4f}\nworst slack min {hold:.4f}\n")
        sta_logs.append(log)
    return reports, logs, sta_logs


def test_violations_add_up_over_drc_routing_and_antennas(tmp_path):
    violations, _, _ = encoder_flow.judge(*write_run(tmp_path))
    assert violations == 3 + 2 + 1


def test_an_empty_route_report_of_a_clean_run_reads_zero(tmp_path):
    violations, _, _ = encoder_flow.judge(*write_run(tmp_path, drc="0", route="", route_errors=0, antenna_nets=0))
    assert violations == 0


def test_route_violations_listed_but_missing_from_the_metrics_still_count(tmp_path):
    violations, _, _ = encoder_flow.judge(*write_run(tmp_path, drc="0", route_errors=0, antenna_nets=0))
    assert violations == 2


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.25, 0.52), (2.85, 0.11), 1.25, 0.11),
    ((2.85, 0.11), (1.25, 0.52), 1.25, 0.11),
    ((-0.30, 0.40), (0.90, -0.02), -0.30, -0.02),
])
def test_slack_is_the_worst_of_both_corners_in_either_order(tmp_path, slow, fast, setup, hold):
    _, worst_setup, worst_hold = encoder_flow.judge(*write_run(tmp_path, slow=slow, fast=fast))
    assert worst_setup == pytest.approx(setup)
    assert worst_hold == pytest.approx(hold)


def test_a_missing_report_fails(tmp_path):
    reports, logs, sta_logs = write_run(tmp_path)
    (reports / "6_drc_count.rpt").unlink()
    with pytest.raises(encoder_flow.FlowError, match="missing"):
        encoder_flow.judge(reports, logs, sta_logs)


def test_a_missing_metric_fails(tmp_path):
    reports, logs, sta_logs = write_run(tmp_path)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(encoder_flow.FlowError, match="antenna"):
        encoder_flow.judge(reports, logs, sta_logs)


def test_a_garbled_drc_count_fails(tmp_path):
    with pytest.raises(encoder_flow.FlowError, match="not a count"):
        encoder_flow.judge(*write_run(tmp_path, drc="three"))


def test_a_timing_log_without_its_slack_fails(tmp_path):
    reports, logs, sta_logs = write_run(tmp_path)
    for garbled in ("nan", "INF", "0.1ns"):
        sta_logs[1].write_text(f"worst slack max 2.85\nworst slack min {garbled}\n")
        with pytest.raises(encoder_flow.FlowError, match="min slack"):
            encoder_flow.judge(reports, logs, sta_logs)
    sta_logs[1].write_text("worst slack max 2.85\n")
    with pytest.raises(encoder_flow.FlowError, match="0 worst min"):
        encoder_flow.judge(reports, logs, sta_logs)
