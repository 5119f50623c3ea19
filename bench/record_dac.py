#!/usr/bin/env python3
"""Mean, sigma, worst sample and margin in sigma of the trim DAC's step and span at each corner,
from the values.csv of a dac run with mismatch samples."""

import csv
import math
import re
import sys
import tomllib

# row of the samples, the specification's row that holds the limit, and the bad direction
FIGURES = [
    ("step_mv", "dac_step_mismatch", "dac_step", "max"),
    ("span_mv", "dac_span_mismatch", "dac_span", "min"),
]
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class RecordError(Exception):
    pass


def limits(path):
    with open(path, "rb") as handle:
        rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    found = {}
    for figure, _, row, side in FIGURES:
        if row not in rows or side not in rows[row]:
            raise RecordError(f"{path} gives no {side} for {row}")
        found[figure] = float(rows[row][side])
    return found


def samples(path):
    wanted = {row: figure for figure, row, _, _ in FIGURES}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path} has no row, where and value columns")
        for line, entry in enumerate(reader, start=2):
            if entry["row"] not in wanted:
                continue
            match = SAMPLE.match(entry["where"] or "")
            if not match:
                raise RecordError(f"{path} line {line}: '{entry['where']}' names no sample")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path} line {line}: '{entry['value']}' is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path} line {line}: {value} is not finite")
            values.setdefault((match.group(1), wanted[entry["row"]]), []).append(value)
    if not values:
        raise RecordError(f"{path} holds no samples of {', '.join(wanted)}")
    return values


def summary(values, bounds):
    table = []
    for corner in sorted({corner for corner, _ in values}):
        for figure, _, _, side in FIGURES:
            data = values.get((corner, figure), [])
            if len(data) < 2:
                raise RecordError(f"{corner} has {len(data)} samples of {figure}, at least 2 are needed")
            mean = sum(data) / len(data)
            sigma = math.sqrt(sum((x - mean) ** 2 for x in data) / (len(data) - 1))
            if side == "max":
                worst, distance = max(data), bounds[figure] - mean
            else:
                worst, distance = min(data), mean - bounds[figure]
            margin = distance / sigma if sigma > 0 else math.inf
            table.append((corner, figure, len(data), mean, sigma, worst, bounds[figure], margin))
    return table


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: record_dac.py VALUES_CSV LIMITS_TOML")
    try:
        table = summary(samples(sys.argv[1]), limits(sys.argv[2]))
    except (OSError, tomllib.TOMLDecodeError, csv.Error, RecordError) as error:
        sys.exit(f"record_dac: {error}")
    print("| Corner | Figure | Samples | Mean | Sigma | Worst | Limit | Margin (sigma) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, figure, count, mean, sigma, worst, bound, margin in table:
        print(f"| {corner} | {figure} | {count} | {mean:.4f} | {sigma:.4f} | {worst:.4f} | {bound:g} | {margin:.2f} |")


if __name__ == "__main__":
    main()
