import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv" / "hdl21" / "bin" / "python"
PORTS = {
    "fo16_inv_4": "A VGND VNB VPB VPWR Y",
    "fo16_buf_8": "A VGND VNB VPB VPWR X",
    "fo16_buf_16": "A VGND VNB VPB VPWR X",
    "fo16_ebufn_8": "A TE_B VGND VNB VPB VPWR Z",
    "fo16_schmitt_2": "A VGND VNB VPB VPWR X",
    "fo16_tie_1": "HI LO VGND VNB VPB VPWR",
    "fo16_tap_1": "VGND VPWR",
    "fo16_esddiode_2": "DIODE VGND VNB VPB VPWR",
    "fo16_fill_1": "VGND VNB VPB VPWR",
    "fo16_fill_4": "VGND VNB VPB VPWR",
}
FILES = sorted(f"{dialect}/{name}.{dialect}" for dialect in ("cdl", "spice") for name in (*PORTS, "fo16"))


def netlist(out, *args, python=sys.executable):
    command = [str(python), "-m", "fo16.schematics", "--out", str(out), *args]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    out = tmp_path_factory.mktemp("plain")
    result = netlist(out, "--netlister", "plain")
    assert result.returncode == 0, result.stderr
    return out


def test_plain_netlister_is_deterministic(plain, tmp_path):
    assert netlist(tmp_path, "--netlister", "plain").returncode == 0
    assert written(plain) == FILES
    for name in FILES:
        assert (plain / name).read_bytes() == (tmp_path / name).read_bytes()
        assert (plain / name).read_text().startswith(f"* {Path(name).stem}, written by fo16/schematics (plain netlister)\n")


def test_hdl21_matches_plain(plain, tmp_path):
    assert HDL21_PYTHON.exists(), f"no Hdl21 venv at {HDL21_PYTHON.relative_to(ROOT)}: run make venv"
    result = netlist(tmp_path, "--netlister", "hdl21", python=HDL21_PYTHON)
    assert result.returncode == 0, result.stderr
    assert written(tmp_path) == FILES
    for name in FILES:
        header, _, body = (tmp_path / name).read_text().partition("\n")
        assert re.fullmatch(rf"\* {Path(name).stem}, written by fo16/schematics \(Hdl21 [\d.]+\)", header)
        assert body == (plain / name).read_text().partition("\n")[2]


def test_unknown_cell_writes_nothing(tmp_path):
    out = tmp_path / "out"
    result = netlist(out, "--netlister", "plain", "fo16_inv_4", "fo16_nocell")
    assert result.returncode != 0
    assert "fo16_nocell" in result.stderr
    assert not out.exists()


def test_named_cells_leave_out_the_library(tmp_path):
    assert netlist(tmp_path, "--netlister", "plain", "fo16_tie_1").returncode == 0
    assert written(tmp_path) == ["cdl/fo16_tie_1.cdl", "spice/fo16_tie_1.spice"]


@pytest.mark.parametrize("name", FILES)
def test_subcircuit_ports_in_order(plain, name):
    found = re.findall(r"(?im)^\.subckt (\S+) (.*)$", (plain / name).read_text())
    expected = PORTS if Path(name).stem == "fo16" else {Path(name).stem: PORTS[Path(name).stem]}
    assert found == list(expected.items())


def test_inverter_dc_point(plain, tmp_path):
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert shutil.which("ngspice") and models.exists(), "needs ngspice and the sky130A ngspice models"

    deck = tmp_path / "inverter.spice"
    deck.write_text(
        f"""* fo16_inv_4 DC point
.lib {models} tt
.include {plain / "spice" / "fo16_inv_4.spice"}
Vpwr vpwr 0 1.8
Va a 0 0
Xinverter a 0 0 vpwr vpwr y fo16_inv_4
.control
set num_threads=1
op
print v(y)
alter Va dc=1.8
op
print v(y)
.endc
.end
"""
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    high, low = (float(value) for value in re.findall(r"v\(y\) = (\S+)", result.stdout))
    assert high > 1.75
    assert low < 0.05


def test_junctions_as_the_kit_names_them(plain):
    """Anode first, as in the kit's subcircuits: DIODE to VPB through the p+ junction, VNB to DIODE through the n+ one."""
    lines = [line for line in (plain / "cdl" / "fo16_esddiode_2.cdl").read_text().splitlines() if line.startswith("X")]
    assert lines == ["XDP DIODE VPB sky130_fd_pr__diode_pd2nw_05v5 area=2.00175 perim=5.69",
                     "XDN VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=2.00175 perim=5.69"]
