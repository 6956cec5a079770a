import shutil
from pathlib import Path

import pytest

from fo16.abstract import library

CASES = Path(__file__).resolve().parent / "cases" / "lef"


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
    (None, "No such file"),
])
def test_bad_lef_fails(tmp_path, capsys, case, words):
    code, lef = run(tmp_path, case)
    assert code == 1
    assert words in capsys.readouterr().err
    assert not (lef / "fo16.lef").exists()
