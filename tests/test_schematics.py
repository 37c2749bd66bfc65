"""The committed leaf schematics are the drawing script's output from their .cell sources."""
import filecmp
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_schematics_match_their_sources(tmp_path):
    cells = sorted(glob.glob(os.path.join(ROOT, "xschem", "gen", "*.cell")))
    assert cells, "no .cell sources"
    subprocess.run([sys.executable, os.path.join(ROOT, "xschem", "gen", "draw.py"), "-o", str(tmp_path), *cells],
                   check=True)
    for cell in cells:
        name = os.path.basename(cell)[:-len(".cell")]
        for ext in (".sch", ".sym"):
            committed = os.path.join(ROOT, "xschem", name + ext)
            assert os.path.isfile(committed), f"{name}{ext} is not committed"
            assert filecmp.cmp(committed, tmp_path / (name + ext), shallow=False), \
                f"xschem/{name}{ext} differs from draw.py's output: run python3 xschem/gen/draw.py {cell}"
