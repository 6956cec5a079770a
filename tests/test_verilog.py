import subprocess
from pathlib import Path

import pytest

from fo16.char import verilog

CASES = Path(__file__).resolve().parent / "cases" / "liberty"


def write(tmp_path, case):
    return verilog.main(["--lib", str(CASES / case), "--out", str(tmp_path / "v"), "--library", "cases"])


def test_functions_and_middle_delays(tmp_path):
    assert write(tmp_path, "two_cells.lib") == 0
    text = (tmp_path / "v" / "buf_case.v").read_text()
    assert text.startswith("// buf_case, written by fo16/char/verilog.py from two_cells.lib")
    assert "assign X = ( A & ~B ) | C;" in text
    # rise and fall come from their own tables, at the middle index
    assert "(A => X) = (0.123, 0.045);" in text
    assert "assign HI = 1'b1;" in (tmp_path / "v" / "tie_case.v").read_text()
    for name in ("buf_case", "tie_case", "cases"):
        for defines in ([], ["-DUSE_POWER_PINS"]):
            done = subprocess.run(["iverilog", *defines, "-o", str(tmp_path / "a.out"), str(tmp_path / "v" / f"{name}.v")], capture_output=True, text=True)
            assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("case, words", [
    ("no_function.lib", "the output HI has no function"),
    ("cut_short.lib", "expected"),
    ("no_cell_fall.lib", "lacks related_pin, cell_rise or cell_fall"),
    ("missing.lib", "No such file"),
])
def test_bad_liberty(tmp_path, capsys, case, words):
    assert write(tmp_path, case) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "v").exists()


def test_function_words():
    assert verilog.verilog_expression("!(A+B)") == "~( A | B )"
    with pytest.raises(verilog.LibertyError):
        verilog.verilog_expression("A % B")
