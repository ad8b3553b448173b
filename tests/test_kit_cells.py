"""Kit cell extraction tests"""

import pytest

from model import kit_cells


def test_extracts_missing_cell_only():
    print("an inverter comes from the kit, a defined one is skipped")
    text = kit_cells.subcircuits(["sg13g2_inv_4", "sg13g2_inv_2"], ".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n")
    assert text.lower().startswith(".subckt sg13g2_inv_4 ")
    assert "sg13g2_inv_2" not in text.lower()
    assert text.lower().count(".ends") == 1


def test_unknown_cell_fails():
    print("a cell the kit lacks fails")
    with pytest.raises(SystemExit):
        kit_cells.subcircuits(["sg13g2_not_a_cell"], "")


def test_defined_names():
    print("names defined by a netlist")
    assert kit_cells.defined(".SUBCKT Alpha a b\n.ends\n .subckt beta c\n.ends\n") == {"alpha", "beta"}
