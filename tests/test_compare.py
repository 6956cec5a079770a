import os
from pathlib import Path

import pytest

from fo16.bench import compare

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"


def test_figures_against_hand_interpolation():
    """Halfway between 20 and 40 fF in the 0.1 ns row; the TE_B arcs, at 9 ns, must not be read."""
    found = compare.figures(compare.cells_of(CASES / "drivers.lib"), "case_ebufn", "A", "Z", 0.030)
    assert found["rise"] == pytest.approx(150.0)
    assert found["fall"] == pytest.approx(100.0)
    assert found["energy"] == pytest.approx(14.0 + 4.0)
    assert found["capacitance"] == pytest.approx(4.5)


@pytest.mark.parametrize("name, pin, words", [
    ("case_missing", "A", "no cell case_missing"),
    ("case_ebufn", "B", "has no pin B"),
    ("case_no_power", "A", "1 timing and 0 internal_power groups"),
])
def test_missing_figures(name, pin, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.figures(compare.cells_of(CASES / "drivers.lib"), name, pin, "Z" if "ebufn" in name else "Y", 0.030)


def test_load_outside_the_table():
    with pytest.raises(compare.CompareError, match="can't be read at 0.1 ns and 50 fF"):
        compare.figures(compare.cells_of(CASES / "drivers.lib"), "case_ebufn", "A", "Z", 0.050)


@pytest.mark.parametrize("lib", ["cut_short.lib", "missing.lib"])
def test_unreadable_liberty(capsys, lib):
    assert compare.main(["--lib", str(CASES / lib), "--kit", str(CASES / "drivers.lib")]) == 2
    assert lib in capsys.readouterr().err


def test_committed_table():
    """The committed tt Liberty beside the kit's: every driver, and its nearest kit cell, has a row."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    lines = compare.rows(compare.cells_of(ROOT / "lib" / "fo16__tt_025C_1v80.lib"), compare.cells_of(kit))
    names = [line.split(" | ")[0].lstrip("| ") for line in lines if line.startswith("| fo16") or line.startswith("| sky130")]
    assert names == ["fo16_inv_4", "sky130_fd_sc_hd__inv_4", "fo16_buf_8", "sky130_fd_sc_hd__buf_8", "fo16_buf_16", "sky130_fd_sc_hd__buf_16",
                     "fo16_ebufn_8 (A to Z)", "sky130_fd_sc_hd__ebufn_8 (A to Z)", "fo16_schmitt_2"]
