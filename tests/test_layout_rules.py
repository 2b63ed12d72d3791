"""Kit rules on the drawn first integrator that the sign-off's DRC does not judge.

licon.15 (npc encloses each licon on poly by at least 0.1 um) is a rule of the kit's KLayout deck
sky130A.lydrc, in its front-end group, which the deck ships switched off; the sign-off's DRC does
not report it. Each test draws the cells with layout/hiplet_int1.py into a folder of its own,
runs a run-time copy of that deck (KLayout in batch) with the front-end group on and its
threads(4) made threads(1), and counts the licon.15 hits in the report. The deck, KLayout or a
report without the rule's category fails the test.

Only licon.15 is counted. The same deck also reports, on hiplet_int1, m3.3ab, licon.7 and
licon.12, and on hiplet_bootsw and hiplet_bootph one m3.3ab each; those are not looked into
here, and these tests neither judge nor count them.
"""
import os
import shutil
import subprocess
import xml.etree.ElementTree as ET

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLANTED = ROOT / "tests/faults/int1_rb_slot_at_head_end.patch"
RULE = "licon.15"


def kit_deck(folder):
    """A copy of the kit's sky130A.lydrc with its front-end group (FEOL) on, on one thread."""
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
    text = deck.read_text()
    for old, new in (("FEOL    = false", "FEOL    = true"), ("threads(4)", "threads(1)")):
        assert text.count(old) == 1, f"{deck}: the line '{old}' is not there once"
        text = text.replace(old, new)
    out = Path(folder) / "sky130A_feol.lydrc"
    out.write_text(text)
    return out


def draw(script, folder):
    """Run the layout script; return the path of hiplet_int1.gds."""
    gds = Path(folder) / "hiplet_int1.gds"
    python = os.environ.get("PYTHON_EXE") or "python3"
    subprocess.run([python, str(script), str(gds)], check=True, cwd=ROOT, timeout=600)
    return gds


def hits(gds, deck, cell="hiplet_int1"):
    """Places (x, y in um, the middle of each edge pair) of RULE in CELL's report."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    report = gds.with_name(cell + ".lyrdb")
    run = subprocess.run([klayout, "-b", "-r", str(deck), "-rd", f"input={gds.with_name(cell + '.gds')}",
                          "-rd", f"report={report}"], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    root = ET.parse(report).getroot()
    names = {c.findtext("name") for c in root.find("categories")}
    assert RULE in names, f"the report has no category {RULE}: the rule did not run"
    places = []
    for item in root.find("items"):
        if item.findtext("category").strip("'") != RULE:
            continue
        value = item.find("values")[0].text           # edge-pair: (x1,y1;x2,y2)/(x3,y3;x4,y4)
        nums = [float(v) for v in value.split(":", 1)[1].replace("(", " ").replace(")", " ")
                .replace(";", " ").replace(",", " ").replace("/", " ").split()]
        places.append((round(sum(nums[0::2]) / 4, 3), round(sum(nums[1::2]) / 4, 3)))
    return places


def test_drawn_cells_keep_licon15(tmp_path):
    deck = kit_deck(tmp_path)
    gds = draw(ROOT / "layout/hiplet_int1.py", tmp_path)
    for cell in ("hiplet_int1", "hiplet_bootsw", "hiplet_bootph"):
        assert hits(gds, deck, cell) == [], cell


def test_planted_slot_at_head_end_is_caught(tmp_path):
    """The planted bug puts one licon slot of each res_high_po flush with the poly's end."""
    copy = tmp_path / "copy"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout/hiplet_int1.py", copy / "layout/hiplet_int1.py")
    subprocess.run(["git", "apply", str(PLANTED)], check=True, cwd=copy)
    deck = kit_deck(tmp_path)
    gds = draw(copy / "layout/hiplet_int1.py", tmp_path)
    places = hits(gds, deck)
    assert len(places) == 2, places
