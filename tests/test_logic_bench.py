"""Tests of the logic bench's failure paths (benches/logic.sh, benches/logic/tb_sinc3.sv): a
missing simulator or a garbled input must fail with no figure."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_missing_simulator_fails_with_no_figure(tmp_path):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("python3", "bash", "sed", "grep", "cat", "mkdir", "dirname", "tail"):
        (bindir / tool).symlink_to(shutil.which(tool))
    env = dict(os.environ, PATH=str(bindir), SIGNOFF_DIR=str(tmp_path / "run"))
    r = subprocess.run(["bash", str(ROOT / "benches/logic.sh")], env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert " = " not in r.stdout
    assert "iverilog is not installed" in r.stderr


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("stim", ["1 0\n1 x\n", "1\n", None])
def test_sinc3_bench_refuses_garbled_or_missing_stimulus(tmp_path, stim):
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "benches/logic/tb_sinc3.sv"),
                    str(ROOT / "rtl/hiplet_sinc3.sv")], check=True)
    expect = tmp_path / "expect.txt"
    expect.write_text("383 0\n")
    stim_path = tmp_path / "stim.txt"
    if stim is not None:
        stim_path.write_text(stim)
    r = subprocess.run(["vvp", "-n", str(vvp), f"+STIM={stim_path}", f"+EXPECT={expect}"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "sinc3_failures =" not in r.stdout
