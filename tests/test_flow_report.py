import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "flow"))
import run_flow  # noqa: E402

SLOW = """\
[INFO ORD-0030] Using 1 thread(s).
Found 8 unannotated drivers.
            5.194   data required time
           -5.423   data arrival time
-----------------------------------------------------------
           -0.229   slack (VIOLATED)

setup_slack = -0.2293081345266159
hold_slack = 0.11746570715268975
cells = 367
registers = 64
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
antenna_violations = 0
"""

DRC = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VGND
\tbbox = ( 11.0, 4.2 ) - ( 11.2, 4.3 ) on Layer met2
"""


def corner(setup, hold):
    return SLOW.replace("-0.2293081345266159", str(setup)).replace("0.11746570715268975", str(hold))


def test_known_report_gives_its_figures():
    figures = run_flow.corner_figures(SLOW)
    assert figures["setup_slack"] == pytest.approx(-0.2293, abs=1e-4)
    assert figures["hold_slack"] == pytest.approx(0.1175, abs=1e-4)
    assert figures["cells"] == 367
    assert figures["antenna_violations"] == 0


@pytest.mark.parametrize("slow, fast", [((-0.1, 0.3), (0.2, 0.05)), ((0.2, 0.05), (-0.1, 0.3))])
def test_worst_corner_wins_in_either_order(slow, fast):
    corners = {"slow": run_flow.corner_figures(corner(*slow)),
               "fast": run_flow.corner_figures(corner(*fast))}
    assert run_flow.worst_slack(corners, "setup_slack") == pytest.approx(-0.1)
    assert run_flow.worst_slack(corners, "hold_slack") == pytest.approx(0.05)


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("hold_slack = 0.11746570715268975\n", ""),
    SLOW.replace("-0.2293081345266159", "-0.22.9"),
    SLOW.replace("-0.2293081345266159", "nan"),
    SLOW.replace("-0.2293081345266159", "1e+30"),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_figures(text)


def route_files(tmp_path, report, last):
    (tmp_path / "5_route_drc.rpt").write_text(report)
    (tmp_path / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 159.\n"
        f"[INFO DRT-0199]   Number of violations = {last}.\n")
    return tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"


def test_route_report_counts_violations(tmp_path):
    assert run_flow.route_violations(*route_files(tmp_path, DRC, 2)) == 2
    assert run_flow.route_violations(*route_files(tmp_path, "", 0)) == 0


@pytest.mark.parametrize("report, last", [("Segmentation fault\n", 0), ("", 3), (DRC, 0)])
def test_garbled_route_report_fails(tmp_path, report, last):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(*route_files(tmp_path, report, last))


def test_missing_route_files_fail(tmp_path):
    report, log = route_files(tmp_path, "", 0)
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(report, tmp_path / "missing.log")
    report.unlink()
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(report, log)
