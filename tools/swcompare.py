"""Two runs of the sw bench side by side: the same corners, supplies and samples, one figure set each.

python3 tools/swcompare.py BEFORE_DIR AFTER_DIR [FIGURE ...] reads the figures (default sw_st_mv and
sw_tf_mv) from the command.log of every run folder below each (signoff sim --out DIR sw ...), pairs the run
folders by name, and prints each pair's values and their difference (after less before), then the largest
difference of each figure. A run folder found on one side only, or a figure missing from a log, fails.
"""
import re
import sys
from pathlib import Path

DEFAULT = ("sw_st_mv", "sw_tf_mv")


def read(top, figures):
    """{run folder name: {figure: value}} from every command.log below top."""
    logs = sorted(Path(top).glob("**/command.log"))
    if not logs:
        raise ValueError(f"no command.log below {top}")
    out = {}
    for log in logs:
        text = log.read_text()
        vals = {}
        for fig in figures:
            m = re.search(rf"^{fig} = (\S+)$", text, re.M)
            if not m:
                raise ValueError(f"{log} has no {fig}")
            vals[fig] = float(m.group(1))
        out[log.parent.name] = vals
    return out


def compare(before, after, figures):
    """Lines of the table and {figure: largest |after - before|}."""
    if set(before) != set(after):
        only = sorted(set(before) ^ set(after))
        raise ValueError(f"runs on one side only: {', '.join(only)}")
    lines, worst = [], {f: 0.0 for f in figures}
    for run in sorted(before):
        cells = []
        for fig in figures:
            d = after[run][fig] - before[run][fig]
            worst[fig] = max(worst[fig], abs(d))
            cells.append(f"{fig} {before[run][fig]:+.3f} -> {after[run][fig]:+.3f} ({d:+.3f})")
        lines.append(f"{run}: " + ", ".join(cells))
    return lines, worst


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    figures = tuple(argv[2:]) or DEFAULT
    try:
        lines, worst = compare(read(argv[0], figures), read(argv[1], figures), figures)
    except ValueError as e:
        print(f"swcompare: {e}", file=sys.stderr)
        return 1
    print(f"# before: {argv[0]}; after: {argv[1]}")
    for line in lines:
        print(line)
    for fig in figures:
        print(f"largest difference of {fig}: {worst[fig]:.3f} mV over {len(lines)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
