"""Run a command bench (sw, stab, settle) on an extraction-like flat wc_core made from the schematic, to check
that the bench works unchanged on a flat netlist (design review V1) before the core is drawn.

    .venv/bin/python tools/run_flat.py RUN_FOLDER BENCH_SCRIPT [OUT_FOLDER]

RUN_FOLDER is a folder of a finished `signoff sim` run of a command bench (it holds header.spice and
cells.spice); the bench script runs again with $SIGNOFF_NETLIST pointing at a copy of cells.spice whose
wc_core is flat with its devices renumbered (benches/wcnet.flat_text), and the corner's settings read from
header.spice. Its output is printed; compare it with the run's own command.log.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wcnet  # noqa: E402


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, bench = Path(argv[0]).resolve(), Path(argv[1]).resolve()
    out = Path(argv[2]).resolve() if len(argv) > 2 else run.parent / (run.name + "_flat")
    out.mkdir(parents=True, exist_ok=True)
    header = (run / "header.spice").read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", header, re.M))
    temp = re.search(r"^\.temp\s+(\S+)", header, re.M)
    if not temp or "vdd" not in params:
        print(f"run_flat: no .temp or vdd in {run / 'header.spice'}", file=sys.stderr)
        return 1
    flat = out / "cells_flat.spice"
    flat.write_text(wcnet.flat_text((run / "cells.spice").read_text()))
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    env = dict(os.environ, SIGNOFF_VDD=params["vdd"], SIGNOFF_TEMP=temp.group(1), SIGNOFF_DIR=str(out),
               SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(flat), SPICE_USERINIT_DIR=str(out))
    for k, v in params.items():
        env[f"SIGNOFF_{k.upper()}"] = v
    proc = subprocess.run([sys.executable, str(bench)], cwd=ROOT, env=env)
    return proc.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
