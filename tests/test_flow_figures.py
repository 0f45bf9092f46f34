import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures

DRC_REPORT = """violation type: Short
\tsrcs: net:_0412_ net:VSS
\tbbox = (98.2100, 41.3300) - (98.4100, 41.5300) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:upper\\[13\\]
\tbbox = (122.7800, 92.1250) - (122.9850, 92.3000) on Layer Metal3
violation type: Short
\tsrcs: net:net630 net:net586
\tbbox = (117.0200, 95.8600) - (117.2200, 96.0350) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 484.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

ANTENNA_LOG = """[INFO ODB-0227] LEF file: sg13g2_stdcell.lef
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 5 pin violations.
"""


def slack_log(delay, value):
    return f"Startpoint: rst_n (input port clocked by clk)\n  {value}   slack (MET)\n\nworst slack {delay} {value}\n"


def write_inputs(folder, drc=DRC_REPORT, route=ROUTE_LOG, antenna=ANTENNA_LOG,
                 setup=slack_log("max", "1.1008"), hold=slack_log("min", "-0.0420")):
    paths = {}
    for name, text in [("drc", drc), ("route", route), ("antenna", antenna), ("setup", setup), ("hold", hold)]:
        paths[name] = folder / name
        if text is not None:
            paths[name].write_text(text)
    return ["--drc-report", str(paths["drc"]), "--route-log", str(paths["route"]),
            "--antenna-log", str(paths["antenna"]), "--setup-log", str(paths["setup"]),
            "--hold-log", str(paths["hold"])]


def test_drc_entries_are_counted():
    assert figures.drc_entries(DRC_REPORT) == 3
    assert figures.drc_entries("") == 0


@pytest.mark.parametrize("text", ["violation count: 3\n", "\tsrcs: net:a\n", DRC_REPORT + "Total: 3\n",
                                  DRC_REPORT.replace("on Layer Metal2", "Metal2")])
def test_drc_report_garbled(text):
    with pytest.raises(figures.ReportError):
        figures.drc_entries(text)


def test_route_log_gives_its_last_count():
    assert figures.route_violations(ROUTE_LOG) == 3
    with pytest.raises(figures.ReportError):
        figures.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_nets_not_pins():
    assert figures.antenna_nets(ANTENNA_LOG) == 2
    for text in ["", ANTENNA_LOG + ANTENNA_LOG, "[INFO ANT-0002] Found some net violations.\n"]:
        with pytest.raises(figures.ReportError):
            figures.antenna_nets(text)


def test_worst_slack_keeps_sign_and_kind():
    assert figures.worst_slack(slack_log("max", "1.1008"), "max") == pytest.approx(1.1008)
    assert figures.worst_slack(slack_log("min", "-0.0420"), "min") == pytest.approx(-0.042)


@pytest.mark.parametrize("text", ["", slack_log("min", "0.5"), slack_log("max", "0.5") * 2,
                                  slack_log("max", "INF"), slack_log("max", "1e+30")])
def test_worst_slack_refused(text):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text, "max")


def test_figures_printed(tmp_path, capsys):
    assert figures.main(write_inputs(tmp_path, route=ROUTE_LOG)) == 0
    assert capsys.readouterr().out == "violations = 5\nsetup_slack_ns = 1.1008\nhold_slack_ns = -0.0420\n"


def test_setup_and_hold_logs_not_swapped(tmp_path, capsys):
    args = write_inputs(tmp_path, setup=slack_log("min", "0.3"), hold=slack_log("max", "2.0"))
    assert figures.main(args) == 1
    assert capsys.readouterr().out.startswith("ERROR")


@pytest.mark.parametrize("broken", [{"drc": None}, {"antenna": None}, {"hold": None},
                                    {"route": ROUTE_LOG.replace("= 3.", "= 4.")}])
def test_missing_or_disagreeing_input_fails(tmp_path, capsys, broken):
    assert figures.main(write_inputs(tmp_path, **broken)) == 1
    out = capsys.readouterr().out
    assert out.startswith("ERROR") and "violations =" not in out
