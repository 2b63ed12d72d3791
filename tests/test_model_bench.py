"""Tests of model/bench.py (the model bench) with a characterisation of known values in place of
the ngspice runs: its figures, its record, and the runs that must fail."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, characterise  # noqa: E402

HEADER = ".include /pdk/combined/corners/ss.spice\n.temp 85.0\n.param vdd=1.62\n"


def canned(*args, **kwargs):
    """The ideal loop's capacitors with OTA1's noise of the extracted INT1 at 85 C: about 79 dB."""
    u = np.round(np.linspace(-1.0, 1.0, 81), 6)
    c = {"a1": 0.25, "ci1_f": 2.4e-12, "cs1_f": 0.6e-12, "cp_over_cs": 0.35, "cs_ct_over_cs": 1.07, "c1_hold": 1.09,
         "c1_int": 1.36, "c2_hold": 1.0, "c2_int": 1.375, "cs2_f": 0.125e-12, "ci2_f": 0.5e-12, "a2": 0.25, "b2": 0.125, "ct2_over_ci2": 0.01,
         "e1_u": u.tolist(), "e1_v": (1e-3 - u / 4000).tolist(),
         "e2_u": u.tolist(), "e2_v": (-u / 3000).tolist(), "u1_range": 1.0, "u2_range": 1.0,
         "a0_1_db": 72.0, "a0_2_db": 69.5, "vos_ota1_v": 1e-3, "vos_ota2_v": 0.0,
         "slew_rate": 35e6, "tau": 33e-9, "t_p2": 473e-9, "t_kick": 84e-9, "t_settle_step": 338e-9,
         "ota1_thermal_v": 26e-6, "ota1_flicker_v": 28e-6, "vos_comp_v": 5e-3, "temp_k": 358.15,
         "sweep_dropped": 0}
    return c, {"int_s": 1.0, "comp_s": 1.0}


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()
            if " = " in line and not line.startswith(("info", "ERROR"))}


@pytest.fixture
def env(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85.0")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    return tmp_path


def test_bench_prints_its_figures(env, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "characterise", canned)
    assert bench.main() == 0
    f = figures(capsys.readouterr().out)
    # OTA1's 26 and 28 uV with the kT/C of 0.6 pF at 85 C on the ideal loop: 78 to 81 dB
    assert 78.0 < f["sndr_peak_db"] < 81.0
    assert -7.0 < f["sndr_peak_amp_dbfs"] < -2.0
    assert f["a1"] == 0.25 and f["ota1_thermal_uv"] == pytest.approx(26.0)
    rec = json.loads((env / "model.json").read_text())
    assert rec["peak"]["sndr_db"] == pytest.approx(f["sndr_peak_db"], abs=1e-3)
    assert len(rec["sndr_vs_amplitude"]) == len(bench.COARSE_DBFS) + len(bench.GRID_DBFS)
    assert sum(p["draws"] == len(bench.DRAWS) for p in rec["sndr_vs_amplitude"]) == len(bench.GRID_DBFS)
    # the figure is the grid's best of the averaged points, not a coarse one
    grid = [p for p in rec["sndr_vs_amplitude"] if p["set_dbfs"] in bench.GRID_DBFS]
    assert f["sndr_peak_db"] == pytest.approx(max(p["sndr_db"] for p in grid), abs=1e-3)
    assert set(rec["budget_db"]) >= {"ideal loop (quantisation)", "all"}
    assert len(rec["spectrum_at_peak"]["f_hz"]) == len(rec["spectrum_at_peak"]["db"])


def test_bench_fails_without_figure_when_characterisation_fails(env, monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise characterise.CharError("ngspice failed")
    monkeypatch.setattr(characterise, "characterise", broken)
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and not figures(out)


@pytest.mark.parametrize("var, value", [("SIGNOFF_PROCESS", "ff"), ("SIGNOFF_TEMP", "-40"),
                                        ("SIGNOFF_VDD", "1.98"), ("SIGNOFF_HEADER", "/nowhere")])
def test_bench_fails_on_another_corner_or_no_header(env, monkeypatch, capsys, var, value):
    monkeypatch.setattr(characterise, "characterise", canned)
    monkeypatch.setenv(var, value)
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and not figures(out)


def test_bench_fails_without_environment(env, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert bench.main() == 1
    assert not figures(capsys.readouterr().out)


def test_peak_on_the_grid_end_fails(env, monkeypatch, capsys):
    # a grid that stops below the peak: its best is its end, and the run fails without a figure
    monkeypatch.setattr(characterise, "characterise", canned)
    monkeypatch.setattr(bench, "GRID_DBFS", (-12.0, -11.5, -11.0))
    monkeypatch.setattr(bench.sweep, "__defaults__", (bench.COARSE_DBFS, (-12.0, -11.5, -11.0),
                                                      (1, 2), bench.BUDGET_DBFS))
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "grid's end" in out and not figures(out)
