"""Tests of model/dc_post.py (the dc bench's model_error) on raw files with known waveforms: the
release, valid's edge, the bits, the cycles' alignment, and the runs that must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import characterise, dc_post, rawfile  # noqa: E402
from model.hiplet_model import Params, modulate  # noqa: E402

T = dc_post.T_CLK
R_CYCLE, M_CYCLE = 13, 17           # release and valid cycles, as in the dc bench at tt
U_REL = (0.012, -0.020)             # u1, u2 at the release (V)
XIN = 0.5


def write_raw(path, vectors):
    names = list(vectors)
    n = len(vectors["time"])
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    data = np.column_stack([vectors[k] for k in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def waves(bits_from=R_CYCLE, cycles=M_CYCLE + 200, rst_fall=True, valid_rise=True, pulse=False):
    """Waveforms of a run: the bits are the ideal model's from the state U_REL at the release's
    cycle (bits_from), each held from its P1 into the next cycle's P1."""
    t = np.arange(0, cycles * T, 5e-9)
    vdd = np.full_like(t, 1.8)
    t_rel = (R_CYCLE + 0.5) * T + 6e-9
    rst = np.where((t > 2e-6) & (t < t_rel if rst_fall else True), 1.8, 0.0)
    if pulse:                        # an earlier reset pulse that is not the release
        rst = np.where((t > 0.5e-6) & (t < 1.0e-6), 1.8, rst)
    valid = np.where((t > (M_CYCLE + 0.5) * T + 5e-9) & valid_rise, 1.8, 0.0)
    n = cycles - bits_from
    y = modulate(np.full(n, XIN), Params(), u0=(U_REL[0] / 0.9, U_REL[1] / 0.9))
    cyc = np.floor((t - 0.5 * T - 3e-9) / T).astype(int)
    k = cyc - bits_from
    bs = np.where((k >= 0) & (k < n), y[np.clip(k, 0, n - 1)], 0) * 1.8 * (valid > 0.9)
    yv = np.where((k >= 0) & (k < n), y[np.clip(k, 0, n - 1)], 0) * 1.8
    ph = (t - 0.5 * T) % T
    p1 = np.where((ph > 15e-9) & (ph < 0.5 * T + 8e-9), 1.8, 0.0)
    u1 = np.where(t < t_rel, U_REL[0], U_REL[0] + 0.1 * np.sin((t - t_rel) * 1e6))
    u2 = np.where(t < t_rel, U_REL[1], U_REL[1] + 0.05 * np.sin((t - t_rel) * 1e6))
    w = {"time": t, "v(vdd)": vdd, "v(valid)": valid, "v(bs)": bs, "v(xdut.rst)": rst,
         "v(xdut.u1p)": 0.75 + u1 / 2, "v(xdut.u1n)": 0.75 - u1 / 2,
         "v(xdut.u2p)": 0.75 + u2 / 2, "v(xdut.u2n)": 0.75 - u2 / 2,
         "v(xdut.p1)": p1, "v(xdut.y)": yv}
    ones = y[M_CYCLE - bits_from:M_CYCLE - bits_from + 192].mean() if n > M_CYCLE - bits_from else 0
    return w, t_rel, ones


def run_folder(tmp_path, w, ones, xin=XIN):
    write_raw(tmp_path / "modulator.raw", w)
    (tmp_path / "run.sp").write_text(f"* run\n.include /kit/combined/corners/tt.spice\n.temp 27.0\n"
                                     f".param vdd=1.8\n.include cells.spice\n.param xin={xin}\n.end\n")
    (tmp_path / "run.log").write_text(f"t_valid_us = 16.1\nones_density = {ones:.6f}\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return tmp_path


def test_reads_the_run(tmp_path):
    w, t_rel, ones = waves()
    write_raw(tmp_path / "m.raw", w)
    r = rawfile.read(tmp_path / "m.raw", dc_post.VECTORS)
    t_r, u, t_v, bits = dc_post.transistor_run(r)
    assert t_r == pytest.approx(t_rel, abs=5e-9)
    assert dc_post.cycle(t_r) == R_CYCLE and dc_post.cycle(t_v) == M_CYCLE
    assert u == pytest.approx(U_REL, abs=1e-4)
    assert bits.mean() == pytest.approx(ones) and len(bits) == 192


def test_model_from_the_release_agrees(tmp_path):
    w, _, _ = waves()
    t_r, u, t_v, bits = dc_post.transistor_run(w)
    mb = dc_post.model_bits(Params(), XIN, t_r, u, t_v)
    assert np.array_equal(mb, bits)


def test_a_cycle_off_disagrees(tmp_path):
    # the same waveforms with the bits started one cycle late: the bit-by-bit comparison sees it
    w, _, _ = waves(bits_from=R_CYCLE + 1)
    t_r, u, t_v, bits = dc_post.transistor_run(w)
    assert not np.array_equal(dc_post.model_bits(Params(), XIN, t_r, u, t_v), bits)


def test_release_is_the_last_fall_before_valid(tmp_path):
    w, t_rel, _ = waves(pulse=True)
    t_r, _, _, _ = dc_post.transistor_run(w)
    assert t_r == pytest.approx(t_rel, abs=5e-9)


@pytest.mark.parametrize("kind", ["no release", "no valid", "short"])
def test_missing_edges_fail(kind):
    if kind == "short":
        w, _, _ = waves(cycles=M_CYCLE + 100)
    else:
        w, _, _ = waves(rst_fall=kind != "no release", valid_rise=kind != "no valid")
    with pytest.raises(dc_post.PostError):
        dc_post.transistor_run(w)


def canned(*args, **kwargs):
    """A characterisation's values (those of the ideal loop) in place of the ngspice runs."""
    c = {"a1": 0.25, "ci1_f": 2.4e-12, "cs1_f": 0.6e-12, "cp_over_cs": 0.0, "cs_ct_over_cs": 1.0, "c1_hold": 1.0,
         "c1_int": 1.25, "c2_hold": 1.0, "c2_int": 1.375, "cs2_f": 0.125e-12, "ci2_f": 0.5e-12, "a2": 0.25, "b2": 0.125, "ct2_over_ci2": 0.01,
         "e1_u": [], "e1_v": [], "e2_u": [], "e2_v": [], "u1_range": 1.0, "u2_range": 1.0,
         "a0_1_db": 72.0, "a0_2_db": 70.0, "vos_ota1_v": 0.0, "vos_ota2_v": 0.0,
         "slew_rate": 40e6, "tau": 25e-9, "t_p2": 473e-9, "t_kick": 80e-9, "t_settle_step": 280e-9,
         "ota1_thermal_v": 22e-6, "ota1_flicker_v": 26e-6, "vos_comp_v": 0.0, "temp_k": 300.15,
         "sweep_dropped": 0}
    return c, {"int_s": 1.0, "comp_s": 1.0}


def post_env(monkeypatch, folder):
    """The post script's environment at tt, with the canned characterisation."""
    for name, value in (("SIGNOFF_DIR", str(folder)), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(characterise, "characterise", canned)


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()
            if " = " in line and not line.startswith(("info", "ERROR"))}


def test_main_prints_model_error(tmp_path, monkeypatch, capsys):
    w, _, ones = waves()
    run_folder(tmp_path, w, ones)
    post_env(monkeypatch, tmp_path)
    assert dc_post.main() == 0
    f = figures(capsys.readouterr().out)
    assert f["model_error"] == pytest.approx(0.0, abs=1e-9)
    assert f["model_ones_density"] == pytest.approx(ones)
    assert (tmp_path / "model" / "header.spice").read_text().splitlines()[-1] == ".param vdd=1.8"


def test_main_other_input_has_an_error(tmp_path, monkeypatch, capsys):
    # the transistors converted +0.5 FS; a deck that says 0.25 FS makes the model disagree
    w, _, ones = waves()
    run_folder(tmp_path, w, ones, xin=0.25)
    post_env(monkeypatch, tmp_path)
    assert dc_post.main() == 0
    assert figures(capsys.readouterr().out)["model_error"] == pytest.approx(0.125, abs=0.02)


@pytest.mark.parametrize("damage", ["vector", "raw", "truncated", "log", "density", "xin", "release",
                                    "corner"])
def test_main_fails_without_figure(tmp_path, monkeypatch, capsys, damage):
    w, _, ones = waves(rst_fall=damage != "release")
    if damage == "vector":
        del w["v(xdut.u2n)"]
    run_folder(tmp_path, w, ones)
    if damage == "raw":
        (tmp_path / "modulator.raw").unlink()
    if damage == "truncated":
        data = (tmp_path / "modulator.raw").read_bytes()
        (tmp_path / "modulator.raw").write_bytes(data[:len(data) // 2])
    if damage == "log":
        (tmp_path / "run.log").write_text("t_valid_us = 16.1\n")
    if damage == "density":
        (tmp_path / "run.log").write_text(f"ones_density = {ones + 2 / 192:.6f}\n")
    if damage == "xin":
        (tmp_path / "run.sp").write_text("* run\n.include cells.spice\n.end\n")
    if damage == "corner":                  # the run's header is another corner's
        sp = tmp_path / "run.sp"
        sp.write_text(sp.read_text().replace("corners/tt.spice", "corners/ss.spice"))
    post_env(monkeypatch, tmp_path)
    assert dc_post.main() == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and not figures(out)


def test_main_fails_when_characterisation_fails(tmp_path, monkeypatch, capsys):
    w, _, ones = waves()
    run_folder(tmp_path, w, ones)
    post_env(monkeypatch, tmp_path)

    def broken(*args, **kwargs):
        raise characterise.CharError("ngspice failed")
    monkeypatch.setattr(characterise, "characterise", broken)
    assert dc_post.main() == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and not figures(out)


# ---- model_state on the canned waveform of tests/cases/make_dc_state_case.py (the ideal equations)

CASE = Path(__file__).resolve().parent / "cases" / "dc_state_ideal.raw"


def state_limit():
    """The max of the row model_state in signoff/hiplet.toml."""
    import tomllib
    rows = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "hiplet.toml").read_text())["spec"]
    found = [r for r in rows if r.get("name") == "model_state"]
    assert len(found) == 1 and found[0]["figure"] == "dc.model_state_mv" and found[0]["unit"] == "mV"
    return found[0]["max"]


def case_folder(tmp_path, drop=None):
    w = rawfile.read(CASE, dc_post.VECTORS)
    if drop:
        del w[drop]
    t_r, u, t_v, bits = dc_post.transistor_run(rawfile.read(CASE, dc_post.VECTORS))
    return run_folder(tmp_path, w, float(bits.mean()))


def test_canned_ideal_run_meets_model_state(tmp_path, monkeypatch, capsys):
    case_folder(tmp_path)
    post_env(monkeypatch, tmp_path)
    assert dc_post.main() == 0
    f = figures(capsys.readouterr().out)
    assert f["model_state_mv"] < 1e-3                   # the same equations: under a uV
    assert f["model_state_mv"] <= state_limit()
    assert f["model_ones_density"] == pytest.approx(144 / 192)


@pytest.mark.parametrize("error", [1.01, 0.99])
def test_canned_run_with_one_percent_of_a1_fails_model_state(tmp_path, monkeypatch, capsys, error):
    # the model's a1 1 % off the transistors': 1 % of a1 (x - y) FS, 1.1 mV where y = +1 and
    # 3.4 mV where y = -1, over the row's limit (either sign)
    case_folder(tmp_path)
    post_env(monkeypatch, tmp_path)

    def off(*args, **kwargs):
        c, t = canned()
        c["a1"] *= error
        return c, t
    monkeypatch.setattr(characterise, "characterise", off)
    assert dc_post.main() == 0
    f = figures(capsys.readouterr().out)
    assert f["model_state_mv"] == pytest.approx(0.01 * 0.25 * 1.5 * 0.9 * 1e3, rel=0.02)
    assert f["model_state_mv"] > state_limit()


@pytest.mark.parametrize("vector", ["v(xdut.p1)", "v(xdut.y)", "v(xdut.u2p)"])
def test_canned_run_missing_a_vector_fails(tmp_path, monkeypatch, capsys, vector):
    case_folder(tmp_path, drop=vector)
    post_env(monkeypatch, tmp_path)
    assert dc_post.main() == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and not figures(out)


def test_y_that_disagrees_with_bs_fails(tmp_path, monkeypatch, capsys):
    w = rawfile.read(CASE, dc_post.VECTORS)
    w["v(xdut.y)"] = 1.8 - w["v(xdut.y)"]                # the comparator's y inverted
    t_r, u, t_v, bits = dc_post.transistor_run(rawfile.read(CASE, dc_post.VECTORS))
    run_folder(tmp_path, w, float(bits.mean()))
    post_env(monkeypatch, tmp_path)
    assert dc_post.main() == 1
    assert "not the bits read from bs" in capsys.readouterr().out


def test_model_state_is_the_worst_of_u1_and_u2():
    # unequal differences in either order: the figure is the larger
    u1 = np.array([0.0, 0.1, 0.2])
    u2 = np.array([0.0, 0.05, 0.08])
    y = np.array([-1.0, -1.0, -1.0])
    p = Params()
    d = dc_post.model_state(p, 0.0, u1, u2, y, np.array([1, 2]))
    # the ideal step from (0, 0) with y = -1, x = 0: u1 + 0.225, u2 + 0.1125
    assert d[0] == pytest.approx([abs(0.225 - 0.1), abs(0.1125 - 0.05)])
    assert d[1] == pytest.approx([abs(0.1 + 0.225 - 0.2), abs(0.05 + 0.025 + 0.1125 - 0.08)])
