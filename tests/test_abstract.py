import os
import shutil
import subprocess
from pathlib import Path

import pytest

from fo16.abstract import library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"


def run(tmp_path, case):
    lef, cdl = tmp_path / "lef", tmp_path / "cdl"
    lef.mkdir()
    cdl.mkdir()
    if case:
        shutil.copy(CASES / case, lef / "fo16_inv_4.lef")
    shutil.copy(CASES / "fo16_inv_4.cdl", cdl)
    return library.main(["--lef", str(lef), "--cdl", str(cdl), "--library", "fo16_inv_4"]), lef


def test_whole_lef_is_joined(tmp_path):
    code, lef = run(tmp_path, "whole.lef")
    assert code == 0
    text = (lef / "fo16.lef").read_text()
    assert text.startswith("# fo16 library, written by fo16/abstract")
    assert "SITE fo16site" in text and "MACRO fo16_inv_4" in text and text.endswith("END LIBRARY\n")
    assert (lef / "fo16_inv_4.lef").read_text().startswith("# fo16_inv_4, written by fo16/abstract")
    assert "SIZE 0.460 BY 5.440 ;" in (lef / "fo16site.lef").read_text()


@pytest.mark.parametrize("case, words", [
    ("no_vnb.lef", "the ports A VGND VNB VPB VPWR Y"),
    ("no_end_library.lef", "holds no whole MACRO and END LIBRARY"),
    ("cut_short.lef", "holds no whole MACRO and END LIBRARY"),
    ("garbled.lef", "holds no whole MACRO and END LIBRARY"),
    (None, "No such file"),
])
def test_bad_lef_fails(tmp_path, capsys, case, words):
    code, lef = run(tmp_path, case)
    assert code == 1
    assert words in capsys.readouterr().err
    assert not (lef / "fo16.lef").exists()


# Magic's abstract views, read back from each cell's LEF

def maglef(tmp_path, case, cells="fo16_inv_4"):
    build = tmp_path / "build"
    (build / "lef").mkdir(parents=True)
    (build / "cdl").mkdir()
    shutil.copy(CASES / case, build / "lef" / "fo16_inv_4.lef")
    shutil.copy(CASES / "fo16_inv_4.cdl", build / "cdl")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "fo16" / "abstract" / "maglef.tcl")],
                         cwd=tmp_path, env={**os.environ, "FO16_BUILD": str(build), "FO16_CELLS": cells},
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr, build / "maglef"


def test_maglef_whole(tmp_path):
    code, printed, out = maglef(tmp_path, "whole.lef")
    assert code == 0, printed
    assert "maglef: done" in printed.splitlines()
    assert (out / "fo16_inv_4.mag").exists()


@pytest.mark.parametrize("case, cells, words", [
    ("no_vnb.lef", "fo16_inv_4", "fo16_inv_4: no pin VNB loaded"),
    ("cut_short.lef", "fo16_inv_4", "fo16_inv_4: no pin VNB loaded"),
    ("garbled.lef", "fo16_inv_4", "fo16_inv_4: not loaded"),
    ("whole.lef", "fo16_inv_4 fo16_buf_8", "fo16_buf_8: not loaded"),
])
def test_maglef_refuses_what_was_not_loaded(tmp_path, case, cells, words):
    code, printed, _ = maglef(tmp_path, case, cells)
    assert code == 1, printed
    assert words in printed
    assert "maglef: done" not in printed


# Classes and the diode's antenna areas in the built LEF

BUILT = ROOT / "build" / "fo16" / "lef"


def macro_of(cell):
    path = BUILT / f"{cell}.lef"
    assert path.exists(), "the LEF is built by make lef"
    return library.macro(path.read_text(), path)[1]


@pytest.mark.parametrize("cell, kind", [
    ("fo16_tap_1", "CORE WELLTAP"), ("fo16_fill_1", "CORE SPACER"), ("fo16_fill_4", "CORE SPACER"),
    ("fo16_esddiode_2", "CORE ANTENNACELL"), ("fo16_inv_4", "CORE"),
])
def test_class_of_each_kind_of_cell(cell, kind):
    assert f"\n  CLASS {kind} ;\n" in macro_of(cell)


def test_diode_pin_gives_both_junctions_as_antenna_diffusion():
    body = macro_of("fo16_esddiode_2")
    pin = body[body.index("  PIN DIODE"):body.index("  END DIODE")]
    assert "DIRECTION INPUT ;" in pin and "USE SIGNAL ;" in pin
    assert "ANTENNADIFFAREA 4.003500 ;" in pin and "LAYER li1 ;" in pin
