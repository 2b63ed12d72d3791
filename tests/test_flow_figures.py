"""Tests of flow/flow_figures.py, the flow's figures from its reports."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures as ff  # noqa: E402

CORNERS = ff.CORNERS
MINI_LIB = (ROOT / "tests/cases/mini.lib").read_text()
DRC_TWO = (ROOT / "tests/cases/route_drc_two.rpt").read_text()


def figures_text(setup, hold, antenna=(0, 0, 0, 0), cells=("cell_a", "cell_a", "cell_b")):
    lines = []
    for c, s, h, a in zip(CORNERS, setup, hold, antenna):
        lines += [f"setup_{c} {s}", f"hold_{c} {h}", f"setup_warnings_{c} 0", f"antenna_nets_{c} {a}"]
        lines += [f"cell_{c} {name}" for name in cells]
    return "\n".join(lines) + "\n"


def values(rows):
    return {name: value for name, value, _ in rows}


def test_worst_slack_over_corners_in_both_orders():
    # the smallest slack sits at a different corner for setup and hold, and the order of the
    # corners is reversed: the worst must follow the value, not the position
    for order in (1, -1):
        setup = [5.0, 2.5, 7.0, 3.0][::order]
        hold = [0.9, 0.4, 0.3, 0.8][::order]
        rows = ff.figures("seq", figures_text(setup, hold), "", {"detailedroute__route__drc_errors": 0})
        v = values(rows)
        assert v["setup_slack_ns"] == 2.5
        assert v["hold_slack_ns"] == 0.3
        assert v["violations"] == 0


def test_negative_slack_is_kept_with_its_sign():
    rows = ff.figures("seq", figures_text([1, -0.2, 3, 4], [0.1, 0.2, -0.05, 1]), "",
                      {"detailedroute__route__drc_errors": 0})
    v = values(rows)
    assert v["setup_slack_ns"] == -0.2 and v["hold_slack_ns"] == -0.05


def test_violations_add_drc_and_antenna():
    rows = ff.figures("seq", figures_text([1] * 4, [1] * 4, antenna=(3, 3, 3, 3)), DRC_TWO,
                      {"detailedroute__route__drc_errors": 2})
    assert values(rows)["violations"] == 5


def test_drc_report_and_metric_must_agree():
    with pytest.raises(ff.FlowError, match="agree|entries"):
        ff.figures("seq", figures_text([1] * 4, [1] * 4), DRC_TWO, {"detailedroute__route__drc_errors": 0})


def test_missing_drc_metric_fails():
    with pytest.raises(ff.FlowError, match="drc_errors"):
        ff.figures("seq", figures_text([1] * 4, [1] * 4), "", {})


def test_decimator_names_and_leakage_known_answer():
    # cell_a worst 40 nW twice, cell_b worst 10 nW, fillers and taps left out: 90 nW / 2 V = 45 nA
    cells = ("cell_a", "cell_a", "cell_b", "sky130_fd_sc_hd__fill_8", "sky130_fd_sc_hd__tapvpwrvgnd_1")
    rows = ff.figures("sinc3", figures_text([300] * 4, [0.2] * 4, cells=cells), "",
                      {"detailedroute__route__drc_errors": 0}, MINI_LIB)
    v = values(rows)
    assert set(v) == {"sinc3_setup_slack_ns", "sinc3_hold_slack_ns", "sinc3_violations", "sinc3_leakage_na"}
    assert v["sinc3_leakage_na"] == pytest.approx(45.0)


def test_cell_missing_from_liberty_fails():
    with pytest.raises(Exception, match="cell_c"):
        ff.figures("sinc3", figures_text([1] * 4, [1] * 4, cells=("cell_c",)), "",
                   {"detailedroute__route__drc_errors": 0}, MINI_LIB)


def test_missing_corner_fails():
    text = "\n".join(line for line in figures_text([1] * 4, [1] * 4).splitlines()
                     if not line.startswith("hold_ff_100C"))
    with pytest.raises(ff.FlowError, match="no hold slack at ff_100C_1v95"):
        ff.figures("seq", text, "", {"detailedroute__route__drc_errors": 0})


def test_untimed_parts_fail():
    text = figures_text([1] * 4, [1] * 4).replace("setup_warnings_ss_100C_1v60 0", "setup_warnings_ss_100C_1v60 2")
    with pytest.raises(ff.FlowError, match="untimed parts at ss_100C_1v60"):
        ff.figures("seq", text, "", {"detailedroute__route__drc_errors": 0})


@pytest.mark.parametrize("bad", ["setup_ss_n40C_1v60 abc", "setup_ss_n40C_1v60 1e30",
                                 "setup_ss_n40C_1v60", "slack_ss 1.0", "antenna_nets_ss_n40C_1v60 -1"])
def test_garbled_line_fails(bad):
    text = figures_text([1] * 4, [1] * 4) + bad + "\n"
    with pytest.raises(ff.FlowError):
        ff.figures("seq", text, "", {"detailedroute__route__drc_errors": 0})


def test_missing_file_fails_with_no_figure(tmp_path):
    fig = tmp_path / "figures.txt"
    fig.write_text(figures_text([1] * 4, [1] * 4))
    metrics = tmp_path / "m.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    ok = subprocess.run([sys.executable, str(ROOT / "flow/flow_figures.py"), "seq", str(fig),
                         str(ROOT / "tests/cases/route_drc_two.rpt"), str(metrics)], capture_output=True, text=True)
    assert ok.returncode != 0 and " = " not in ok.stdout  # the report and the metric disagree
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    ok = subprocess.run([sys.executable, str(ROOT / "flow/flow_figures.py"), "seq", str(fig), str(drc),
                         str(metrics)], capture_output=True, text=True)
    assert ok.returncode == 0 and "setup_slack_ns = 1.0000" in ok.stdout
    gone = subprocess.run([sys.executable, str(ROOT / "flow/flow_figures.py"), "seq", str(tmp_path / "none"),
                           str(drc), str(metrics)], capture_output=True, text=True)
    assert gone.returncode != 0 and " = " not in gone.stdout
