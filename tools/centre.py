"""Centring of the switching points: the mean of a mismatch run against the nominal run and the window.

python3 tools/centre.py NOMINAL_DIR MISMATCH_DIR reads the sw bench's figures from the command.log of
every run folder below each (signoff sim --out NOMINAL_DIR sw --samples 0, and --samples N), and prints,
for each corner and supply, the nominal switching points, the mismatch run's mean and sigma, the mean
less the nominal point and the mean less the middle of its window (range ST +7.5, range TF -7.5 knob mV).
"""
import re
import statistics
import sys
from pathlib import Path

MIDDLE_MV = {"sw_st_mv": 7.5, "sw_tf_mv": -7.5}
FOLDER = re.compile(r"^(?P<where>.+?)(_sample_\d+)?$")


def read(top):
    """{where: {figure: [values]}} from every command.log below top."""
    out = {}
    logs = sorted(Path(top).glob("**/command.log"))
    if not logs:
        raise SystemExit(f"centre: no command.log below {top}")
    for log in logs:
        where = FOLDER.match(log.parent.name).group("where")
        text = log.read_text()
        for fig in MIDDLE_MV:
            m = re.search(rf"^{fig} = (\S+)$", text, re.M)
            if not m:
                raise SystemExit(f"centre: {log} has no {fig}")
            out.setdefault(where, {}).setdefault(fig, []).append(float(m.group(1)))
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    nom, mc = read(argv[1]), read(argv[2])
    print("where | range | nominal (mV) | mean (mV) | sigma (mV) | samples | mean - nominal (mV) | mean - middle (mV)")
    for where in sorted(mc):
        if where not in nom:
            raise SystemExit(f"centre: no nominal run for {where}")
        for fig, vals in mc[where].items():
            n0 = nom[where][fig][0]
            mean = statistics.fmean(vals)
            sig = statistics.stdev(vals) if len(vals) > 1 else float("nan")
            print(f"{where} | {fig[3:5].upper()} | {n0:+.3f} | {mean:+.3f} | {sig:.3f} | {len(vals)} | "
                  f"{mean - n0:+.3f} | {mean - MIDDLE_MV[fig]:+.3f}")


if __name__ == "__main__":
    main(sys.argv)
