"""foqa over a copy of the kit's hd with one defect drawn into sky130_fd_sc_hd__inv_4: each check that no longer
reports hd's own conventions still reports a defect of the kind it judges."""

import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from foqa_support import foqa

HD = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
NAME = "sky130_fd_sc_hd"
CELL = "sky130_fd_sc_hd__inv_4"


@pytest.fixture
def hd(tmp_path):
    """The kit's hd GDS and LEF copied, its tt Liberty and CDL linked."""
    folder = tmp_path / NAME
    for kind, name in (("gds", f"{NAME}.gds"), ("lef", f"{NAME}.lef")):
        (folder / kind).mkdir(parents=True)
        shutil.copy(HD / kind / name, folder / kind)
    for kind, name in (("lib", f"{NAME}__tt_025C_1v80.lib"), ("cdl", f"{NAME}.cdl")):
        (folder / kind).mkdir(parents=True)
        (folder / kind / name).symlink_to(HD / kind / name)
    return folder


def edit_hd_macro(folder, old, new):
    path = folder / "lef" / f"{NAME}.lef"
    text = path.read_text()
    block = re.search(rf"^MACRO {CELL}\n.*?^END {CELL}\n", text, re.M | re.S)
    assert block and old in block[0]
    path.write_text(text[:block.start()] + block[0].replace(old, new, 1) + text[block.end():])


def test_clean_inv_4(capsys, hd):
    for check in ("lefgds", "wells"):
        code, printed = foqa(capsys, check, "--lib", str(hd), CELL)
        assert code == 0, printed


def test_pin_shifted_off_its_metal(capsys, hd):
    """One rectangle of PIN Y moved 0.05 um right, past the drawn li1 of Y."""
    edit_hd_macro(hd, "RECT 1.905 0.905 2.170 1.495", "RECT 1.955 0.905 2.220 1.495")
    code, printed = foqa(capsys, "lefgds", "--lib", str(hd), CELL)
    assert code == 1, printed
    assert f"{CELL} li1 at (" in printed and "PIN Y on li1 reaches off the drawn li1 of the net labelled Y, traced through the cuts" in printed


def test_nwell_notch(capsys, hd):
    """nwell cut back to 0.05 um inside the left side over 1.6 to 2.2 um: 0.6 um, under nwell.2a, beside either neighbour."""
    path = hd / "gds" / f"{NAME}.gds"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    shapes = cell.shapes(layout.layer(64, 20))
    kept = db.Region(shapes) - db.Region(db.Box(-1000, 1600, 50, 2200))
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(path))
    code, printed = foqa(capsys, "wells", "--lib", str(hd), CELL)
    assert code == 1, printed
    for what in ("a cell at the library's common heights", "its own mirror"):
        assert f"{CELL} nwell at (0, 1.6): beside {what}, the left side breaks nwell.2a of 1.27 um over 1.6 to 2.2 um" in printed
