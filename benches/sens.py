"""sens bench (command): the sensitivity table of the switching points to each core device's threshold.

Each group of wc_core's kit transistors (instances in parallel: same subcircuit, nets and size) has
its delvto raised and lowered by DELTA_MV on every instance, alone, and the sw bench's search runs
on that die (its deck, with the shift applied after each reset). S is the move of a switching point
in knob mV per mV of the group's threshold; each instance's sigma comes from the kit's mismatch
formula; the group's variance is S^2 sigma^2 / n. Prints the table, the root sum of squares of each
range (rss_st_mv, rss_tf_mv) and the sum of g S over the nfets (the knob moves every nfet by g
times its value, so that sum is -1).

Run it at one corner with no mismatch: signoff sim signoff/weighcorner.toml sens --corner tt
--samples 0 --at vdd=1.62 --at temp=25. SENS_JOBS (default 3) runs that many ngspice at once.
"""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import sw  # noqa: E402
import wcdeck  # noqa: E402
import wcnet  # noqa: E402
from weighcorner import swpoint  # noqa: E402

DELTA_MV = 2.0
KIT_FETS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
AVT_MV_UM = {"n": 3.356, "p": 5.856}       # the kit's sw_mm_vth0 of each device, mV um


def g_factor(kind, w, l):
    """The kit's geometry factor of a corner or knob shift (the instance's total w and l, um)."""
    if kind == "n":
        return (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)
    return (0.184 / l + 0.977) * (0.196 / w + 0.972) * (0.028 / (w * l) + 0.9995)


def sigma_mv(kind, w, l):
    """The kit's mismatch sigma of one instance's delvto, mV."""
    s = AVT_MV_UM[kind] / math.sqrt(w * l)
    return s * g_factor(kind, w, l) if kind == "n" else s


def subckts(text):
    """{name: (ports, [instance lines])} of a netlist (wcnet.logical_lines: continuations joined, comments
    removed)."""
    out, cur = {}, None
    for line in wcnet.logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            cur = words[1].lower()
            out[cur] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            cur = None
        elif cur and key.startswith("x"):
            out[cur][1].append(words)
    return out


def devices(netlist, top="wc_core", path="xdut.xcore"):
    """Every kit transistor below top: (path, kind, nets, w, l, subckt)."""
    cells = subckts(netlist)
    if top not in cells:
        raise wcdeck.BenchError(f"no .subckt {top} in the netlist")
    found = []
    for words in cells[top][1]:
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        pos = [w for w in words if "=" not in w]
        name, model = pos[0].lower(), pos[-1].lower()
        if model in KIT_FETS:
            try:
                w, l = float(params["w"]), float(params["l"])
            except (KeyError, ValueError):
                raise wcdeck.BenchError(f"{top}: {name} has no numeric w and l")
            found.append((f"{path}.{name}", KIT_FETS[model], tuple(p.lower() for p in pos[1:5]), w, l, top))
        elif model in cells:
            found += devices(netlist, model, f"{path}.{name}")
    return found


def groups(devs):
    """Instances in parallel (same subcircuit, nets and size) form one group, in netlist order."""
    out = {}
    for path, kind, nets, w, l, cell in devs:
        out.setdefault((cell, kind, nets, w, l), []).append(path)
    return [(key, paths) for key, paths in out.items()]


def shifted_deck(c, paths, kind, delta_mv):
    """sw's deck with every instance of the group shifted by delta_mv after each reset."""
    model = "msky130_fd_pr__nfet_01v8" if kind == "n" else "msky130_fd_pr__pfet_01v8"
    shift = []
    for p in paths:
        vec = f"@m.{p}.{model}[delvto]"
        shift += [f"let sens_d = {vec} + {delta_mv / 1000:.6g}", f"alter {vec} = sens_d"]
    out, hits = [], 0
    for line in sw.deck(c).splitlines():
        out.append(line)
        if line.strip() == "reset":
            out += ["  " + s for s in shift]
            hits += 1
    if hits == 0:
        raise wcdeck.BenchError("sw's deck has no reset line to apply the shift after")
    return "\n".join(out) + "\n"


def run_point(c, tag, paths=(), kind="n", delta_mv=0.0):
    """Switching points (ST, TF) of one die, in its own folder."""
    folder = c["dir"] / tag
    folder.mkdir(exist_ok=True)
    cc = dict(c, dir=folder)
    deck = sw.deck(cc) if not paths else shifted_deck(cc, paths, kind, delta_mv)
    path = folder / "sw.sp"
    path.write_text(deck)
    _, cpu = wcdeck.run_ngspice(path, folder / "sw.log")
    st = swpoint.extract(folder / "sw_st.raw", c["exp_st"], c["vdd"], sw.RESOLUTION_MV)
    tf = swpoint.extract(folder / "sw_tf.raw", c["exp_tf"], c["vdd"], sw.RESOLUTION_MV)
    return st.step_mv, tf.step_mv, cpu


def main():
    try:
        c = wcdeck.corner()
        devs = devices(Path(c["netlist"]).read_text())
        grp = groups(devs)
        if not grp:
            raise wcdeck.BenchError("no kit transistors found below wc_core")
        jobs = [("nominal", (), "n", 0.0)]
        for k, ((cell, kind, nets, w, l), paths) in enumerate(grp):
            for sign in (+1, -1):
                jobs.append((f"g{k}{'p' if sign > 0 else 'm'}", paths, kind, sign * DELTA_MV))
        with ThreadPoolExecutor(max_workers=int(os.environ.get("SENS_JOBS", "3"))) as pool:
            res = list(pool.map(lambda j: run_point(c, *j), jobs))
    except (wcdeck.BenchError, swpoint.ExtractError) as e:
        wcdeck.fail(str(e))
    nom = res[0]
    rows, var, gs = [], [0.0, 0.0], [0.0, 0.0]
    for k, ((cell, kind, nets, w, l), paths) in enumerate(grp):
        up, dn = res[1 + 2 * k], res[2 + 2 * k]
        s = [(up[i] - dn[i]) / (2 * DELTA_MV) for i in (0, 1)]
        n = len(paths)
        sig = sigma_mv(kind, w, l)
        v = [s[i] ** 2 * sig ** 2 / n for i in (0, 1)]
        for i in (0, 1):
            var[i] += v[i]
            if kind == "n":
                gs[i] += g_factor(kind, w, l) * s[i]
        name = paths[0].split(".")[-1] + (f" (x{n})" if n > 1 else "")
        rows.append((name, cell, kind, w, l, n, sig, s, v))
    print("# sens: switching points' sensitivity to each group of wc_core's transistors, "
          f"+-{DELTA_MV:g} mV of delvto on every instance of the group")
    print(f"# nominal switching points: ST {nom[0]:+.3f} mV, TF {nom[1]:+.3f} mV")
    print("# group | cell | type | W/L (um) | instances | sigma an instance (mV) | S ST | S TF "
          "| share ST (%) | share TF (%)")
    for name, cell, kind, w, l, n, sig, s, v in sorted(rows, key=lambda r: -r[8][0]):
        print(f"# {name} | {cell} | {kind}fet | {w:g}/{l:g} | {n} | {sig:.2f} | {s[0]:+.3f} | {s[1]:+.3f} "
              f"| {100 * v[0] / var[0]:.1f} | {100 * v[1] / var[1]:.1f}")
    print(f"rss_st_mv = {math.sqrt(var[0]):.3f}")
    print(f"rss_tf_mv = {math.sqrt(var[1]):.3f}")
    print(f"sum_gs_st = {gs[0]:.3f}")
    print(f"sum_gs_tf = {gs[1]:.3f}")
    print(f"cpu_s = {sum(r[2] for r in res):.1f}")


if __name__ == "__main__":
    main()
