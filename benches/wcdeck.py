"""Shared deck pieces for weighcorner's command benches (sw, stab): the macro as signoff netlists it,
the drivers that stand in for the sequencer's outputs, and running ngspice in the run folder.

Signoff gives a command bench the kit header ($SIGNOFF_HEADER) and the listed cells' netlist
($SIGNOFF_NETLIST: wc_core with its loops and OA, wc_forcer, wc_schmitt). The macro wc_analog, which
is no listed cell, is taken from cells/wc_analog.spice with its .include lines dropped, so that the
netlist signoff hands over (schematic now, extracted once the core is drawn) is the one simulated.
"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    """A simulation or a reading failed: the bench must exit non-zero."""


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"environment variable {name} is not set (run this bench through signoff)")
    return value


def corner():
    """The corner's settings as signoff passes them."""
    return {
        "vdd": float(env("SIGNOFF_VDD")),
        "temp": float(env("SIGNOFF_TEMP")),
        "exp_st": int(float(env("SIGNOFF_EXP_ST"))),
        "exp_tf": int(float(env("SIGNOFF_EXP_TF"))),
        "dir": Path(env("SIGNOFF_DIR")),
        "header": env("SIGNOFF_HEADER"),
        "netlist": env("SIGNOFF_NETLIST"),
    }


def macro():
    """cells/wc_analog.spice without its .include lines (its cells come from signoff's netlist)."""
    text = (ROOT / "cells" / "wc_analog.spice").read_text()
    return "\n".join(l for l in text.splitlines() if not re.match(r"\s*\.include", l, re.I)) + "\n"


STD_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1")


def std_cells(folder):
    """The kit standard cells that the drivers use, copied out of the kit's SPICE into the run folder
    (a deck gets them from signoff; a command bench includes them itself)."""
    kit = Path(env("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = kit.read_text()
    out = []
    for cell in STD_CELLS:
        m = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise BenchError(f"{cell} not found in {kit}")
        out.append(m.group(0))
    path = Path(folder) / "std_cells.spice"
    path.write_text("* kit standard cells used by the drivers (copied from the kit at run time)\n"
                    + "\n".join(out) + "\n")
    return path


def drivers(vdd):
    """The macro behind the sequencer's output drivers (benches/wc_drivers.spice: 1 kOhm and a kit buf_2 on
    each of PD, HOLD, FORCE and RANGE); OUT loads a kit inverter. The caller adds the sources VPD, VHOLD,
    VFORCE and VRANGE on the nodes pd_s, hold_s, force_s and range_s."""
    text = (ROOT / "benches" / "wc_drivers.spice").read_text()
    if not re.search(r"^\.subckt wc_drivers\b", text, re.M | re.I):
        raise BenchError("benches/wc_drivers.spice has no .subckt wc_drivers")
    return text + f"""VDDA vdda 0 {vdd}
VSSA vssa 0 0
XDRV pd_s hold_s force_s range_s pd_a hold_a force_a range_a vdda vssa wc_drivers
XDUT out pd_a hold_a force_a range_a vdda vssa wc_analog
XLOAD out vssa vssa vdda vdda outb sky130_fd_sc_hd__inv_1
"""


# ---- the sequencer's timing -------------------------------------------------------------------
CLK = 20e-9          # wc_seq's clock, 50 MHz (architecture, "Sequence")
SEQ_PARAMS = ("T_PU", "T_F", "T_W", "T_S")


def seq_counts(path=None, extra=()):
    """The sequencer's counts (clock cycles) from the parameter defaults of rtl/wc_seq.sv, and its range
    order (RANGE_LIST, step 0 first): {"T_PU": 100, ..., "ranges": [0, 1]}; extra names more parameters
    to read (the datasheet's TRIES and T_MAX)."""
    path = Path(path) if path else ROOT / "rtl" / "wc_seq.sv"
    try:
        text = path.read_text()
    except OSError as e:
        raise BenchError(f"cannot read the sequencer's counts: {e}")
    out = {}
    for name in SEQ_PARAMS + ("N_RANGES",) + tuple(extra):
        m = re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if not m:
            raise BenchError(f"{path}: no parameter {name} = <count>")
        out[name] = int(m.group(1))
    m = re.search(r"RANGE_LIST\s*=\s*(\d+)'b([01]+)\s*[,)]", text)
    if not m or int(m.group(1)) != out["N_RANGES"] or len(m.group(2)) != out["N_RANGES"]:
        raise BenchError(f"{path}: no RANGE_LIST = <N_RANGES>'b<bits>")
    bits = m.group(2)
    out["ranges"] = [int(bits[len(bits) - 1 - i]) for i in range(len(bits))]   # step i is bit i
    return out


class Sequence:
    """Times of one measurement as wc_seq runs it, counted from the clock (architecture, "Sequence"):
    PD falls at t_pd; T_PU later HOLD falls and RANGE takes the first range; one cycle later FORCE rises for
    T_F; after the release the sequencer waits T_W and samples OUT (s1), then T_S later again (s2); at that
    edge RANGE takes the next range, and one cycle later FORCE rises again. OUT reaches the sequencer
    through its two-flop synchroniser, so a sample taken at an edge is OUT two cycles before it.
    Each range's entry: range (pin value), t_range, t_force, t_release, t_s1, t_s2 (edges, s), and
    t_out1, t_out2 (the instants whose OUT the samples hold)."""

    def __init__(self, t_pd=0.1e-6, counts=None):
        self.counts = counts or seq_counts()
        k = self.counts
        self.t_pd = t_pd
        self.t_hold = t_pd + k["T_PU"] * CLK
        self.tries = []
        t = self.t_hold
        for rng in k["ranges"]:
            t_force = t + CLK
            t_release = t_force + k["T_F"] * CLK
            t_s1 = t_release + k["T_W"] * CLK
            t_s2 = t_s1 + k["T_S"] * CLK
            self.tries.append({"range": rng, "t_range": t, "t_force": t_force, "t_release": t_release,
                               "t_s1": t_s1, "t_s2": t_s2,
                               "t_out1": t_s1 - 2 * CLK, "t_out2": t_s2 - 2 * CLK})
            t = t_s2

    def upto(self, rng):
        """The tries up to and including the first of range rng (the sequencer always runs them in order)."""
        for i, tr in enumerate(self.tries):
            if tr["range"] == rng:
                return self.tries[:i + 1]
        raise BenchError(f"the sequencer has no range {rng}")

    def try_of(self, rng):
        return self.upto(rng)[-1]

    def sources(self, vdd, tries=None, edge=1e-9):
        """VPD, VHOLD, VFORCE and VRANGE (PWL) for the given tries (default all), on nodes pd_s, hold_s,
        force_s, range_s. PD is high (power-down) from the operating point until t_pd."""
        tries = self.tries if tries is None else tries

        def pwl(points):
            if len(points) == 1:
                return f"DC {points[0][1]:.6g}"
            return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"

        def step(points, t, v):
            last = points[-1][1]
            if v != last:
                points += [(t, last), (t + edge, v)]

        pd = [(0, vdd)]
        step(pd, self.t_pd, 0)
        hold = [(0, vdd)]
        step(hold, self.t_hold, 0)
        force = [(0, 0)]
        rng = [(0, vdd * tries[0]["range"])]
        for tr in tries:
            step(rng, tr["t_range"], vdd * tr["range"])
            step(force, tr["t_force"], vdd)
            step(force, tr["t_release"], 0)
        return "\n".join([f"VPD pd_s 0 {pwl(pd)}", f"VHOLD hold_s 0 {pwl(hold)}",
                          f"VFORCE force_s 0 {pwl(force)}", f"VRANGE range_s 0 {pwl(rng)}"]) + "\n"


def run_ngspice(deck_path, log_path):
    """Run ngspice in batch mode in the deck's folder; fail on a non-zero exit or an error line. Its output goes
    to log_path and its messages (stderr) to log_path with .err added: in one file, a message written while the
    output was still buffered split an echoed result line (a gmin-stepping note inside "HUMP die0 ...", ff,
    125 C). Returns the output's text, for the benches' echoed results, and the CPU time."""
    err_path = Path(str(log_path) + ".err")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log, open(err_path, "w") as err:
        proc = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log, stderr=err)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = Path(log_path).read_text(errors="replace")
    messages = err_path.read_text(errors="replace")
    bad = [l for l in (text + "\n" + messages).splitlines()
           if re.search(r"\berror\b|fatal|singular matrix|timestep too small", l, re.I)
           and "may_fail" not in l]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice failed (exit {proc.returncode}); see {log_path} and {err_path.name}: "
                         + "; ".join(bad[:3]))
    return text, cpu


def fail(message):
    print(f"{Path(sys.argv[0]).name}: error: {message}", file=sys.stderr)
    sys.exit(1)
