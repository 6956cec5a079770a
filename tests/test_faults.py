import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_ebufn_swap_patch_still_applies(tmp_path):
    """The patch lands on a copy, and the copy's schematic then gates the enable inverter with A."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "fo16", copy / "fo16", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "lvs_ebufn_swap.patch"
    assert "deliberate test bug" in patch.read_text().split("\n")[0].lower()
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "fo16.schematics", "--netlister", "plain", "--out", str(out), "fo16_ebufn_8"],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    netlist = (out / "cdl" / "fo16_ebufn_8.cdl").read_text()
    assert "XPTE TE A VPWR VPB" in netlist and "XPTE TE TE_B" not in netlist
