#!/usr/bin/env python3
"""Capacitance of each main net of the extracted cta beside that of its replica twin."""

import argparse
import sys
from collections import defaultdict

TWINS = {
    "a": "a_replica",
    "b": "b_replica",
    "in_p": "in_p_replica",
    "in_n": "in_n_replica",
    "out": "outr",
    "level_p": "level_p_replica",
    "level_n": "level_n_replica",
    "source_a": "source_a_replica",
    "sink_b": "sink_b_replica",
}

# the replica's coupling and reference plates sit on vss where main's sit on top and ref
SCHEMATIC_TWINS = {"top": "vss", "ref": "vss"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def value(text):
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    if text and text[-1] in SUFFIXES and not text[-1].isdigit():
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def couplings(lines):
    """Parasitic capacitance between each pair of nets, in fF."""
    pairs = defaultdict(float)
    for line in lines:
        words = line.split()
        if len(words) < 4 or not words[0][0] in "cC" or "=" in words[3]:
            continue
        first, second = words[1], words[2]
        if first == second:
            continue
        pairs[first, second] += value(words[3]) * 1e15
        pairs[second, first] += value(words[3]) * 1e15
    return pairs


def twin_of(net):
    for main, replica in TWINS.items():
        if net == main:
            return replica
        if net == replica:
            return main
    return SCHEMATIC_TWINS.get(net, net)


def table(pairs, main):
    """Rows of partner, main fF, replica partner, replica fF, for one twin pair."""
    replica = TWINS[main]
    main_side = {other: c for (net, other), c in pairs.items() if net == main}
    replica_side = {other: c for (net, other), c in pairs.items() if net == replica}
    rows = []
    seen = set()
    for other in sorted(main_side, key=lambda o: -main_side[o]):
        partner = twin_of(other)
        rows.append((other, main_side[other], partner, replica_side.get(partner, 0.0)))
        seen.add(partner)
    for other in sorted(replica_side, key=lambda o: -replica_side[o]):
        if other not in seen:
            rows.append((twin_of(other), 0.0, other, replica_side[other]))
    return rows


def merge_schematic_twins(rows):
    """Sum main's top, ref and vss rows, which all face vss in the replica."""
    merged = []
    vss = [0.0, 0.0]
    for other, c_main, partner, c_replica in rows:
        if partner == "vss":
            vss[0] += c_main
            vss[1] += c_replica if other == "vss" else 0.0
            continue
        merged.append((other, c_main, partner, c_replica))
    label = "+".join(sorted({row[0] for row in rows if row[2] == "vss"})) or "vss"
    merged.append((label, vss[0], "vss", vss[1]))
    return sorted(merged, key=lambda row: -max(row[1], row[3]))


def report(pairs, nets, limit):
    out = []
    for main in nets:
        rows = merge_schematic_twins(table(pairs, main))
        total_main = sum(row[1] for row in rows)
        total_replica = sum(row[3] for row in rows)
        difference = total_main - total_replica
        percent = 100 * difference / total_replica if total_replica else 0.0
        out.append(f"{main:<10} {total_main:9.2f} fF   {TWINS[main]:<17} "
                   f"{total_replica:9.2f} fF   difference {difference:+7.2f} fF ({percent:+.1f} %)")
        for other, c_main, partner, c_replica in rows:
            if max(c_main, c_replica) < limit:
                continue
            out.append(f"  {other:<16} {c_main:8.2f}     {partner:<16} {c_replica:8.2f}"
                       f"   {c_main - c_replica:+7.2f}")
    return "\n".join(out)


def changes(old_pairs, new_pairs, net):
    """Rows of partner, old fF, new fF for one net of two extractions, largest first."""
    old = {other: c for (name, other), c in old_pairs.items() if name == net}
    new = {other: c for (name, other), c in new_pairs.items() if name == net}
    if not old and not new:
        raise ValueError(f"net {net} has no capacitance in either netlist")
    partners = sorted(set(old) | set(new), key=lambda other: -max(old.get(other, 0.0), new.get(other, 0.0)))
    return [(other, old.get(other, 0.0), new.get(other, 0.0)) for other in partners]


def change_report(old_pairs, new_pairs, nets, limit):
    out = []
    for net in nets:
        rows = changes(old_pairs, new_pairs, net)
        total_old = sum(row[1] for row in rows)
        total_new = sum(row[2] for row in rows)
        out.append(f"{net:<10} {total_old:9.2f} fF -> {total_new:9.2f} fF   change {total_new - total_old:+7.2f} fF")
        for other, c_old, c_new in rows:
            if max(c_old, c_new) < limit:
                continue
            out.append(f"  {other:<16} {c_old:8.2f} {c_new:8.2f}   {c_new - c_old:+7.2f}")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/cta.spice")
    parser.add_argument("--nets", default=",".join(TWINS), help="main nets, comma separated")
    parser.add_argument("--limit", type=float, default=0.5, help="least coupling listed, fF")
    parser.add_argument("--against", help="an earlier extraction; prints each net's couplings then and now")
    args = parser.parse_args()
    with open(args.netlist) as netlist:
        pairs = couplings(netlist)
    nets = [net for net in args.nets.split(",") if net]
    if args.against:
        with open(args.against) as netlist:
            old_pairs = couplings(netlist)
        try:
            print(change_report(old_pairs, pairs, nets, args.limit))
        except ValueError as error:
            sys.exit(str(error))
        return
    unknown = [net for net in nets if net not in TWINS]
    if unknown:
        sys.exit(f"no twin known for {', '.join(unknown)}")
    print(report(pairs, nets, args.limit))


if __name__ == "__main__":
    main()
