#!/usr/bin/env python3
"""Nodesets of the switch trees from the code"""
import argparse
from pathlib import Path

LEVELS = 7

# tap voltage with 0.25 V and 2.75 V behind 50 Ohm each and a 24.01 kOhm string
TAP = "(0.25 + (50 + {tap} * 93.8) * 2.5 / 24110)"


def tree(path, address, odd):
    """Every node of a tree7 sits at the tap that its low address bits select."""
    lines = []
    for level in range(1, LEVELS + 1):
        size = 2 ** level
        for index in range(2 ** (LEVELS - level)):
            leaf = f"({index * size} + ({address}) - {size} * floor(({address}) / {size}))"
            tap = f"(2 * {leaf} + 1)" if odd else f"(2 * {leaf})"
            node = "top" if level == LEVELS else f"n{level}_{index}"
            lines.append(f".nodeset v({path}.{node})={{{TAP.format(tap=tap)}}}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("prefix", help="instance path of dogtap_core, such as xdut")
    parser.add_argument("target")
    args = parser.parse_args()
    lines = [f"* nodesets of the switch trees under {args.prefix}, written by benches/tree_nodeset.py"]
    lines += tree(f"{args.prefix}.xodd", "floor(code / 8)", odd=True)
    lines += tree(f"{args.prefix}.xeven.xtree", "even(code)", odd=False)
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.target} ({len(lines) - 1} nodesets)")


if __name__ == "__main__":
    main()
