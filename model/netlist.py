"""The top level opened for block runs: named instances dropped and inner nets brought out as ports."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "sdm.sp")
INNER = ["vc", "vx", "vo", "vmid", "ph", "phb", "sq"]


class NetlistError(Exception):
    pass


def top_body(path=TOP):
    """Header and instance lines of the subcircuit sdm, continuation lines joined."""
    if not os.path.isfile(path):
        raise NetlistError(f"no top netlist {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt sdm "))
        end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise NetlistError(f"{path} has no subcircuit sdm") from None
    return lines[start], lines[start + 1:end]


def opened(name, drop=()):
    """Subcircuit NAME: sdm without the instances in drop, with its inner loop nets as extra ports."""
    header, body = top_body()
    ports = header.split()[2:]
    kept = []
    found = set()
    for line in body:
        instance = line.split()[0]
        if instance.lower() in {d.lower() for d in drop}:
            found.add(instance.lower())
            continue
        kept.append(re.sub(r"\s\$.*$", "", line))
    missing = {d.lower() for d in drop} - found
    if missing:
        raise NetlistError(f"the top level has no instance {', '.join(sorted(missing))}")
    nets = {token for line in kept for token in line.split()[1:]}
    absent = [net for net in INNER if net not in nets]
    if absent:
        raise NetlistError(f"the top level has no net {', '.join(absent)}")
    return "\n".join([f".subckt {name} {' '.join(ports + INNER)}"] + kept + [f".ends {name}"]) + "\n"


def instance(name):
    """One instance line of the top level, as written."""
    _, body = top_body()
    for line in body:
        if line.split()[0].lower() == name.lower():
            return re.sub(r"\s\$.*$", "", line)
    raise NetlistError(f"the top level has no instance {name}")
