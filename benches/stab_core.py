"""stab on the drawn core (command bench of signoff/wc_core.toml): benches/stab.py, run on the extracted wc_core
that signoff hands over, with wc_forcer and wc_schmitt from their schematics (cells/) as its drive and load.

Prints what stab prints. Exits non-zero when stab does, when the netlist has no wc_core, or when a neighbour's
file is missing, includes other files, or is already defined in the netlist.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stab  # noqa: E402
import wcdeck  # noqa: E402

NEIGHBOURS = ("wc_forcer", "wc_schmitt")


def defines(text, cell):
    return re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M) is not None


def with_neighbours(core_text, root=wcdeck.ROOT):
    """The core's netlist followed by the neighbours' schematics."""
    if not defines(core_text, "wc_core"):
        raise wcdeck.BenchError("the netlist has no .subckt wc_core")
    parts = [core_text]
    for cell in NEIGHBOURS:
        path = Path(root) / "cells" / f"{cell}.spice"
        try:
            text = path.read_text()
        except OSError as e:
            raise wcdeck.BenchError(f"cannot read {cell}'s schematic: {e}")
        if not defines(text, cell):
            raise wcdeck.BenchError(f"{path} has no .subckt {cell}")
        if defines(core_text, cell):
            raise wcdeck.BenchError(f"the netlist already defines {cell}")
        if re.search(r"^\s*\.(include|lib)\b", text, re.I | re.M):
            raise wcdeck.BenchError(f"{path} includes other files")
        parts.append(text)
    return "\n".join(parts) + "\n"


def main():
    try:
        folder = Path(wcdeck.env("SIGNOFF_DIR"))
        source = Path(wcdeck.env("SIGNOFF_NETLIST"))
        try:
            core = source.read_text()
        except OSError as e:
            raise wcdeck.BenchError(f"cannot read the netlist: {e}")
        path = folder / "core_with_neighbours.spice"
        path.write_text(with_neighbours(core))
    except wcdeck.BenchError as e:
        wcdeck.fail(str(e))
    os.environ["SIGNOFF_NETLIST"] = str(path)
    stab.main()


if __name__ == "__main__":
    main()
