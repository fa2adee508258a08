import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from ctl_flow_report import ReportError, main  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ctl_flow"
SLOW = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST = "sky130_fd_sc_hd__ff_n40C_1v95.lib"


@pytest.fixture
def reports(tmp_path):
    for case in CASES.iterdir():
        shutil.copy(case, tmp_path / case.name)
    return tmp_path


def arguments(folder, slow=SLOW, fast=FAST):
    return ["--route-drc", str(folder / "5_route_drc.rpt"), "--route-log", str(folder / "5_2_route.log"),
            "--klayout-drc", str(folder / "6_drc.lyrdb"),
            "--slow", str(folder / "sta_slow.log"), "--slow-liberty", slow,
            "--fast", str(folder / "sta_fast.log"), "--fast-liberty", fast]


def run(folder, capsys, **liberties):
    status = main(arguments(folder, **liberties))
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed, captured.err


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answer(reports, capsys):
    status, printed, _ = run(reports, capsys)
    assert status == 0
    assert printed["violations"] == 6
    assert printed["route_drc"] == 2
    assert printed["antenna_nets"] == 1
    assert printed["klayout_drc"] == 3
    assert printed["slack_slow_ns"] == pytest.approx(0.3867, abs=1e-4)
    assert printed["slack_fast_ns"] == pytest.approx(0.1797, abs=1e-4)
    assert printed["setup_slow_ns"] == pytest.approx(29.8694, abs=1e-4)
    assert printed["hold_slow_ns"] == pytest.approx(0.3867, abs=1e-4)
    assert printed["setup_fast_ns"] == pytest.approx(32.2684, abs=1e-4)
    assert printed["hold_fast_ns"] == pytest.approx(0.1797, abs=1e-4)
    # logic, ties and flops; fill, decap and tap cells are left out
    assert printed["cells"] == 31
    assert printed["area_um2"] == pytest.approx(43.70 * 43.52, abs=1e-3)


# the worst of setup and hold, picked in either order and with its sign kept
@pytest.mark.parametrize("edits, slow, fast", [
    ([("sta_slow.log", "setup_slack_ns 29.869419782998023", "setup_slack_ns -0.25"),
      ("sta_fast.log", "hold_slack_ns 0.1796814969892416", "hold_slack_ns 0.5"),
      ("sta_fast.log", "setup_slack_ns 32.26837555160045", "setup_slack_ns 0.125")], -0.25, 0.125),
    ([("sta_fast.log", "hold_slack_ns 0.1796814969892416", "hold_slack_ns -0.0375")], 0.386743, -0.0375),
])
def test_worst_slack(reports, capsys, edits, slow, fast):
    for name, old, new in edits:
        replace(reports / name, old, new)
    status, printed, _ = run(reports, capsys)
    assert status == 0
    assert printed["slack_slow_ns"] == pytest.approx(slow, abs=1e-4)
    assert printed["slack_fast_ns"] == pytest.approx(fast, abs=1e-4)


def test_clean_layout_counts_zero(reports, capsys):
    (reports / "5_route_drc.rpt").write_text("")
    replace(reports / "5_2_route.log", "violations = 2.", "violations = 0.")
    replace(reports / "sta_slow.log", "antenna_nets 1", "antenna_nets 0")
    text = (reports / "6_drc.lyrdb").read_text()
    start, end = text.index("<items>"), text.index("</items>")
    (reports / "6_drc.lyrdb").write_text(text[:start] + "<items>\n " + text[end:])
    status, printed, _ = run(reports, capsys)
    assert status == 0
    assert printed["violations"] == 0


def test_swapped_corners_fail(reports, capsys):
    status, printed, error = run(reports, capsys, slow=FAST, fast=SLOW)
    assert status == 1
    assert printed == {}
    assert "expected sky130_fd_sc_hd__ff_n40C_1v95.lib" in error


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "5_2_route.log", "6_drc.lyrdb", "sta_slow.log", "sta_fast.log"])
def test_missing_report_fails(reports, capsys, name):
    (reports / name).unlink()
    status, printed, error = run(reports, capsys)
    assert status == 1
    assert printed == {}
    assert "missing" in error


@pytest.mark.parametrize("name, old, new", [
    ("sta_slow.log", "hold_slack_ns 0.3867432039638516", "hold_slack_ns"),
    ("sta_slow.log", "hold_slack_ns 0.3867432039638516", "hold_slack_ns ns"),
    ("sta_fast.log", "setup_slack_ns 32.26837555160045", "setup_slack_ns inf"),
    ("sta_fast.log", "setup_slack_ns 32.26837555160045", "setup_slack_ns 1.0000000150474662e+30"),
    ("sta_fast.log", "hold_slack_ns 0.1796814969892416", "hold_slack_ns 0.17\nhold_slack_ns 0.18"),
    ("sta_fast.log", "driver _56_/Y loads 7 annotated 1", "driver _56_/Y loads 7 annotated 0"),
    ("sta_slow.log", "antenna_nets 1", "antenna_nets"),
    ("sta_slow.log", "core_um 8.28 8.16 51.98 51.68", "core_um 51.98 8.16 8.28 51.68"),
    ("5_route_drc.rpt", "violation type: Short", "Short"),
    ("5_2_route.log", "violations = 2.", "violations = 3."),
    ("6_drc.lyrdb", "</report-database>", ""),
    ("6_drc.lyrdb", "report-database>", "report>"),
])
def test_garbled_report_fails(reports, capsys, name, old, new):
    replace(reports / name, old, new)
    status, printed, error = run(reports, capsys)
    assert status == 1
    assert printed == {}
    assert error.startswith("ctl_flow_report:")


def test_no_drivers_or_cells_fails(reports):
    from ctl_flow_report import corner_timing, layout
    (reports / "sta_fast.log").write_text(
        f"corner_liberty {FAST}\nsetup_slack_ns 32.3\nhold_slack_ns 0.18\n")
    with pytest.raises(ReportError, match="no net drivers"):
        corner_timing(reports / "sta_fast.log", FAST)
    text = "\n".join(line for line in (reports / "sta_slow.log").read_text().splitlines()
                     if not line.startswith("master sky130_fd_sc_hd__") or "fill" in line or "tap" in line)
    (reports / "sta_slow.log").write_text(text + "\n")
    with pytest.raises(ReportError, match="no standard cell"):
        layout(reports / "sta_slow.log")
