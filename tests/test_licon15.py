import os
import shutil
import subprocess
from pathlib import Path

import pytest

from hunter_quad import licon15

ROOT = Path(__file__).resolve().parents[1]
PLANTED = ROOT / "tests" / "cases" / "res_head_npc.patch"


def python_exe():
    """The Python with klayout.db that draws the layouts; the test fails without it."""
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set"
    return exe


def draw(tmp_path, cell, patch=None):
    """Draws one cell from a copy of layout/, with a patch applied to the copy."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    subprocess.run([python_exe(), f"layout/{cell}.py", "out"], cwd=copy, check=True, capture_output=True)
    return copy / "out" / f"{cell}.gds"


def test_coupler_as_drawn_has_no_hit(tmp_path):
    gds = draw(tmp_path, "hq_coupler")
    assert licon15.main([str(gds), "--out", str(tmp_path / "report")]) == 0
    assert licon15.hits(tmp_path / "report" / "hq_coupler.lyrdb") == {"licon.15": [], "licon.15_uncovered": []}


def test_planted_resistor_heads_are_caught(tmp_path, capsys):
    gds = draw(tmp_path, "hq_coupler", PLANTED)
    assert licon15.main([str(gds), "--out", str(tmp_path / "report")]) == 1
    found = licon15.hits(tmp_path / "report" / "hq_coupler.lyrdb")
    # one resistor a side of the coupler; only its first head's licon ends at the poly's end
    assert [cell for cell, _ in found["licon.15"]] == ["hq_coupler"] * 2
    assert found["licon.15_uncovered"] == []
    assert "FAIL  hq_coupler: hq_coupler/licon.15: 2 at" in capsys.readouterr().out


def test_poly_licon_without_npc_is_caught(tmp_path):
    gds = tmp_path / "bare.gds"
    script = (
        "import klayout.db as db, sys\n"
        "layout = db.Layout(); layout.dbu = 0.001; top = layout.create_cell('bare')\n"
        "top.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 370, 370))\n"
        "top.shapes(layout.layer(66, 44)).insert(db.Box(100, 100, 270, 270))\n"
        "layout.write(sys.argv[1])\n")
    subprocess.run([python_exe(), "-c", script, str(gds)], check=True, capture_output=True)
    assert licon15.main([str(gds), "--out", str(tmp_path / "report")]) == 1
    found = licon15.hits(tmp_path / "report" / "bare.lyrdb")
    assert found["licon.15"] == []
    assert [cell for cell, _ in found["licon.15_uncovered"]] == ["bare"]


def test_report_without_the_rule_fails(tmp_path):
    report = tmp_path / "empty.lyrdb"
    report.write_text("<report-database><categories/><items/></report-database>")
    with pytest.raises(ValueError, match="no category"):
        licon15.hits(report)


def test_missing_layout_fails(tmp_path, capsys):
    assert licon15.main([str(tmp_path / "none.gds"), "--out", str(tmp_path / "report")]) == 1
    assert "no such layout" in capsys.readouterr().out
