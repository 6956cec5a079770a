import shutil
import subprocess
from pathlib import Path

import pytest

from fo16.bench import compare
from fo16.bench.datasheet import at
from fo16.block import instances, report

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block"
ODB = BLOCK / "6_final.odb"
CASES = ROOT / "tests" / "cases" / "block"


def built():
    assert ODB.exists(), "route the bank first: make block"


# Instances of the routed bank against the netlist

def test_routed_bank_holds_the_netlist(capsys):
    built()
    assert instances.main(["--netlist", str(ROOT / "block" / "bank.v"), "--odb", str(ODB)]) == 0
    assert "58 instances of bank.v in 6_final.odb" in capsys.readouterr().out


def test_dropped_instance_is_caught(tmp_path, capsys):
    built()
    patch = ROOT / "tests" / "faults" / "bank_dropped_instance.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    (tmp_path / "block").mkdir()
    shutil.copy(ROOT / "block" / "bank.v", tmp_path / "block")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert instances.main(["--netlist", str(tmp_path / "block" / "bank.v"), "--odb", str(ODB)]) == 1
    assert "differs: out_buf_3 (fo16_buf_8) is in the database and not in the netlist" in capsys.readouterr().out


def test_diode_outside_the_netlist_is_caught(tmp_path, capsys):
    built()
    lines = (ROOT / "block" / "bank.v").read_text().splitlines(keepends=True)
    kept = [line for line in lines if " out_esd_5 " not in line]
    assert len(kept) == len(lines) - 1
    (tmp_path / "bank.v").write_text("".join(kept))
    assert instances.main(["--netlist", str(tmp_path / "bank.v"), "--odb", str(ODB)]) == 1
    assert "differs: out_esd_5 (fo16_esddiode_2) is in the database and not in the netlist" in capsys.readouterr().out


NETLIST = {"u1": "fo16_inv_4", "u2": "fo16_buf_8"}


@pytest.mark.parametrize("database, words", [
    ({"u1": "fo16_inv_4"}, "u2 (fo16_buf_8) is in the netlist and not in the database"),
    ({"u1": "fo16_inv_4", "u2": "fo16_inv_4"}, "u2 is a fo16_buf_8 in the netlist and a fo16_inv_4 in the database"),
    ({"u1": "fo16_inv_4", "u2": "fo16_buf_8", "input1": "fo16_buf_8"}, "input1 (fo16_buf_8) is in the database and not in the netlist"),
])
def test_differences(database, words):
    assert instances.differences(NETLIST, database) == [words]


@pytest.mark.parametrize("added", [
    {"TAP_1": "fo16_tap_1"},
    {"FILLER_0_1": "fo16_fill_1"},
    {"FILLER_0_2": "fo16_fill_4"},
    {"TAP_1": "fo16_tap_1", "FILLER_0_1": "fo16_fill_1", "FILLER_0_2": "fo16_fill_4"},
])
def test_taps_and_fills_may_be_added(added):
    assert instances.differences(NETLIST, NETLIST | added) == []


@pytest.mark.parametrize("name, master", [
    ("ANTENNA_1", "fo16_esddiode_2"),
    ("FILLER_0_3", "fo16_esddiode_2"),
    ("FILLER_0_4", "fo16_inv_4"),
    ("FILLER_0_5", "fo16_buf_8"),
    ("FILLER_0_6", "fo16_fill_2"),
])
def test_no_other_master_may_be_added(name, master):
    database = NETLIST | {"FILLER_0_1": "fo16_fill_1", name: master}
    assert instances.differences(NETLIST, database) == [f"{name} ({master}) is in the database and not in the netlist"]


# A netlist instance of a tap or fill master is held to the netlist like any other
WITH_DIODE = NETLIST | {"esd": "fo16_esddiode_2", "gap": "fo16_fill_1", "tie": "fo16_tap_1"}


@pytest.mark.parametrize("name, master, words", [
    ("esd", "fo16_fill_4", "esd is a fo16_esddiode_2 in the netlist and a fo16_fill_4 in the database"),
    ("esd", "fo16_tap_1", "esd is a fo16_esddiode_2 in the netlist and a fo16_tap_1 in the database"),
    ("gap", "fo16_fill_4", "gap is a fo16_fill_1 in the netlist and a fo16_fill_4 in the database"),
    ("tie", "fo16_fill_1", "tie is a fo16_tap_1 in the netlist and a fo16_fill_1 in the database"),
    ("u1", "fo16_fill_1", "u1 is a fo16_inv_4 in the netlist and a fo16_fill_1 in the database"),
])
def test_changed_master_is_caught(name, master, words):
    assert instances.differences(WITH_DIODE, WITH_DIODE | {name: master}) == [words]


@pytest.mark.parametrize("name", ["esd", "gap", "tie"])
def test_dropped_instance_of_added_master_is_caught(name):
    database = {other: master for other, master in WITH_DIODE.items() if other != name} | {"FILLER_0_1": "fo16_fill_4"}
    assert instances.differences(WITH_DIODE, database) == [f"{name} ({WITH_DIODE[name]}) is in the netlist and not in the database"]


@pytest.mark.parametrize("case, words", [
    ("no_module.v", "holds no whole module"),
    ("no_instance.v", "holds no instance"),
    ("twice.v", "the instance u1 is given twice"),
    ("missing.v", "cannot read"),
])
def test_bad_netlist(capsys, case, words):
    assert instances.main(["--netlist", str(CASES / case), "--odb", str(ODB)]) == 2
    assert words in capsys.readouterr().err


def test_missing_or_garbled_database(tmp_path, capsys):
    assert instances.main(["--netlist", str(ROOT / "block" / "bank.v"), "--odb", str(tmp_path / "none.odb")]) == 2
    assert "no database at" in capsys.readouterr().err
    (tmp_path / "garbled.odb").write_bytes(b"not a database")
    assert instances.main(["--netlist", str(ROOT / "block" / "bank.v"), "--odb", str(tmp_path / "garbled.odb")]) == 2
    assert "openroad failed" in capsys.readouterr().err


# The bank's report

PRINTED = """DIE 0.0 0.0 46.0 54.4
CORE 4.6 5.44 41.4 16.32
INSTANCE u1 fo16_inv_4 1.38 5.44 6.44 5.44
INSTANCE u2 fo16_buf_8 2.76 5.44 6.44 10.88
INSTANCE EDGE_0 fo16_tap_1 0.46 5.44 4.6 5.44
INSTANCE TAP_0 fo16_tap_1 0.46 5.44 30.0 5.44
INSTANCE EDGE_1 fo16_tap_1 0.46 5.44 4.6 10.88
INSTANCE TAP_1 fo16_tap_1 0.46 5.44 20.0 10.88
INSTANCE FILLER_0 fo16_fill_1 0.46 5.44 5.06 5.44
INSTANCE FILLER_1 fo16_fill_4 1.84 5.44 7.82 5.44
INSTANCE FILLER_2 fo16_fill_4 1.84 5.44 9.66 5.44
INSTANCE oe_buf fo16_buf_16 5.06 5.44 12.0 10.88
FROM a
Startpoint: a (input port clocked by io)
Endpoint: y (output port clocked by io)
            0.1234   data arrival time
FROM oe_n
Startpoint: oe_n (input port clocked by io)
Endpoint: z[0] (output port clocked by io)
            0.4730   data arrival time
FROM b[1]
Startpoint: b[1] (input port clocked by io)
Endpoint: x (output port clocked by io)
            0.2000   data arrival time
EARLIER
Startpoint: oe_n (input port clocked by io)
Endpoint: z[3] (output port clocked by io)
            0.5070   data arrival time
"""
WITHOUT_B1 = PRINTED.replace(PRINTED[PRINTED.index("FROM b[1]"):PRINTED.index("EARLIER")], "")


def test_report_reads_and_writes():
    figures = {"tt": report.read(PRINTED, "tt"), "ss": report.read(PRINTED.replace("0.1234", "0.1500"), "ss")}
    assert figures["tt"]["paths"] == {"a": ("y", 0.1234), "b[1]": ("x", 0.2), "oe_n": ("z[0]", 0.473)}
    assert figures["tt"]["earlier"] == ("z[3]", 0.507)
    text = report.text(figures, 593, (0, 1), {"u1": "fo16_inv_4", "u2": "fo16_buf_8"})
    # 22.5216 um2 of netlist cells in 36.8 by 10.88 um. The fills are no taps, so the longest stretch with no tap
    # is from x = 5.06 to 30.0.
    assert "| netlist cells | 2, 22.5 um2, 5.6% of the core |" in text
    assert "| die | 46.00 x 54.40 um, 2502.4 um2 |" in text
    assert "| taps | 4 fo16_tap_1, at most 24.94 um apart along a row |" in text and "| fills | 2 fo16_fill_4, 1 fo16_fill_1 |" in text
    assert "| antenna violations | 0 nets, 1 pins |" in text
    assert "| a | y | 0.123 | 0.150 |" in text
    assert "oe_buf, which drives the shared enable, is fo16_buf_16." in text
    assert "| fo16_buf_16 | z[0] | 0.473 | 0.473 |" in text and "| fo16_buf_8 | z[3] | 0.507 | 0.507 |" in text


@pytest.mark.parametrize("old, new, words", [
    ("DIE 0.0 0.0 46.0 54.4\n", "", "0 DIE lines"),
    ("CORE 4.6 5.44 41.4 16.32", "CORE 4.6 5.44 41.4 1x.32", "cannot read 'CORE"),
    ("INSTANCE u2 fo16_buf_8 2.76 5.44 6.44 10.88", "INSTANCE u2 fo16_buf_8 2.76 5.44 6.44", "cannot read 'INSTANCE u2"),
    ("INSTANCE u2 fo16_buf_8 2.76 5.44 6.44 10.88", "INSTANCE u2 fo16_buf_8 2.76 5.44 6.44 l0.88", "cannot read 'INSTANCE u2"),
    ("            0.2000   data arrival time\n", "", "no path from b[1]"),
    ("EARLIER\n", "", "no path from oe_n with fo16_buf_8 as oe_buf"),
    ("            0.5070   data arrival time\n", "", "no path from oe_n with fo16_buf_8 as oe_buf"),
])
def test_report_refuses_missing_or_garbled_lines(old, new, words):
    with pytest.raises(report.ReportError, match=words.replace("[", r"\[")):
        report.read(PRINTED.replace(old, new), "tt")


def test_report_needs_every_path_at_both_corners():
    figures = {"tt": report.read(PRINTED, "tt"), "ss": report.read(WITHOUT_B1, "ss")}
    with pytest.raises(report.ReportError, match=r"no ss path from b\[1\]"):
        report.text(figures, 593, (0, 1), {"u1": "fo16_inv_4"})


CORE = (4.6, 5.44, 41.4, 16.32)


def taps(first_row, second_row):
    rows = {5.44: first_row, 10.88: second_row}
    return {f"TAP_{y}_{x}": ("fo16_tap_1", 0.46, 5.44, x, y) for y, row in rows.items() for x in row}


@pytest.mark.parametrize("first_row, second_row, gap", [
    # the longest stretch in either row, in both orders
    ([4.6, 20.0, 40.94], [4.6, 30.0, 40.94], 30.0 - 5.06),
    ([4.6, 30.0, 40.94], [4.6, 20.0, 40.94], 30.0 - 5.06),
    # no tap at the row's right end
    ([4.6, 20.0], [4.6, 20.0, 40.94], 41.4 - 20.46),
])
def test_tap_gap(first_row, second_row, gap):
    assert report.tap_gap(taps(first_row, second_row), CORE) == pytest.approx(gap)


def test_row_with_no_tap():
    with pytest.raises(report.ReportError, match="no tap in the rows at y = 10.88 um"):
        report.tap_gap(taps([4.6, 20.0, 40.94], []), CORE)


def test_fills_are_no_taps():
    fill = {"FILLER_1_0": ("fo16_fill_4", 1.84, 5.44, 4.6, 10.88)}
    with pytest.raises(report.ReportError, match="no tap in the rows at y = 10.88 um"):
        report.tap_gap(taps([4.6, 20.0, 40.94], []) | fill, CORE)
    with pytest.raises(report.ReportError, match="no fo16_tap_1 in the block"):
        report.tap_gap(fill, CORE)


def test_wire_length(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("Total wire length = 600 um.\nTotal wire length on LAYER met1 = 146 um.\nTotal wire length = 593 um.\n")
    assert report.wire_length(log) == 593
    log.write_text("no total here\n")
    with pytest.raises(report.ReportError, match="gives no total wire length"):
        report.wire_length(log)


ROUTE_LOG = """[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def test_antenna_violations(tmp_path):
    log = tmp_path / "route.log"
    log.write_text(ROUTE_LOG)
    assert report.antenna_violations(log) == (0, 1)
    log.write_text(ROUTE_LOG.replace("Found 0 net violations", "Found no net violations").replace("Found 3 net", "Found x net"))
    with pytest.raises(report.ReportError, match="gives no count of antenna net violations"):
        report.antenna_violations(log)
    with pytest.raises(report.ReportError, match="cannot read"):
        report.antenna_violations(tmp_path / "none.log")


def test_ports_in_bus_order():
    assert sorted(["pad_in[10]", "oe_n", "pad_in[2]"], key=report.port_key) == ["oe_n", "pad_in[2]", "pad_in[10]"]


@pytest.mark.parametrize("corner, key", [("tt_025C_1v80", "tt"), ("ss_100C_1v60", "ss")])
def test_input_path_against_liberty(tmp_path, corner, key):
    """pad_in[0] to data_in[0] in the report, beside fo16_schmitt_2 and fo16_inv_4 read from their tables
    with no wire: the Schmitt loaded by the inverter's input and the inverter by 5 fF, each edge."""
    built()
    out = tmp_path / "bank.md"
    assert report.main(["--out", str(out)]) == 0
    row = next(line for line in out.read_text().splitlines() if line.startswith("| pad_in[0] |"))
    reported = float(row.split("|")[3 if key == "tt" else 4])

    cells = compare.cells_of(ROOT / "build" / "fo16" / "lib" / f"fo16__{corner}.lib")

    def tables(cell, pin, output):
        pins = {group.args[0]: group for group in cells[cell].all("pin")}
        timing = next(group for group in pins[output].all("timing") if compare.related(group, pin))
        return {group.kind: group for group in timing.groups}, pins

    schmitt, _ = tables("fo16_schmitt_2", "A", "X")
    inverter, pins = tables("fo16_inv_4", "A", "Y")
    load = float(pins["A"].attributes["capacitance"])
    sums = []
    for first, second in (("rise", "fall"), ("fall", "rise")):
        slew = at(schmitt[f"{first}_transition"], 0.1, load)
        sums.append(at(schmitt[f"cell_{first}"], 0.1, load) + at(inverter[f"cell_{second}"], slew, 0.005))
    assert reported == pytest.approx(max(sums), rel=0.1)


def test_summary_counts_each_tap_and_fill_once(capsys, monkeypatch):
    """A stubbed database with the netlist's instances and two fo16_tap_1 taps: the summary line says two."""
    netlist = instances.netlist_instances(ROOT / "block" / "bank.v")
    monkeypatch.setattr(instances, "database_instances", lambda odb: netlist | {"TAP_0": "fo16_tap_1", "TAP_1": "fo16_tap_1"})
    assert instances.main(["--netlist", str(ROOT / "block" / "bank.v"), "--odb", "stubbed.odb"]) == 0
    assert capsys.readouterr().out.strip() == "58 instances of bank.v in stubbed.odb, and 2 taps and fills; 0 differences"
