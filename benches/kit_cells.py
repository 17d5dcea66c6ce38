import os
import re
from pathlib import Path


class KitCellError(RuntimeError):
    pass


def write_kit_cells(run_dir, names, defined=""):
    """Copy the kit's standard cells in names, except those already in defined, into run_dir."""
    library = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
               / "sg13g2_stdcell.spice").read_text()
    blocks = []
    for name in sorted(set(names)):
        if re.search(rf"^\.subckt\s+{name}\s", defined, re.M | re.I):
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", library, re.M | re.S | re.I)
        if not match:
            raise KitCellError(f"kit cell {name} not found")
        blocks.append(match.group(0))
    path = Path(run_dir) / "kit_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return path
