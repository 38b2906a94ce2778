# Flow report reader tests

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
CLEAN = CASES / "clean"


def run_reader(folder):
    print(f"reading {folder}")
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "flow_report.py"), "--reports", str(folder), "--logs", str(folder)],
        capture_output=True,
        text=True,
    )


def broken_copy(tmp_path, name, text):
    folder = tmp_path / "reports"
    shutil.copytree(CLEAN, folder)
    (folder / name).write_text(text)
    return folder


# Clean run
def test_clean_run_prints_its_figures():
    result = run_reader(CLEAN)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 27.81",
        "hold_slack_ns = 0.12",
        "recovery_slack_ns = 97.94",
        "removal_slack_ns = 0.16",
        "violations = 0",
    ]


def test_clean_slacks_come_from_both_sections():
    setup, hold = flow_report.slacks(CLEAN / "6_finish.rpt")
    assert setup == pytest.approx(27.81)
    assert hold == pytest.approx(0.12)


# Recovery and removal of the synchronised reset
def test_clean_reset_slacks_cover_both_corners():
    recovery, removal = flow_report.reset_slacks(CLEAN / "6_recovery_removal.rpt")
    assert recovery == pytest.approx(97.94)
    assert removal == pytest.approx(0.16)


def test_worse_removal_sets_the_hold_figure(tmp_path):
    text = (CLEAN / "6_recovery_removal.rpt").read_text()
    fast = text.index("finish removal fast")
    text = text[:fast] + text[fast:].replace("0.16 (MET)", "-0.05 (VIOLATED)", 1).replace(
        "0.16   slack (MET)", "-0.05   slack (VIOLATED)", 1)
    folder = broken_copy(tmp_path, "6_recovery_removal.rpt", text)
    values = flow_report.figures(folder, folder)
    assert values["removal_slack_ns"] == pytest.approx(-0.05)
    assert values["hold_slack_ns"] == pytest.approx(-0.05)


def test_reset_section_without_checks_fails(tmp_path):
    lines = (CLEAN / "6_recovery_removal.rpt").read_text().splitlines()
    start = lines.index("finish recovery slow") + 2
    end = lines.index("finish recovery fast") - 2
    text = "\n".join(lines[:start] + ["No paths found."] + lines[end:]) + "\n"
    folder = broken_copy(tmp_path, "6_recovery_removal.rpt", text)
    with pytest.raises(flow_report.ReportError, match="'finish recovery slow' lists no recovery check"):
        flow_report.reset_slacks(folder / "6_recovery_removal.rpt")


def test_reset_section_at_the_wrong_corner_fails(tmp_path):
    text = (CLEAN / "6_recovery_removal.rpt").read_text().replace("Corner: slow", "Corner: fast", 1)
    folder = broken_copy(tmp_path, "6_recovery_removal.rpt", text)
    with pytest.raises(flow_report.ReportError, match="timed at corner fast"):
        flow_report.reset_slacks(folder / "6_recovery_removal.rpt")


# Routing violations
def test_first_iteration_counts_every_violation():
    folder = CASES / "first_iteration"
    count = flow_report.routing_violations(folder / "5_route_drc.rpt", folder / "5_2_route.log")
    assert count == 17


def test_drc_report_that_disagrees_with_the_router_fails():
    folder = CASES / "first_iteration"
    with pytest.raises(flow_report.ReportError, match="counts 0"):
        flow_report.routing_violations(folder / "5_route_drc.rpt", CLEAN / "5_2_route.log")


def test_unparsed_drc_line_fails(tmp_path):
    text = (CASES / "first_iteration" / "5_route_drc.rpt").read_text()
    folder = broken_copy(tmp_path, "5_route_drc.rpt", text.replace("\tsrcs:", "\tsources:", 1))
    with pytest.raises(flow_report.ReportError, match="unparsed line"):
        flow_report.routing_violations(folder / "5_route_drc.rpt", CASES / "first_iteration" / "5_2_route.log")


# Antenna violations
def test_antenna_report_against_a_clean_count_fails(tmp_path):
    folder = broken_copy(tmp_path, "drt_antennas.log", "Net _065_\n")
    result = run_reader(folder)
    assert result.returncode != 0
    assert "antenna" in result.stderr
    assert result.stdout == ""


# Reports that can't be read
def test_missing_section_fails(tmp_path):
    folder = broken_copy(tmp_path, "6_finish.rpt", (CASES / "no_hold_section.rpt").read_text())
    result = run_reader(folder)
    assert result.returncode != 0
    assert "section 'finish report_checks -path_delay min' is missing" in result.stderr
    assert result.stdout == ""


def test_unparsed_line_fails(tmp_path):
    folder = broken_copy(tmp_path, "6_finish.rpt", (CASES / "unparsed_slack.rpt").read_text())
    result = run_reader(folder)
    assert result.returncode != 0
    assert "unparsed line" in result.stderr
    assert "worst slack max INF" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["6_finish.rpt", "6_recovery_removal.rpt", "5_2_route.log", "5_route_drc.rpt",
                                  "drt_antennas.log"])
def test_missing_report_fails(tmp_path, name):
    folder = tmp_path / "reports"
    shutil.copytree(CLEAN, folder)
    (folder / name).unlink()
    result = run_reader(folder)
    assert result.returncode != 0
    assert "report is missing" in result.stderr
    assert result.stdout == ""


def test_router_log_without_a_count_fails(tmp_path):
    text = "".join(line + "\n" for line in (CLEAN / "5_2_route.log").read_text().splitlines() if "DRT-0199" not in line)
    folder = broken_copy(tmp_path, "5_2_route.log", text)
    result = run_reader(folder)
    assert result.returncode != 0
    assert "Number of violations" in result.stderr
    assert result.stdout == ""


def test_other_corner_fails(tmp_path):
    text = (CLEAN / "6_finish.rpt").read_text().replace("Corner: fast", "Corner: typ", 1)
    folder = broken_copy(tmp_path, "6_finish.rpt", text)
    with pytest.raises(flow_report.ReportError, match="corner typ"):
        flow_report.slacks(folder / "6_finish.rpt")
