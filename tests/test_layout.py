import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "dac_array.py"
# the script needs the klayout module, which $PYTHON_EXE has
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

COUNT = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
gates = (region(1) & region(5)).merged()
labels = set()
for number in (8, 30):
    for shape in top.shapes(layout.layer(number, 25)).each():
        labels.add(shape.text.string)
print(json.dumps({"gates": gates.count(), "labels": sorted(labels)}))
"""

PORTS = ["VDDA", "GREF", "DREF"] + [f"{kind}{bit}" for kind in "GD" for bit in range(9)]


def draw(folder, *options):
    out = folder / "dac_array.gds"
    result = subprocess.run([PYTHON, str(SCRIPT), "--out", str(out), *options],
                            capture_output=True, text=True, timeout=300)
    return result, out


def contents(gds):
    result = subprocess.run([PYTHON, "-c", COUNT, str(gds)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


@pytest.mark.parametrize("options, says", [
    (["--rows", "9", "--columns", "130"], "fewer than the 1024 units"),
    (["--segments", "4", "--length", "5.5"], "4 series segments asked, but dac_unit"),
    (["--width", "0.12"], "under the kit's minimum"),
])
def test_refused(tmp_path, options, says):
    result, out = draw(tmp_path, *options)
    assert result.returncode != 0
    assert says in result.stderr and "no layout written" in result.stderr
    assert not list(tmp_path.iterdir())


def test_good_build(tmp_path):
    result, out = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    found = contents(out)
    # 1024 units and 276 dummies in a 10 x 130 grid, two segments each
    assert found["gates"] == 10 * 130 * 2
    assert found["labels"] == sorted(PORTS)


def test_four_segments(tmp_path):
    schematic = (ROOT / "cells" / "dac_array.sp").read_text()
    unit = re.search(r"^\.subckt dac_unit.*?^\.ends", schematic, re.M | re.S).group(0)
    chain = ["XMA D G N1 VDDA", "XMB N1 G S VDDA", "XMC S G N2 VDDA", "XMD N2 G VDDA VDDA"]
    longer = "\n".join([".subckt dac_unit D G S VDDA"] + [f"{nodes} sg13_lv_pmos w=0.15u l=5.5u ng=1" for nodes in chain]
                       + [".ends dac_unit"])
    (tmp_path / "four.sp").write_text(schematic.replace(unit, longer))
    result, out = draw(tmp_path, "--schematic", str(tmp_path / "four.sp"), "--segments", "4", "--length", "5.5")
    assert result.returncode == 0, result.stderr
    assert contents(out)["gates"] == 10 * 130 * 4
