"""foqa.summary: a run written up from its JSON report, run file, GNU time output and labels."""

import json
import shutil
from pathlib import Path

import pytest

from foqa import summary

CASES = Path(__file__).resolve().parent / "cases" / "summary"


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    return folder


def run(folder, *more):
    return summary.main(["--report", str(folder / "report.json"), "--run", str(folder / "run.txt"), "--time", str(folder / "time.txt"),
                         "--labels", str(folder / "labels.toml"), "--name", "nolib", "-o", str(folder / "out.md"), *more])


def test_summary_of_the_case(case):
    assert run(case) == 0
    written = (case / "out.md").read_text()
    assert "| wall time | 62.0 min (3723 s) |" in written and "| peak memory | 470 MB resident" in written
    assert "| grid | fail | 3 | 1 | 1 |" in written and "| abut | fail | 3 | 3 | 0 |" in written
    assert "| 2 | finding | junction | li.N between c_b and c_c |" not in written  # unequal messages stay apart
    assert "| 1 | finding | junction | li.N between c_b and c_c |" in written and "| 1 | finding | alone | li.N beside the tap |" in written
    assert "3 drawn of 3: 1 false, 2 not read." in written and "1 drawn of 1: 1 true defect." in written
    assert "| c_b | nwell (0, 3) | nwell.2a between c_b and c_c | false | the junction drawn again and the kit's deck run on it |" in written


@pytest.mark.parametrize("order", [["c_b", "c_c"], ["c_c", "c_b"]])
def test_cells_with_most_in_either_order(case, order):
    """Two findings in one cell and one in another, whichever of c_b and c_c holds two; ties go by name, so c_a comes
    before the other."""
    report = json.loads((case / "report.json").read_text())
    abut = report["checks"][1]
    abut["findings"] = [dict(finding, cell=order[0]) for finding in abut["findings"][:2]] + [dict(abut["findings"][2], cell=order[1])]
    ranked = summary.cells_with_most(report)
    assert [(cell, total) for cell, total, _ in ranked] == [(order[0], 2), ("c_a", 1), (order[1], 1)]


def test_sample_is_fixed_and_bounded(case):
    report = summary.read_json(case / "report.json")
    first = [summary.key_of(finding) for finding in summary.sample(report["checks"][1], 1, 2)]
    assert first == [summary.key_of(finding) for finding in summary.sample(report["checks"][1], 1, 2)] and len(first) == 2
    assert len(summary.sample(report["checks"][1], 1, 12)) == 3


@pytest.mark.parametrize("edit, says", [
    (lambda folder: (folder / "report.json").unlink(), "cannot read the foqa report"),
    (lambda folder: (folder / "report.json").write_text('{"checks": [{"name": "grid"}]}'), "cannot read the foqa report"),
    (lambda folder: (folder / "time.txt").write_text("\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03\n"), "gives no Maximum resident"),
    (lambda folder: (folder / "time.txt").write_text("\tElapsed (wall clock) time (h:mm:ss or m:ss): soon\n"
                                                     "\tMaximum resident set size (kbytes): 10\n"), "is not a number"),
    (lambda folder: (folder / "run.txt").write_text("command: foqa\n"), "gives no commit, machine, started"),
    (lambda folder: (folder / "labels.toml").write_text((folder / "labels.toml").read_text().replace('"false"', '"maybe"')), "entry 2 needs"),
    (lambda folder: (folder / "labels.toml").write_text((folder / "labels.toml").read_text().replace("y = 3", "y = 4")), "not in this run's sample"),
    (lambda folder: (folder / "labels.toml").write_text("[[read]\n"), "cannot read the labels"),
])
def test_missing_or_garbled_input_fails(case, capsys, edit, says):
    edit(case)
    assert run(case) == 2
    assert says in capsys.readouterr().err and not (case / "out.md").exists()
