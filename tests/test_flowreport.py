import shutil
from pathlib import Path

import pytest

from furtapstim import flowreport
from furtapstim.flowreport import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def make_run(folder, libraries):
    """A finished run's folder with one case report standing for each library's."""
    reports = folder / "reports" / "sky130hd" / "fts_stim" / "base"
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    (folder / "sta").mkdir()
    shutil.copy(CASES / "sta.log", folder / "sta" / "sta.log")
    for library, case in libraries.items():
        shutil.copy(CASES / case, folder / "sta" / f"{library}.rpt")
    return folder


def passing_run(folder, setup=("setup_pass.rpt", "setup_pass.rpt"), hold=("hold_pass.rpt", "hold_tight.rpt")):
    libraries = dict(zip(flowreport.SETUP_LIBRARIES, setup))
    libraries.update(zip(flowreport.HOLD_LIBRARIES, hold))
    return make_run(folder, libraries)


# KNOWN ANSWERS
def test_known_slack_reads_exactly():
    text = flowreport.sections((CASES / "setup_pass.rpt").read_text())["setup"]
    [path] = flowreport.timing_paths(text, "ss_100C_1v60", "setup")
    assert path.slack_ns == 0.412
    assert path.startpoint == "source.phase[2]$_DFF_PN0_"
    assert path.endpoint == "source.phase[23]$_DFF_PN0_"


def test_worst_path_group_is_taken():
    text = flowreport.sections((CASES / "setup_fail.rpt").read_text())["setup"]
    paths = flowreport.timing_paths(text, "ss_n40C_1v60", "setup")
    assert [path.slack_ns for path in paths] == [-10.871, -3.0]
    assert flowreport.worst_of(paths).endpoint == "modulator.x3[17]$_DFF_PN0_"


def test_counts_of_the_whole_run(tmp_path):
    result, _ = flowreport.figures(passing_run(tmp_path))
    assert result["drc_violations"] == 2
    assert result["antenna_violations"] == 1
    assert result["limit_violations"] == 4
    assert result["violations"] == 7


# WORST OF TWO LIBRARIES
@pytest.mark.parametrize("setup", [("setup_pass.rpt", "setup_fail.rpt"), ("setup_fail.rpt", "setup_pass.rpt")])
def test_worst_setup_in_both_orders(tmp_path, setup):
    result, _ = flowreport.figures(passing_run(tmp_path, setup=setup))
    assert result["setup_slack_ns"] == -10.871


@pytest.mark.parametrize("hold", [("hold_pass.rpt", "hold_tight.rpt"), ("hold_tight.rpt", "hold_pass.rpt")])
def test_worst_hold_in_both_orders(tmp_path, hold):
    result, _ = flowreport.figures(passing_run(tmp_path, hold=hold))
    assert result["hold_slack_ns"] == 0.087


def test_negative_slack_stays_negative(tmp_path):
    result, _ = flowreport.figures(passing_run(tmp_path, setup=("setup_fail.rpt", "setup_fail.rpt")))
    assert result["setup_slack_ns"] == -10.871
    assert result["setup_slack_ss_n40C_1v60_ns"] == -10.871


def test_slack_that_disagrees_with_its_verdict_fails():
    text = flowreport.sections((CASES / "setup_fail.rpt").read_text())["setup"]
    with pytest.raises(ReportError, match="disagrees"):
        flowreport.timing_paths(text.replace("-10.871", "10.871"), "ss_n40C_1v60", "setup")


def test_hold_report_is_not_read_as_setup():
    text = flowreport.sections((CASES / "hold_pass.rpt").read_text())["hold"]
    with pytest.raises(ReportError, match="path type"):
        flowreport.timing_paths(text, "ff_n40C_1v95", "setup")


# MISSING AND GARBLED INPUT
def test_missing_report_fails(tmp_path):
    run = passing_run(tmp_path)
    (run / "sta" / "ff_100C_1v95.rpt").unlink()
    with pytest.raises(ReportError, match="no such report"):
        flowreport.figures(run)


def test_missing_drc_report_fails(tmp_path):
    run = passing_run(tmp_path)
    (run / "reports" / "sky130hd" / "fts_stim" / "base" / "5_route_drc.rpt").unlink()
    with pytest.raises(ReportError, match="no such report"):
        flowreport.figures(run)


def test_missing_section_fails(tmp_path):
    run = passing_run(tmp_path)
    report = run / "sta" / "ss_100C_1v60.rpt"
    report.write_text(report.read_text().split("== limits")[0])
    with pytest.raises(ReportError, match="no section limits"):
        flowreport.figures(run)


def test_missing_limit_count_fails(tmp_path):
    run = passing_run(tmp_path)
    report = run / "sta" / "ff_n40C_1v95.rpt"
    report.write_text(report.read_text().replace("max_fanout = 0\n", ""))
    with pytest.raises(ReportError, match="no count of max_fanout"):
        flowreport.figures(run)


def test_empty_setup_section_fails(tmp_path):
    run = passing_run(tmp_path)
    (run / "sta" / "ss_n40C_1v60.rpt").write_text("== setup\nNo paths found.\n== limits\n")
    with pytest.raises(ReportError, match="no setup path"):
        flowreport.figures(run)


@pytest.mark.parametrize("old, new", [
    ("max_capacitance = 0", "max_capacitance = none"),
    ("0.412   slack (MET)", "0.4.12   slack (MET)"),
    ("Path Type: max", "Path Type:"),
])
def test_garbled_line_fails(tmp_path, old, new):
    run = passing_run(tmp_path)
    report = run / "sta" / "ss_100C_1v60.rpt"
    text = report.read_text()
    assert old in text
    report.write_text(text.replace(old, new))
    with pytest.raises(ReportError):
        flowreport.figures(run)


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="cannot read"):
        flowreport.drc_count("[ERROR DRT-0001] detailed routing aborted\n")
    assert flowreport.drc_count("") == 0


def test_missing_antenna_line_fails():
    with pytest.raises(ReportError, match="ANT-0002"):
        flowreport.antenna_count("[INFO ANT-0001] Found 0 pin violations.\n")


def test_command_exits_non_zero_on_a_broken_run(tmp_path, capsys):
    assert flowreport.main(["flowreport", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
