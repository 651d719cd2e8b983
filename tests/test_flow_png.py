import os
import subprocess
from pathlib import Path

# routed-logic picture, run with the Python that has klayout

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "flow_png.py"

SMALL_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("rx_logic")
for layer in [68, 69, 70, 71, 72][:int(sys.argv[2])]:
    top.shapes(layout.layer(layer, 20)).insert(db.DBox(0, 0, 300, 150))
layout.write(sys.argv[1])
"""


def picture(gds, png):
    return subprocess.run([os.environ["PYTHON_EXE"], str(SCRIPT), str(gds), str(png)], capture_output=True, text=True)


def small_gds(folder, layers):
    gds = folder / "rx_logic.gds"
    subprocess.run([os.environ["PYTHON_EXE"], "-c", SMALL_GDS, str(gds), str(layers)], check=True)
    return gds


def test_picture_keeps_the_block_shape(tmp_path):
    png = tmp_path / "routed.png"

    done = picture(small_gds(tmp_path, 5), png)

    assert done.returncode == 0, done.stderr
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 600
    assert int.from_bytes(header[20:24], "big") == 300


def test_missing_metal_layer_fails(tmp_path):
    done = picture(small_gds(tmp_path, 4), tmp_path / "routed.png")

    assert done.returncode != 0
    assert "no met5" in done.stderr


def test_missing_gds_fails(tmp_path):
    done = picture(tmp_path / "none.gds", tmp_path / "routed.png")

    assert done.returncode != 0
