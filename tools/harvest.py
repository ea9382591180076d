"""Figures of a whole signoff run, gathered for the datasheet.

python3 tools/harvest.py RUN_DIR prints, from the folder that `signoff run signoff/weighcorner.toml` leaves
(build/signoff/weighcorner): the verdict (report.json), each row's worst figure (spec/values.csv) and, for the
sw bench, each corner's and supply's mean and sigma over the mismatch samples of both switching points and
distances (spec/sw/*/command.log). make doc/runs/signoff_run.txt records it under a header naming the commit.
A missing file, an unread verdict, a short row or an unparsed figure stops it with an error.
"""
import csv
import json
import re
import statistics
import sys
from pathlib import Path

SW_FIGURES = ("sw_st_mv", "sw_tf_mv", "dist_st_mv", "dist_tf_mv")
SAMPLE = re.compile(r"^(?P<where>.+?)_sample_(?P<n>\d+)$")


class HarvestError(RuntimeError):
    pass


def verdict(run):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise HarvestError(f"{path}: {e}")
    v = report.get("verdict") if isinstance(report, dict) else None
    if v not in ("PASS", "OPEN", "FAIL"):
        raise HarvestError(f"{path}: no verdict (PASS, OPEN or FAIL)")
    return f"SIGNOFF {v}"


def rows(run):
    """[(row, where, value, unit, netlist)] from spec/values.csv."""
    path = run / "spec" / "values.csv"
    try:
        with path.open(newline="") as f:
            table = list(csv.reader(f))
    except OSError as e:
        raise HarvestError(f"{path}: {e}")
    if not table or table[0][:5] != ["row", "where", "value", "unit", "netlist"]:
        raise HarvestError(f"{path}: no header row,where,value,unit,netlist")
    out = []
    for i, r in enumerate(table[1:], 2):
        if len(r) < 5:
            raise HarvestError(f"{path}:{i}: {len(r)} fields")
        try:
            value = float(r[2])
        except ValueError:
            raise HarvestError(f"{path}:{i}: value {r[2]!r}")
        out.append((r[0], r[1], value, r[3], r[4]))
    if not out:
        raise HarvestError(f"{path}: no rows")
    return out


def sw_samples(run):
    """{where: {figure: [values]}} over the mismatch samples of the sw bench."""
    logs = sorted((run / "spec" / "sw").glob("*/command.log"))
    out = {}
    for log in logs:
        m = SAMPLE.match(log.parent.name)
        if not m:
            continue
        text = log.read_text()
        for fig in SW_FIGURES:
            f = re.search(rf"^{fig} = (\S+)$", text, re.M)
            if not f:
                raise HarvestError(f"{log}: no {fig}")
            try:
                out.setdefault(m.group("where"), {}).setdefault(fig, []).append(float(f.group(1)))
            except ValueError:
                raise HarvestError(f"{log}: {fig} = {f.group(1)!r}")
    if not out:
        raise HarvestError(f"{run}/spec/sw: no mismatch samples")
    return out


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    run = Path(argv[1])
    try:
        v, table, sw = verdict(run), rows(run), sw_samples(run)
    except HarvestError as e:
        raise SystemExit(f"harvest: {e}")
    print(f"verdict = {v}")
    print("# rows: row | where | worst value | unit | netlist")
    for r in table:
        print(f"row | {r[0]} | {r[1]} | {r[2]:.6g} | {r[3]} | {r[4]}")
    print("# sw over mismatch samples: where | figure | samples | mean (mV) | sigma (mV)")
    for where in sorted(sw):
        for fig in SW_FIGURES:
            vals = sw[where][fig]
            sig = statistics.stdev(vals) if len(vals) > 1 else float("nan")
            print(f"sw | {where} | {fig} | {len(vals)} | {statistics.fmean(vals):+.3f} | {sig:.3f}")


if __name__ == "__main__":
    main(sys.argv)
