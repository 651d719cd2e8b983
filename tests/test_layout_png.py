import os
import subprocess
from pathlib import Path

import pytest


# layout picture, run with the Python that has klayout

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_png.py"

SMALL_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("block")
drawn = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)]
for layer, datatype in drawn[:int(sys.argv[2])]:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(0, 0, 400, 100))
layout.write(sys.argv[1])
"""


def picture(*args):
    return subprocess.run([os.environ["PYTHON_EXE"], str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def small_gds(folder, layers):
    gds = folder / "block.gds"
    subprocess.run([os.environ["PYTHON_EXE"], "-c", SMALL_GDS, str(gds), str(layers)], check=True)
    return gds


def test_picture_of_a_small_block(tmp_path):
    png = tmp_path / "block.png"
    done = picture(small_gds(tmp_path, 9), png, "--width", 800)
    assert done.returncode == 0, done.stderr
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 800
    # 406 x 114.5 um with the margin and the key row under the block
    assert int.from_bytes(header[20:24], "big") == pytest.approx(800 * 114.5 / 406, abs=1.5)


def test_picture_fails_on_a_missing_gds(tmp_path):
    done = picture(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert done.returncode != 0
    assert "no GDS" in done.stderr
    assert not (tmp_path / "absent.png").exists()


def test_picture_fails_on_a_gds_without_metal4(tmp_path):
    done = picture(small_gds(tmp_path, 7), tmp_path / "block.png")
    assert done.returncode != 0
    assert "no met4 shapes" in done.stderr
