"""Kit standard cells for benches"""

import os
import re
from pathlib import Path


def library_path():
    """The kit's standard-cell SPICE netlist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def defined(text):
    """Names of the subcircuits that a netlist defines."""
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def subcircuits(names, netlist_text):
    """The kit cells among names that the netlist does not define yet, as SPICE text."""
    wanted = {name.lower() for name in names} - defined(netlist_text)
    text = library_path().read_text()
    bodies = re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.M | re.S | re.I)
    found = {}
    for match in bodies:
        if match.group(1).lower() in wanted:
            found[match.group(1).lower()] = match.group(0)
    missing = wanted - set(found)
    if missing:
        raise SystemExit(f"kit cells not found: {sorted(missing)}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"
