"""Register map generated from its table"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATED = ["rtl/kdc_regs_pkg.sv", "sw/kdc_regs.h", "model/kdc_regs.py"]


def copy_tree(folder):
    for path in ["regs/gen_regs.tcl", "regs/kdc_regs.csv"] + GENERATED:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)


def test_generated_files_match_the_table(tmp_path):
    copy_tree(tmp_path)
    for path in GENERATED:
        (tmp_path / path).unlink()
    print("running regs/gen_regs.tcl in a copy")
    subprocess.run(["tclsh", str(tmp_path / "regs" / "gen_regs.tcl")], check=True)
    for path in GENERATED:
        assert (tmp_path / path).read_text() == (ROOT / path).read_text(), f"{path} differs from a fresh generation"


def test_generator_rejects_a_garbled_row(tmp_path):
    copy_tree(tmp_path)
    table = tmp_path / "regs" / "kdc_regs.csv"
    table.write_text(table.read_text() + "TDC,0x28,BROKEN,one,4,rw,0,not a number\n")
    result = subprocess.run(["tclsh", str(tmp_path / "regs" / "gen_regs.tcl")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "bad row" in result.stderr


def test_python_map_fields():
    from model import kdc_regs
    assert kdc_regs.ADDRESS["STATUS"] == 0x04 and kdc_regs.ADDRESS["ID"] == 0x30
    assert kdc_regs.RESET["CTRL"] == 0x80 and kdc_regs.RESET["LOCKCFG"] == (3 << 12) | (8 << 8) | 128
    assert kdc_regs.field("STATUS", "BAND_FAIL", 0x40) == 1 and kdc_regs.field("STATUS", "CAL_FAIL", 0x40) == 0
    assert kdc_regs.place("CTRL", "BW_SCALE", 8) == 0x80
    with pytest.raises(ValueError):
        kdc_regs.place("CTRL", "BW_SCALE", 16)
