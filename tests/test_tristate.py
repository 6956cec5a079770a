from pathlib import Path

import pytest

from fo16.bench import tristate

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "build" / "fo16" / "lib" / "fo16__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "fo16_ebufn_8.spice"
CASES = Path(__file__).resolve().parent / "cases" / "liberty"


def bench(*words):
    assert LIB.exists() and NETLIST.exists(), "build the library first: make"
    return tristate.main(["--lib", str(LIB), "--netlist", str(NETLIST), *words])


def test_second_bench_agrees_with_liberty(capsys):
    code = bench()
    printed = capsys.readouterr().out
    assert code == 0, printed
    assert printed.count("ok ") == 4


def test_driver_left_on_is_a_mismatch(capsys):
    """Z measured with TE_B low, as a swapped sense of TE_B would leave it."""
    assert bench("--driver-on") == 1
    assert "MISMATCH Z capacitance, driver off" in capsys.readouterr().out


@pytest.mark.parametrize("measured, stated, time, ok", [
    (105.1e-12, 100e-12, True, False), (104.9e-12, 100e-12, True, True),
    (94.9e-12, 100e-12, True, False), (95.1e-12, 100e-12, True, True),
    (12.1e-12, 10e-12, True, False), (11.9e-12, 10e-12, True, True),
    (7.9e-12, 10e-12, True, False), (8.1e-12, 10e-12, True, True),
    (1.101e-15, 1e-15, False, False), (1.099e-15, 1e-15, False, True),
    (0.899e-15, 1e-15, False, False), (0.901e-15, 1e-15, False, True),
])
def test_limits(measured, stated, time, ok):
    assert tristate.Row("figure", measured, stated, "ps" if time else "fF", time).ok == ok


@pytest.mark.parametrize("name, words", [
    ("missing", "No such file"),
    ("cut_short", "unreadable text"),
    ("no_cell", "no cell fo16_ebufn_8"),
    ("not_three_state", "no three-state pin Z"),
])
def test_bad_liberty(capsys, name, words):
    lib = CASES / "tristate" / f"{name}__tt_025C_1v80.lib"
    assert tristate.main(["--lib", str(lib), "--netlist", str(NETLIST)]) == 2
    assert words in capsys.readouterr().err


def test_unreadable_current_file(tmp_path):
    (tmp_path / "disable.txt").write_text("0 0 0 garbled\n")
    with pytest.raises(tristate.BenchError, match="cannot read"):
        tristate.crossing(tmp_path / "disable.txt", 1.8, 5e-10)
