"""seq: the sequencer's self-checking Icarus bench (tests/rtl/tb_wc_seq.sv around rtl/wc_analog.sv), as a
command bench.

Compiles and runs the bench in $SIGNOFF_DIR (build/seq outside signoff) from the project's root and prints
`failures = N` and `unknown_outputs = N` from its summary line. Exits non-zero, printing no figure, when
Icarus is missing, the compile fails, the simulation stops with an error (the bench's own cycle limit
among them) or its summary line is missing or garbled. With --strict (make seq-test) it also exits non-zero
when either count is not 0.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ("tests/rtl/tb_wc_seq.sv", "rtl/wc_analog.sv", "rtl/wc_seq.sv")
TOP = "tb_wc_seq"
PREFIX = "seq_tb summary:"
SUMMARY = re.compile(r"seq_tb summary: checks=(\d+) failures=(\d+) unknown_outputs=(\d+)")


class BenchError(Exception):
    pass


def parse_summary(text):
    """The counts of the bench's one summary line: {"checks": N, "failures": N, "unknown_outputs": N}."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip().startswith(PREFIX)]
    if not lines:
        raise BenchError("no summary line: the bench did not finish")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} summary lines")
    m = SUMMARY.fullmatch(lines[0])
    if not m:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    counts = dict(zip(("checks", "failures", "unknown_outputs"), (int(g) for g in m.groups())))
    if counts["checks"] == 0:
        raise BenchError("the bench made no check")
    return counts


def run(workdir, sources=SOURCES, top=TOP):
    """Compile and run the bench in workdir; its output (also left in workdir/seq.log)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} (Icarus Verilog) not found")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "tb_wc_seq.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp), *sources],
                          capture_output=True, text=True)
    if comp.returncode != 0 or not vvp.is_file():
        raise BenchError(f"compile failed (exit {comp.returncode}):\n{comp.stdout}{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    text = sim.stdout + sim.stderr
    (workdir / "seq.log").write_text(text)
    if sim.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"simulation failed (exit {sim.returncode}):\n{tail}")
    return text


def main(argv):
    strict = "--strict" in argv[1:]
    workdir = os.environ.get("SIGNOFF_DIR") or "build/seq"
    try:
        text = run(workdir)
        counts = parse_summary(text)
    except BenchError as e:
        print(f"seq: {e}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"seq: {line}", file=sys.stderr)
    print(f"checks = {counts['checks']}")
    print(f"failures = {counts['failures']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    if strict and (counts["failures"] or counts["unknown_outputs"]):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
