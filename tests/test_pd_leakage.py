"""Tests of benches/pd_leakage.py, the power-down bench's leakage sum."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pd_leakage as pl  # noqa: E402

MINI_LIB = (ROOT / "tests/cases/mini.lib").read_text()


def test_known_answer():
    # cell_a worst 40 nW (listed after a smaller one), cell_b worst 10 nW (listed before a smaller
    # one): 2 * 40 + 10 = 90 nW at 2.0 V is 45 nA.
    worst, volt = pl.liberty_leakage(MINI_LIB, {"cell_a": 2, "cell_b": 1})
    assert worst == pytest.approx({"cell_a": 40e-9, "cell_b": 10e-9})
    assert volt == 2.0
    assert pl.sequencer_leakage_ua({"cell_a": 2, "cell_b": 1}, worst, volt) == pytest.approx(0.045)


def test_counts_weigh_each_cell():
    worst, volt = pl.liberty_leakage(MINI_LIB, {"cell_a": 1, "cell_b": 3})
    assert pl.sequencer_leakage_ua({"cell_a": 1, "cell_b": 3}, worst, volt) == pytest.approx(0.035)


def test_cell_missing_from_liberty_fails():
    with pytest.raises(pl.LeakageError, match="cell_c"):
        pl.liberty_leakage(MINI_LIB, {"cell_a": 1, "cell_c": 1})


def test_liberty_without_unit_fails():
    with pytest.raises(pl.LeakageError, match="leakage_power_unit"):
        pl.liberty_leakage(MINI_LIB.replace('leakage_power_unit : "1nW";', ""), {"cell_a": 1})


def test_analog_line():
    assert pl.analog_current_ua("x = 1\ni_analog_ua = 0.125\n") == pytest.approx(0.125)


@pytest.mark.parametrize("log", ["", "i_analog_ua = \n", "i_analog_ua = 1.2.3\n",
                                 "i_analog_ua = 1\ni_analog_ua = 2\n", "i_analog_ua = nan\n"])
def test_missing_or_garbled_analog_line_fails(log):
    with pytest.raises(pl.LeakageError):
        pl.analog_current_ua(log)


def test_empty_statistics_fail():
    with pytest.raises(pl.LeakageError):
        pl.cell_counts(json.dumps({"modules": {"\\m": {"num_cells_by_type": {}}}}))


def _run_main(tmp_path, log, process="tt", stat=True):
    lib_dir = tmp_path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib"
    lib_dir.mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/mini.lib", lib_dir / "sky130_fd_sc_hd__tt_100C_1v80.lib")
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text(log)
    work = tmp_path / "work"
    (work / "build/rtl").mkdir(parents=True)
    if stat:
        (work / "build/rtl/hiplet_seq_stat.json").write_text(
            json.dumps({"modules": {"\\hiplet_seq": {"num_cells_by_type": {"cell_a": 2, "cell_b": 1}}}}))
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_PROCESS=process, PDK_ROOT=str(tmp_path / "pdk"))
    return subprocess.run([sys.executable, str(ROOT / "benches/pd_leakage.py")], cwd=work, env=env,
                          capture_output=True, text=True)


SETTLED = "i_analog_ua = 0.1\ni_early_ua = 0.1\ni_late_ua = 0.1\n"


def test_main_adds_leakage_to_the_analog_current(tmp_path):
    r = _run_main(tmp_path, SETTLED)
    assert r.returncode == 0, r.stderr
    assert "i_seq_leak_ua = 0.045" in r.stdout
    assert "i_pd_ua = 0.145" in r.stdout


@pytest.mark.parametrize("case", ["no_line", "unknown_process", "no_stat"])
def test_main_fails_without_a_figure(tmp_path, case):
    r = _run_main(tmp_path, "" if case == "no_line" else SETTLED,
                  process="nokit" if case == "unknown_process" else "tt", stat=case != "no_stat")
    assert r.returncode != 0
    assert "i_pd_ua" not in r.stdout


@pytest.mark.parametrize("early, late", [(1.0, 1.0), (1.0, 0.905), (0.905, 1.0), (0.0011, 0.0019),
                                         (0.0019, 0.0011)])
def test_settled_current_passes(early, late):
    # within 10% of the larger plus 1 nA
    pl.check_settled(early, late)


@pytest.mark.parametrize("early, late", [(0.628, 0.356), (0.356, 0.628), (1.0, 0.895),
                                         (0.895, 1.0), (0.0005, 0.0021), (0.0021, 0.0005)])
def test_current_still_relaxing_fails(early, late):
    # (0.628, 0.356): the false operating point at ss/85 C/1.98 V, decaying in the window
    with pytest.raises(pl.LeakageError, match="not settled"):
        pl.check_settled(early, late)


@pytest.mark.parametrize("log", [
    "i_analog_ua = 0.49\ni_early_ua = 0.63\ni_late_ua = 0.36\n",   # still relaxing
    "i_analog_ua = 0.1\ni_early_ua = 0.1\n",                        # late average missing
    "i_analog_ua = 0.1\ni_late_ua = 0.1\n",                         # early average missing
    "i_analog_ua = 0.1\ni_early_ua = x\ni_late_ua = 0.1\n",          # garbled
])
def test_main_prints_no_figure_unless_settled(tmp_path, log):
    r = _run_main(tmp_path, log)
    assert r.returncode != 0
    assert "i_pd_ua" not in r.stdout
    assert "i_seq_leak_ua" not in r.stdout
