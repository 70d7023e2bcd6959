#!/usr/bin/env python3
"""Compare the slice2 testbench results with the reference adder."""

import argparse
import itertools
import re
import sys
from pathlib import Path

from adder import add

FIELDS = ("A", "B", "CI", "S", "CO")
STATIC_FIELDS = ("A", "B", "CI", "T", "TC")
NUMBER = re.compile(r"-?[0-9]+")
UNKNOWN = re.compile(r"[xXzZ]")
SHOWN = 20


def read_results(path, width, carry_in=True):
    """Return (vectors matching the model, problems) for one result file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return 0, [f"{path}: no such file"]
    if not text.strip():
        return 0, [f"{path}: file is empty"]

    columns = FIELDS if carry_in else STATIC_FIELDS
    sum_name, carry_name = columns[3:]
    top = 1 << width
    limits = (top, top, 2, top, 2)
    first_line = {}
    problems = []
    matched = 0

    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != len(columns) or not all(NUMBER.fullmatch(field) for field in fields):
            reason = "unknown value (x or z)" if UNKNOWN.search(line) else f"expected {' '.join(columns)} in decimal"
            problems.append(f"line {number}: cannot read {line!r}, {reason}")
            continue

        values = [int(field) for field in fields]
        outside = [
            f"{name} = {value} is not 0 or 1" if limit == 2 else f"{name} = {value} does not fit in {width} bits"
            for name, value, limit in zip(columns, values, limits)
            if not 0 <= value < limit
        ]
        if outside:
            problems.append(f"line {number}: " + ", ".join(outside))
            continue

        a, b, ci, s, co = values
        if (a, b, ci) in first_line:
            problems.append(f"line {number}: {a} + {b} + {ci} repeats line {first_line[a, b, ci]}")
            continue
        first_line[a, b, ci] = number

        # the static path adds A and B only, and still sees every CI
        expected_s, expected_co = add(a, b, ci if carry_in else 0, width=width)
        wrong = []
        if s != expected_s:
            wrong.append(f"wrong sum {sum_name} = {s}, expected {expected_s}")
        if co != expected_co:
            wrong.append(f"wrong carry {carry_name} = {co}, expected {expected_co}")
        if wrong:
            problems.append(f"line {number}: {a} + {b} + {ci}: " + ", ".join(wrong))
        else:
            matched += 1

    missing = [
        vector
        for vector in itertools.product(range(top), range(top), (0, 1))
        if vector not in first_line
    ]
    if missing:
        listed = ", ".join(f"{a} + {b} + {ci}" for a, b, ci in missing[:8])
        more = f" and {len(missing) - 8} more" if len(missing) > 8 else ""
        problems.append(f"missing {len(missing)} of {2 * top * top} vectors: {listed}{more}")
    return matched, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare slice2 testbench results with model/adder.py.")
    parser.add_argument("results", help="result file, one 'A B CI S CO' line per vector")
    parser.add_argument("--width", type=int, default=2, help="adder width in bits (default 2)")
    parser.add_argument("--no-carry-in", action="store_true", help="expect A + B, for the static path")
    args = parser.parse_args(argv)

    expected = 2 ** (2 * args.width + 1)
    matched, problems = read_results(args.results, args.width, carry_in=not args.no_carry_in)

    model = "A + B" if args.no_carry_in else "adder"
    headline = f"{matched} of {expected} vectors match the {args.width}-bit {model} model"
    if problems:
        print(f"check_block: FAIL, {headline} ({args.results})", file=sys.stderr)
        for problem in problems[:SHOWN]:
            print(f"  {problem}", file=sys.stderr)
        if len(problems) > SHOWN:
            print(f"  and {len(problems) - SHOWN} more problems", file=sys.stderr)
        return 1

    print(f"check_block: {headline} ({args.results})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
