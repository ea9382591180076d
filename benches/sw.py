"""sw bench (command): the switching point of each range on the kit's NMOS process knob, at this
corner and mismatch sample, and its signed distance to the corner.

One ngspice session searches each range on the kit's knob sw_vth0_sky130_fd_pr__nfet_01v8_mc (alterparam
and reset; signoff's header fixes the mismatch sample's seed, so every point is the same die). Each point is
one transient of a try as the sequencer runs it (wcdeck.Sequence, from the counts of rtl/wc_seq.sv):
power-down at the operating point, PD falls, HOLD falls T_PU later, then the range's try (force for T_F,
release, OUT sampled T_W and T_W + T_S after the release through the sequencer's synchroniser). A point reads
right only when both samples agree with the corner's expected bit, so the search decides as the sequencer
does. Range TF's search bisects the span (9 points); range ST's starts RANGE_STEP_MV above TF's step and
steps outwards, each step twice the last, until two points bracket the step, then bisects (3 to 5 points).
Either ends in a bracket of at most BRACKET_MV. The same-die check reads delvto of a probe nfet of the
bench's own, outside the DUT and last in the deck (so it takes no draw from the DUT), at every point: it
must lie on one line in the knob, or the mismatch sample changed between points. The points go to one raw
file a range; weighcorner.swpoint finds the step. search() runs it all (the model bench runs it too). Prints
sw_st_mv, sw_tf_mv, dist_st_mv, dist_tf_mv and cpu_s.

Range ST's points power up and go straight to range ST's try. The sequencer runs range TF's try first, but
range ST's switching point does not depend on it: with TF's try before each point (WC_SW_ORDER=sequencer,
make doc/runs/sw_order.txt) ST's points moved by at most 0.010 mV, one bracket of that run, at tt and ss,
1.62 and 1.98 V, 25 C, nominal and three mismatch samples (schematic), and a point costs two thirds as much.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import wcdeck  # noqa: E402
from weighcorner import swpoint  # noqa: E402

# WC_WAIT_FACTOR (default 1) scales the sequencer's T_W for the design-review run that doubles the decision
# time (R5); sign-off runs leave it unset.
WAIT_FACTOR = float(os.environ.get("WC_WAIT_FACTOR", "1"))
# WC_SW_ORDER=sequencer runs range ST's points after range TF's try, as the sequencer orders them (the
# design-review run that shows ST's point does not depend on it); sign-off runs leave it unset.
ORDER = os.environ.get("WC_SW_ORDER", "alone")
SPAN_MV = 80.0      # the search spans -80 to +80 mV of the knob: sf's range TF point lies at -36.5 mV, fs's range
                    # ST point at +32.8 (25 C); twice +-40 keeps the bisection's grid, so one point more a run
# WC_SW_BRACKET (default 0.16 mV) is the final bracket; the design-review runs that compare two ways of running
# the points narrow it (0.01 mV); sign-off runs leave it unset.
BRACKET_MV = float(os.environ.get("WC_SW_BRACKET", "0.16"))
RANGE_STEP_MV = 15.0   # range ST's point lies this far above range TF's by design (+7.5 and -7.5 at tt)
MAX_POINTS = 40
RESOLUTION_MV = 0.2
TSTEP = 50e-9       # transient step and largest internal step: 100 ns moved a point by 0.13 mV (tt, 1.98 V)
PROBE = "XSWPROBE swprobe swprobe 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
PROBE_DELVTO = "@m.xswprobe.msky130_fd_pr__nfet_01v8[delvto]"
PROBE_SLOPE = (1.8e-3, 2.6e-3)   # V per knob mV: the kit's geometry factor of W 0.42 L 0.5 is about 2.2
RANGE_NAMES = {0: "tf", 1: "st"}


def sequence():
    if ORDER not in ("alone", "sequencer"):
        raise wcdeck.BenchError(f"WC_SW_ORDER is {ORDER!r}, not alone or sequencer")
    counts = wcdeck.seq_counts()
    counts["T_W"] = int(round(counts["T_W"] * WAIT_FACTOR))
    seq = wcdeck.Sequence(counts=counts)
    if sorted(tr["range"] for tr in seq.tries) != [0, 1]:
        raise wcdeck.BenchError(f"the sequencer's ranges are {seq.counts['ranges']}, not one each of TF (0) and ST (1)")
    return seq


def stimulus(c, title, seq):
    """The deck up to .control: header, cells, the macro with its drivers, and the sequencer's sources for
    the whole measurement (a point of range TF stops after TF's try)."""
    return f"""* {title}
.include {c['header']}
.include {c['netlist']}
.include {wcdeck.std_cells(c['dir'])}
{wcdeck.macro()}
{wcdeck.drivers(c['vdd'])}
{seq.sources(c['vdd'])}"""


def evaluate(tr, t_end):
    """Control lines: one point at knob sw_x (mV): the transient, both samples, the point stored, and sw_above
    (1 when the step lies below sw_x: the point reads right with right_bit 1, or wrong with right_bit 0)."""
    return f"""  let sw_xv = sw_x / 1000
  set sw_kstr = "$&sw_xv"
  alterparam sw_vth0_sky130_fd_pr__nfet_01v8_mc = $sw_kstr
  reset
  tran {TSTEP:.6g} {t_end:.9g}
  meas tran sw_a find v(out) at={tr['t_out1']:.9g}
  meas tran sw_b find v(out) at={tr['t_out2']:.9g}
  let sw_k[sw_n] = $sw_kstr * 1000
  let sw_s1[sw_n] = sw_a
  let sw_s2[sw_n] = sw_b
  let sw_d[sw_n] = {PROBE_DELVTO}
  let sw_n = sw_n + 1
  if sw_right eq 1
    let sw_ok = (sw_a gt sw_thr) and (sw_b gt sw_thr)
  else
    let sw_ok = (sw_a lt sw_thr) and (sw_b lt sw_thr)
  end
  let sw_above = sw_ok eq sw_right
"""


def search_block(c, rng, tr, select="", start=None):
    """The search of one range (control lines), each point a transient up to the end of try tr; the step ends
    in a bracket [sw_lo, sw_hi] no wider than BRACKET_MV, and sw_step keeps its middle.
    start None: a bisection of the span, whose ends are not simulated (a step outside the span leaves every
    point on one side, and the extractor then fails: not bracketed). start an expression (mV): points from
    there outwards, each step twice the last (2 BRACKET_MV first), until two points bracket the step, then
    the bisection; a step that is not found within the span leaves every point on one side as well."""
    name = RANGE_NAMES[rng]
    right = c["exp_st"] if rng == 1 else c["exp_tf"]
    t_end = tr["t_s2"] + 2 * wcdeck.CLK
    ev = evaluate(tr, t_end)
    head = f"""* range {name.upper()} (RANGE = {rng})
{select}setplot const
let sw_right = {right}
let sw_k = vector(sw_nmax) * 0
let sw_s1 = vector(sw_nmax) * 0
let sw_s2 = vector(sw_nmax) * 0
let sw_d = vector(sw_nmax) * 0
let sw_n = 0
let sw_lo = -{SPAN_MV}
let sw_hi = {SPAN_MV}
"""
    gallop = "" if start is None else f"""* from {start} outwards until the step is bracketed
let sw_x = {start}
let sw_g = {2 * BRACKET_MV}
let sw_glo = 0
let sw_ghi = 0
let sw_go = 1
while sw_go
{ev}  if sw_above
    let sw_hi = sw_x
    let sw_ghi = 1
    let sw_x = sw_x - sw_g
  else
    let sw_lo = sw_x
    let sw_glo = 1
    let sw_x = sw_x + sw_g
  end
  let sw_g = sw_g * 2
  let sw_go = ((sw_glo eq 0) or (sw_ghi eq 0)) and (sw_x gt -{SPAN_MV}) and (sw_x lt {SPAN_MV}) and (sw_n lt {MAX_POINTS})
end
"""
    return head + gallop + f"""* bisection
while ((sw_hi - sw_lo) gt {BRACKET_MV * (1 + 1e-6)}) and (sw_n lt {MAX_POINTS})
  let sw_x = (sw_lo + sw_hi) / 2
{ev}  if sw_above
    let sw_hi = sw_x
  else
    let sw_lo = sw_x
  end
end
setplot const
let sw_step = (sw_lo + sw_hi) / 2
setplot new
let knob_mv = const.sw_k[0,const.sw_n-1]
let s1 = const.sw_s1[0,const.sw_n-1]
let s2 = const.sw_s2[0,const.sw_n-1]
let probe_delvto = const.sw_d[0,const.sw_n-1]
write sw_{name}.raw knob_mv s1 s2 probe_delvto
"""


def first_try_stimulus(c, title, seq):
    """The deck up to .control for points that run one try straight after power-up: the sources of the
    sequencer's first try, with RANGE a parameter (wc_range) that each range's search sets."""
    src = seq.sources(c["vdd"], tries=seq.tries[:1])
    m = re.search(r"^VRANGE .*$", src, re.M)
    if not m:
        raise wcdeck.BenchError("the sequence's sources have no VRANGE line")
    src = src.replace(m.group(0), f"VRANGE range_s 0 {{wc_range*{c['vdd']}}}")
    return f"""* {title}
.include {c['header']}
.include {c['netlist']}
.include {wcdeck.std_cells(c['dir'])}
{wcdeck.macro()}
.param wc_range={seq.tries[0]['range']}
{wcdeck.drivers(c['vdd'])}
{src}"""


def deck(c):
    seq = sequence()
    title = f"sw: switching point search at {c['vdd']} V, {c['temp']} C (generated by benches/sw.py)"
    head = stimulus(c, title, seq) if ORDER == "sequencer" else first_try_stimulus(c, title, seq)
    body = head + f"""* same-die probe: the bench's own nfet, last in the deck so that the DUT's draws do not move
{PROBE}
* KLU: the same points at about a fifth less CPU than the default solver
.option klu
.control
save out
setplot const
let sw_nmax = 64
let sw_thr = {c['vdd'] / 2}
"""
    for i, tr in enumerate(seq.tries):
        # the first range by bisection of the span; the next from the first's step and the range step
        start = None
        if i > 0:
            start = f"const.sw_step {'+' if tr['range'] == 1 else '-'} {RANGE_STEP_MV}"
        if ORDER == "sequencer":
            # the transient runs the sequencer's tries up to this range's
            body += search_block(c, tr["range"], tr, start=start)
        else:
            body += search_block(c, tr["range"], seq.tries[0], select=f"alterparam wc_range = {tr['range']}\n",
                                 start=start)
    return body + ".endc\n.end\n"


def check_same_die(raw_path):
    """Every point must be the same die: the probe's delvto is the corner's and the mismatch draw's shift
    plus the knob times the probe's geometry factor, so it must lie on one straight line in the knob. A new
    draw at a point (a reset without a fixed seed) leaves a residual of the order of the probe's mismatch
    sigma (16 mV at W 0.42 L 0.5)."""
    import numpy as np
    from spicelib import RawRead
    try:
        raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
        knob = np.asarray(raw.get_wave("knob_mv"), dtype=float)
        delvto = np.asarray(raw.get_wave("probe_delvto"), dtype=float)
    except Exception as e:  # spicelib's own errors: a missing file or vector, a garbled file
        raise wcdeck.BenchError(f"{raw_path.name}: cannot read knob_mv and probe_delvto ({type(e).__name__}: {e})")
    if len(knob) < 3 or len(knob) != len(delvto):
        raise wcdeck.BenchError(f"{raw_path.name}: too few points to check the mismatch sample")
    fit = np.polyfit(knob, delvto, 1)
    if not PROBE_SLOPE[0] < fit[0] < PROBE_SLOPE[1]:
        raise wcdeck.BenchError(f"{raw_path.name}: the probe's delvto moves {fit[0] * 1e3:.3f} mV per knob mV, not its "
                                "geometry factor (about 2.2): the knob did not reach the die")
    residual = float(np.max(np.abs(np.polyval(fit, knob) - delvto)))
    if residual > 1e-6:
        raise wcdeck.BenchError(f"{raw_path.name}: the probe's delvto is off a line in the knob by {residual * 1e6:.1f} uV: "
                                "the mismatch sample changed between points")
    return residual


def search(c):
    """Both ranges' switching points at this corner and sample: the deck in c["dir"], one ngspice run, the
    same-die check and the extractor. Returns (Step of range ST, Step of range TF, CPU s); raises
    wcdeck.BenchError or swpoint.ExtractError. The model bench runs the same search."""
    path = c["dir"] / "sw.sp"
    path.write_text(deck(c))
    _, cpu = wcdeck.run_ngspice(path, c["dir"] / "sw.log")
    for name in ("sw_st.raw", "sw_tf.raw"):
        check_same_die(c["dir"] / name)
    st = swpoint.extract(c["dir"] / "sw_st.raw", c["exp_st"], c["vdd"], RESOLUTION_MV)
    tf = swpoint.extract(c["dir"] / "sw_tf.raw", c["exp_tf"], c["vdd"], RESOLUTION_MV)
    return st, tf, cpu


def main():
    try:
        c = wcdeck.corner()
        st, tf, cpu = search(c)
    except (wcdeck.BenchError, swpoint.ExtractError) as e:
        wcdeck.fail(str(e))
    print("\n".join(swpoint.figures(st, tf)))
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
