"""Tests of the active bench's netlist handling (benches/active.py) on small written cases."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import active  # noqa: E402

EXTRACTED = """* hiplet_bootsw, extracted by Magic
.subckt hiplet_bootsw vdd vss ph ph_b in out
X0 in g out vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
Cw1 out vss 2.3e-15
.ends hiplet_bootsw
"""
SCHEMATIC = """* hiplet_int2
.subckt hiplet_bootsw vdd vss ph ph_b in out
XMsw in g out vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
.ends hiplet_bootsw
"""
KIT = {"sky130_fd_sc_hd__nand2_1": ["a", "b", "vgnd", "vnb", "vpb", "vpwr", "y"],
       "sky130_fd_sc_hd__dfrtp_1": ["clk", "d", "reset_b", "vgnd", "vnb", "vpb", "vpwr", "q"],
       "sky130_fd_sc_hd__conb_1": ["vgnd", "vnb", "vpb", "vpwr", "hi", "lo"]}


def test_first_definition_is_kept():
    kept = active.kept_definitions(EXTRACTED + SCHEMATIC)
    assert any(line.startswith("Cw1") for line in kept["hiplet_bootsw"][1])
    kept = active.kept_definitions(SCHEMATIC + EXTRACTED)
    assert not any(line.startswith("Cw1") for line in kept["hiplet_bootsw"][1])


def test_drawn_cell_must_be_the_extraction():
    active.check_drawn_kept(EXTRACTED + SCHEMATIC, names=("hiplet_bootsw",))
    with pytest.raises(active.BenchError, match="schematic"):
        active.check_drawn_kept(SCHEMATIC + EXTRACTED, names=("hiplet_bootsw",))
    with pytest.raises(active.BenchError, match="no subcircuit"):
        active.check_drawn_kept(EXTRACTED, names=("hiplet_bootph",))


def test_gate_netlist_to_spice():
    text = (ROOT / "tests/cases/seq_gates_small.v").read_text()
    lines = active.seq_subckt(text, KIT, name="small_gates").splitlines()
    assert lines[0] == ".subckt small_gates clk d q vdd_seq vss"
    assert "X1 d one vss vss vdd_seq vdd_seq s_0 sky130_fd_sc_hd__nand2_1" in lines
    # the assign makes q and s[1] one net: the flop's Q is written on q's alias, tied to q
    assert "X2 clk s_0 one vss vss vdd_seq vdd_seq s_1 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Vtie_q q s_1 0" in lines
    # conb_1's open LO gets a node of its own
    assert "X3 vss vss vdd_seq vdd_seq one nc_3_lo sky130_fd_sc_hd__conb_1" in lines
    # wire loads: 1 fF for each gate pin on a net (one: nand2 B, dfrtp RESET_B, conb HI)
    assert any(line.split()[1:] == ["one", "vss", "3f"] for line in lines if line.startswith("Cw"))
    assert lines[-1] == ".ends small_gates"


def test_gate_netlist_errors():
    text = (ROOT / "tests/cases/seq_gates_small.v").read_text()
    with pytest.raises(active.BenchError, match="no subcircuit"):
        active.seq_subckt(text, {k: v for k, v in KIT.items() if "conb" not in k})
    with pytest.raises(active.BenchError, match="input pin"):
        active.seq_subckt(text.replace("    .RESET_B(one)\n", "").replace(".Q(s[1]),", ".Q(s[1])"),
                          KIT)
    with pytest.raises(active.BenchError, match="does not read"):
        active.seq_subckt(text.replace("endmodule", "always @(posedge clk) ;\nendmodule"), KIT)


def test_inline_sets_root(tmp_path):
    (tmp_path / "a.inc").write_text("* inner\nR1 a b 1k\n")
    (tmp_path / "top.sp").write_text(f".include $ROOT/a.inc\nX1 p [\"$ROOT/x.vvp\"]\n")
    text = active.inline(tmp_path / "top.sp", tmp_path)
    assert "R1 a b 1k" in text and f'["{tmp_path}/x.vvp"]' in text and ".include" not in text
