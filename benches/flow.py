"""flow bench (command): wc_seq through the kit's stock OpenROAD flow, then OpenSTA at the slow and fast corners.

ORFS ($FLOW_HOME, flow/config.mk, flow/constraint.sdc) takes rtl/wc_seq.sv (top wc_seq, default parameters)
from synthesis to the routed, filled design on sky130hd at 50 MHz, repairing at the slow and fast Liberty
corners. Its work folder is the run folder's orfs/ ($SIGNOFF_DIR, or the folder given), emptied first. Then,
in orfs/sta/ and one session a corner: OpenROAD checks the final design's antennas and extracts it with the
kit's max or min RC rules; OpenSTA reads the routed netlist with that extraction, the slow Liberty with max RC
or the fast with min RC, and the project's SDC (5 % derate, clock propagated); it reports the worst setup and
hold path of each path group and writes the constraints back (write_sdc), from which the derate and the period
are read.

Prints route_violations (detailed-route DRC plus antenna nets), setup and hold slack at both corners,
derate_pct, period_ns, cells (the routed netlist's, without tap and fill cells) and cpu_s (the run's
children). Exits non-zero when a step fails or a figure can't be read.
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
NUM_CORES = 2
# corner: the ORFS list of its Liberty, the kit's RC rules
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANTENNA_NETS = r"ANT-0002\] Found (\S+) net violations"     # OpenROAD's check_antennas
CELLS = r"^cells (\S+)$"                                    # the timing session's own line


class FlowError(Exception):
    pass


# --- readers --------------------------------------------------------------------------------------

def section(log, name):
    """The lines after '== name' up to the next '== ' line."""
    parts = re.split(r"(?m)^== (\w+)\s*$", log)
    found = [body for head, body in zip(parts[1::2], parts[2::2]) if head == name]
    if len(found) != 1:
        raise FlowError(f"section {name} appears {len(found)} times in the timing log")
    return found[0]


def worst_slack(report):
    """The worst slack of report_checks' paths (one a path group), in the report's unit."""
    if "No paths found" in report:
        raise FlowError("report_checks found no paths")
    slacks = []
    for line in report.splitlines():
        if "slack (" not in line:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise FlowError(f"unread slack line: {line.strip()!r}")
        value = float(match[1])
        if (value < 0) != (match[2] == "VIOLATED"):
            raise FlowError(f"slack {value} marked {match[2]}")
        slacks.append(value)
    if not slacks:
        raise FlowError("no slack line in report_checks' report")
    return min(slacks)


def derate_pct(sdc):
    """The least derate, early or late, in %, of the set_timing_derate lines that write_sdc gave back. Lines on
    the whole design must cover cell and net delays, early and late, on clock and data paths."""
    covered = {(kind, side, path): False for kind in ("cell", "net") for side in ("early", "late")
               for path in ("clock", "data")}
    least = []
    for line in re.findall(r"(?m)^\s*set_timing_derate\b.*$", sdc):
        match = re.fullmatch(rf"\s*set_timing_derate((?:\s+-\w+)+)\s+({NUMBER})(\s+\S.*)?", line)
        if not match:
            raise FlowError(f"unread derate line: {line.strip()!r}")
        flags = set(match[1].split())
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(sides) != 1:
            raise FlowError(f"derate line with no single -early or -late: {line.strip()!r}")
        factor = float(match[2])
        least.append((1 - factor if sides[0] == "early" else factor - 1) * 100)
        if match[3]:        # on some objects only
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = ["cell", "net"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        for kind in kinds:
            for path in paths:
                covered[kind, sides[0], path] = True
    if missing := [" ".join(key) for key, done in covered.items() if not done]:
        raise FlowError(f"no derate on the whole design for {', '.join(missing)}")
    return min(least)


def period_ns(sdc):
    """The period of the one clock that write_sdc gave back."""
    periods = re.findall(r"(?m)^\s*create_clock\b.*\s-period\s+(\S+)", sdc)
    if len(periods) != 1:
        raise FlowError(f"{len(periods)} clocks in the constraints, not one")
    if not re.fullmatch(NUMBER, periods[0]):
        raise FlowError(f"unread period {periods[0]!r}")
    return float(periods[0])


def count(text, pattern, what):
    """The integer of the last match of pattern (one group)."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} in the log")
    if not re.fullmatch(r"\d+", found[-1]):
        raise FlowError(f"unread {what}: {found[-1]!r}")
    return int(found[-1])


def metric(text, key):
    """A whole-number metric of ORFS's JSON metrics file."""
    try:
        value = json.loads(text)[key]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"no metric {key} in ORFS's metrics") from None
    if type(value) is not int or value < 0:
        raise FlowError(f"metric {key} is {value!r}, not a count")
    return value


# --- steps ----------------------------------------------------------------------------------------

def run(argv, log, cwd, env=None):
    with open(log, "w") as out:
        done = subprocess.run(argv, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"{argv[0]} exited {done.returncode}; see {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def orfs(work):
    """The stock flow, to the final design; returns ORFS's variables that the sign-off sessions need."""
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}"]
    run(make + ["finish"], work / "orfs.log", work, env)
    names = ["RESULTS_DIR", "LOG_DIR"] + [lib for lib, _ in CORNERS.values()]
    text = run(make + ["-s"] + [f"print-{name}" for name in names], work / "vars.log", work, env)
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", text))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"ORFS gave no {', '.join(missing)}")
    return found


def extract(sta_dir, odb, rc):
    """Antennas of the final design and its extraction with the kit's rules of this RC corner."""
    tcl = sta_dir / f"extract_{rc}.tcl"
    tcl.write_text(f"""read_db {odb}
check_antennas
define_process_corner -ext_model_index 0 {rc}
extract_parasitics -ext_model_file {Path(os.environ['PDK_ROOT']) / RC_RULES.format(rc)}
write_spef {sta_dir / f'{rc}.spef'}
""")
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", tcl],
               sta_dir / f"extract_{rc}.log", sta_dir)


def timing(sta_dir, corner, libs, netlist, rc):
    """One OpenSTA session at one corner: its log and the constraints as the session holds them."""
    tcl = sta_dir / f"sta_{corner}.tcl"
    back = sta_dir / f"sta_{corner}.sdc"
    reads = "\n".join(f"read_liberty {lib}" for lib in libs.split())
    tcl.write_text(f"""{reads}
read_verilog {netlist}
link_design wc_seq
read_spef {sta_dir / f'{rc}.spef'}
read_sdc {SDC}
set_propagated_clock [all_clocks]
write_sdc -no_timestamp {back}
puts "== cells"
puts "cells [llength [get_cells *]]"
puts "== setup"
report_checks -path_delay max -digits 4
puts "== hold"
report_checks -path_delay min -digits 4
puts "== end"
""")
    log = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", tcl], sta_dir / f"sta_{corner}.log", sta_dir)
    section(log, "end")
    return log, back.read_text()


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("give the run folder, or run under signoff ($SIGNOFF_DIR)")
    for tool in ("make", "yosys", "openroad", "sta"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"${name} is not a folder ({os.environ.get(name, 'unset')})")
    work = Path(folder).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    sta_dir = work / "sta"
    sta_dir.mkdir()

    found = orfs(work)
    results, logs = Path(found["RESULTS_DIR"]), Path(found["LOG_DIR"])
    drc = metric((logs / "5_2_route.json").read_text(), "detailedroute__route__drc_errors")

    figures, antennas = {}, None
    derates, periods, cells = [], [], []
    for corner, (lib, rc) in CORNERS.items():
        ext = extract(sta_dir, results / "6_final.odb", rc)
        if antennas is None:
            antennas = count(ext, ANTENNA_NETS, "antenna check")
        log, back = timing(sta_dir, corner, found[lib], results / "6_final.v", rc)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(section(log, "setup"))
        figures[f"hold_slack_{corner}_ns"] = worst_slack(section(log, "hold"))
        derates.append(derate_pct(back))
        periods.append(period_ns(back))
        cells.append(count(section(log, "cells"), CELLS, "cell count"))
    if len(set(periods)) != 1 or len(set(cells)) != 1:
        raise FlowError(f"the corners disagree: periods {periods}, cells {cells}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"route_violations = {drc + antennas}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"derate_pct = {min(derates):.2f}")
    print(f"period_ns = {periods[0]:.4f}")
    print(f"cells = {cells[0]}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
