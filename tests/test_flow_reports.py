import pytest

from flow.read_reports import ReportError, antenna_violations, figures, main, router_violations, worst_slack

ROUTER_REPORT = """\
violation type: Short
\tsrcs: net:trial_bit\\[2\\] net:net16
\tbbox = (12.1200, 33.4200) - (12.2600, 33.5600) on Layer met1
violation type: Short
\tsrcs: net:_049_ net:trial_bit\\[3\\]
\tbbox = (15.8000, 44.9800) - (15.9400, 45.1200) on Layer met1
violation type: Metal Spacing
\tsrcs: net:count\\[2\\] net:state\\[2\\]
\tbbox = (51.2200, 31.3800) - (51.3600, 31.5200) on Layer met2
"""

ROUTER_LOG = """\
[INFO DRT-0199]   Number of violations = 31.
[INFO DRT-0195] Start 2nd stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = {count}.
"""

ANTENNA_LOG = """\
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def clean_run(tmp_path):
    write(tmp_path, "setup_slack.rpt", "worst slack max 39.127\n")
    write(tmp_path, "hold_slack.rpt", "worst slack min 0.217\n")
    write(tmp_path, "antenna.log", ANTENNA_LOG.format(nets=0, pins=0))
    report = write(tmp_path, "5_route_drc.rpt", "")
    log = write(tmp_path, "5_2_route.log", ROUTER_LOG.format(count=0))
    return tmp_path, report, log


def test_clean_run_prints_the_four_figures(clean_run, capsys):
    reports, report, log = clean_run
    assert main([str(reports), str(report), str(log)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 39.127",
        "hold_slack_ns = 0.217",
        "drc_violations = 0",
        "antenna_violations = 0",
    ]


def test_slack_is_kept_as_printed(tmp_path):
    path = write(tmp_path, "hold_slack.rpt", "worst slack min -0.042\n")
    assert worst_slack(path, "min") == "-0.042"


def test_router_report_counts_every_violation(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", ROUTER_REPORT)
    log = write(tmp_path, "5_2_route.log", ROUTER_LOG.format(count=3))
    assert router_violations(report, log) == 3


def test_antenna_count_is_the_violating_nets(tmp_path):
    log = write(tmp_path, "antenna.log", ANTENNA_LOG.format(nets=4, pins=7))
    assert antenna_violations(log) == 4


@pytest.mark.parametrize("name", ["setup_slack.rpt", "hold_slack.rpt", "antenna.log",
                                  "5_route_drc.rpt", "5_2_route.log"])
def test_missing_report_fails(clean_run, name):
    reports, report, log = clean_run
    (reports / name).unlink()
    with pytest.raises(ReportError, match="missing"):
        figures(reports, (report, log))
    assert main([str(reports), str(report), str(log)]) == 1


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max 1.2x\n",
                                  "worst slack max 3.0\nworst slack max 2.0\n",
                                  "Error: no paths\nworst slack max 3.0\n",
                                  "worst slack min 3.0\n"])
def test_garbled_slack_fails(tmp_path, text):
    path = write(tmp_path, "setup_slack.rpt", text)
    with pytest.raises(ReportError):
        worst_slack(path, "max")


def test_router_report_and_log_must_agree(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", ROUTER_REPORT)
    log = write(tmp_path, "5_2_route.log", ROUTER_LOG.format(count=0))
    with pytest.raises(ReportError, match="ends with 0"):
        router_violations(report, log)


def test_empty_router_report_needs_a_count_in_the_log(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    log = write(tmp_path, "5_2_route.log", "[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(ReportError, match="no violation count"):
        router_violations(report, log)


def test_garbled_router_report_fails(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", ROUTER_REPORT.replace("\tbbox", "bbox", 1))
    log = write(tmp_path, "5_2_route.log", ROUTER_LOG.format(count=3))
    with pytest.raises(ReportError, match="unexpected line"):
        router_violations(report, log)


def test_antenna_log_without_counts_fails(tmp_path):
    log = write(tmp_path, "antenna.log", "[ERROR ORD-0007] Design not loaded.\n")
    with pytest.raises(ReportError):
        antenna_violations(log)
