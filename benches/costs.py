"""Solver cost of every whole-loop transient in a signoff run folder, from the rusage lines
that the decks print.

    python3 benches/costs.py RUN_FOLDER

Prints one Markdown row a bench (runs, accepted and rejected time points, Newton iterations,
ngspice's analysis time) and the totals. The analysis time is ngspice's wall clock, so it is a
run's CPU time only while no other run shares its core. A whole-loop deck is one that instantiates the
modulator as Xdut. Its log must hold the statistics, so a deck that lost its rusage line fails
the table rather than counting as free. Block runs are not counted.
"""

import os
import re
import sys
from collections import defaultdict

STATISTICS = {
    "accepted": re.compile(r"^Accepted timepoints\s*=\s*(\d+)\s*$", re.M),
    "rejected": re.compile(r"^Rejected timepoints\s*=\s*(\d+)\s*$", re.M),
    "iterations": re.compile(r"^Total iterations\s*=\s*(\d+)\s*$", re.M),
    "seconds": re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.M),
}
WHOLE_LOOP = re.compile(r"^Xdut .* sdm\s*$", re.M | re.I)


class CostError(Exception):
    pass


def whole_loop(deck):
    with open(deck, errors="replace") as handle:
        text = handle.read()
    return bool(WHOLE_LOOP.search(text)) or "benches/harness.sp" in text


def read_log(path):
    """The four statistics of one whole-loop run's log, or None for a block run."""
    deck = os.path.splitext(path)[0] + ".sp"
    if not os.path.isfile(deck) or not whole_loop(deck):
        return None
    with open(path, errors="replace") as handle:
        text = handle.read()
    found = {name: pattern.findall(text) for name, pattern in STATISTICS.items()}
    lacking = [name for name, values in found.items() if not values]
    if lacking:
        raise CostError(f"{path} lacks {', '.join(lacking)}")
    # a log of several runs (alterparam and reset) prints each run's statistics
    return {name: sum(float(value) for value in values) for name, values in found.items()}


def bench_of(root, path):
    """The bench a log belongs to: the folder below spec/, named with its fault below faults/NAME/."""
    parts = os.path.relpath(path, root).split(os.sep)
    if "spec" not in parts or parts.index("spec") + 1 >= len(parts) - 1:
        raise CostError(f"{path} is not in a bench's run folder")
    bench = parts[parts.index("spec") + 1]
    return f"{bench} (fault {parts[1]})" if parts[0] == "faults" else bench


def collect(root):
    totals = defaultdict(lambda: defaultdict(float))
    for folder, _, files in os.walk(root):
        for name in files:
            if not name.endswith(".log"):
                continue
            path = os.path.join(folder, name)
            cost = read_log(path)
            if cost is None:
                continue
            row = totals[bench_of(root, path)]
            row["runs"] += 1
            for key, value in cost.items():
                row[key] += value
    if not totals:
        raise CostError(f"no transient statistics under {root}")
    return totals


def table(totals):
    lines = ["| Bench | Runs | Accepted points | Rejected points | Iterations | Analysis time s |",
             "|---|---|---|---|---|---|"]
    keys = ("runs", "accepted", "rejected", "iterations", "seconds")
    grand = dict.fromkeys(keys, 0.0)
    for bench, row in sorted(totals.items(), key=lambda item: -item[1]["seconds"]):
        lines.append(f"| {bench} | {row['runs']:.0f} | {row['accepted']:.0f} | {row['rejected']:.0f} | "
                     f"{row['iterations']:.0f} | {row['seconds']:.0f} |")
        for key in keys:
            grand[key] += row[key]
    lines.append(f"| all | {grand['runs']:.0f} | {grand['accepted']:.0f} | {grand['rejected']:.0f} | "
                 f"{grand['iterations']:.0f} | {grand['seconds']:.0f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(collect(argv[1])))
    except CostError as error:
        print(f"costs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
