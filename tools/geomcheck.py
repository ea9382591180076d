"""Geometry check: every MOS geometry used in cells/ must pass the kit's model check in every section.

BSIM4 checks its parameters at each instance's own size and stops the run on a fatal one (pfet_01v8
W 0.42 L 20 has "Pclm = -0.00102 is not positive" in the ss section); `set ng_nomodcheck` would hide
that. This tool collects each distinct (device, w, l, nf) of the cells' SPICE files, and for each kit
section (tt ss ff sf fs) runs one ngspice operating point a geometry at -40, 25 and 125 C, the device
as a diode fed through 100 kOhm, with the models as signoff includes them (the combined continuous
files). It prints one line a geometry and exits non-zero if any geometry fails in any section, if
ngspice cannot run, or if no geometry is found.

    .venv/bin/python tools/geomcheck.py [--jobs 3] [--out build/geomcheck] [cells/*.spice ...]
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 25, 125)
DEVICE = re.compile(r"^\s*x\S*\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_\w+)\s+(.*)$", re.I)


class CheckError(RuntimeError):
    pass


def _number(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(u|n|m)?", text.strip(), re.I)
    if not m:
        raise CheckError(f"size {text!r} is not a plain number")
    scale = {None: 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}[m.group(2) and m.group(2).lower()]
    return float(m.group(1)) * scale


def _joined_lines(text: str):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def geometries(paths):
    """{(model, w, l, nf): [file:instance, ...]} from the MOS instance lines of the given files."""
    found = {}
    for path in paths:
        for line in _joined_lines(Path(path).read_text()):
            line = line.split("$")[0]
            m = DEVICE.match(line)
            if not m:
                continue
            params = dict((k.lower(), v) for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", m.group(2)))
            if "w" not in params or "l" not in params:
                raise CheckError(f"{path}: {line.split()[0]} has no w or l")
            key = (m.group(1).lower(), _number(params["w"]), _number(params["l"]),
                   int(_number(params.get("nf", "1"))))
            found.setdefault(key, []).append(f"{Path(path).name}:{line.split()[0]}")
    return found


def header(section: str) -> str:
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not (kit / "continuous" / f"parameters_fet_{section}.spice").is_file():
        raise CheckError(f"kit section {section} not found under {kit}")
    return "\n".join([
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{section}.spice",
        f".include {kit}/continuous/parameters_res_nom.spice",
        f".include {kit}/continuous/parameters_cap_nom.spice",
        f".include {kit}/continuous/models_global.spice",
        f".include {kit}/continuous/models_fet.spice",
        f".include {kit}/corners/{section}.spice",
        f".include {kit}/rescap/res_typical__cap_typical.spice"])


def deck(section, key):
    model, w, l, nf = key
    ad = w * 0.29
    pd = 2 * w + 0.58
    size = f"w={w:g} l={l:g} nf={nf} ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}"
    if "pfet" in model:
        dut = f"XD d d vdd vdd {model} {size}\nRB d 0 100k"
    else:
        dut = f"XD d d 0 0 {model} {size}\nRB vdd d 100k"
    temps = " ".join(str(t) for t in TEMPS)
    return f"""* geomcheck: {model} {size} in section {section}
{header(section)}
VDD vdd 0 1.8
{dut}
.control
set num_threads=1
foreach t {temps}
  option temp=$t
  op
  echo "GEOMCHECK $t $&v(d)"
end
.endc
.end
"""


def check(section, key, folder: Path):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.sp").write_text(deck(section, key))
    for old in folder.glob("bsim4*.out"):
        old.unlink()
    proc = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "check.log").write_text(log)
    reasons = []
    for out in folder.glob("bsim4*.out"):
        reasons += [l.strip() for l in out.read_text().splitlines() if l.startswith("Fatal")]
    if "Fatal" in log or "aborted" in log or reasons:
        return sorted(set(reasons)) or ["fatal model error (see check.log)"]
    done = re.findall(r"^GEOMCHECK\s+(\S+)\s+(\S+)", log, re.M)
    if proc.returncode != 0 or len(done) != len(TEMPS):
        raise CheckError(f"ngspice did not finish {folder / 'check.sp'} (exit {proc.returncode}, "
                         f"{len(done)} of {len(TEMPS)} operating points); see {folder / 'check.log'}")
    return []


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("files", nargs="*", help="SPICE files (default: cells/*.spice)")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default=str(ROOT / "build" / "geomcheck"))
    args = ap.parse_args(argv)
    files = args.files or sorted(str(p) for p in (ROOT / "cells").glob("*.spice"))
    try:
        geos = geometries(files)
        if not geos:
            raise CheckError(f"no MOS instance found in {', '.join(files)}")
        jobs = [(s, k) for k in sorted(geos) for s in SECTIONS]
        out = Path(args.out)

        def one(job):
            s, k = job
            model, w, l, nf = k
            name = f"{model.split('__')[1]}_w{w:g}_l{l:g}_nf{nf}_{s}"
            return job, check(s, k, out / name)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = dict(pool.map(one, jobs))
    except CheckError as e:
        print(f"geomcheck: error: {e}", file=sys.stderr)
        return 1
    bad = 0
    for k in sorted(geos):
        model, w, l, nf = k
        fails = {s: results[(s, k)] for s in SECTIONS if results[(s, k)]}
        status = "ok" if not fails else "FAILS " + "; ".join(f"{s}: {', '.join(r)}" for s, r in fails.items())
        bad += bool(fails)
        users = ", ".join(geos[k][:4]) + (f" and {len(geos[k]) - 4} more" if len(geos[k]) > 4 else "")
        print(f"{model} W {w:g} L {l:g} nf {nf}: {status}  ({users})")
    print(f"geomcheck: {len(geos)} geometries, {len(SECTIONS)} sections, temperatures "
          f"{', '.join(str(t) for t in TEMPS)} C: {bad} failing")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
