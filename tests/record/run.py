#!/usr/bin/env python3
"""The dac record's summary on values.csv files with known answers."""

import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "bench", "record_dac.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import record_dac  # noqa: E402

folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)
results = {"passed": 0, "failed": 0}

LIMITS = """[[spec]]
name = "dac_span"
figure = "dac.span_mv"
min = 8

[[spec]]
name = "dac_step"
figure = "dac.step_mv"
max = 0.3
"""


def check(name, ok, detail=""):
    if ok:
        results["passed"] += 1
    else:
        results["failed"] += 1
        print(f"record test failed: {name} {detail}")


def write(name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def values(rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},mV,schematic" for row, where, value in rows]
    return "\n".join(lines) + "\n"


def run(csv_path, limits_path):
    return subprocess.run([sys.executable, SCRIPT, csv_path, limits_path], capture_output=True, text=True)


def row_of(table, corner, figure):
    return next(entry for entry in table if entry[0] == corner and entry[1] == figure)


limits = write("limits.toml", LIMITS)

# known answer: three samples at one corner, and the nominal rows are left out
rows = [("dac_step", "tt_3v3_27c", 0.27), ("dac_span", "tt_3v3_27c", 8.6)]
rows += [("dac_step_mismatch", f"tt_3v3_27c sample {n}", v) for n, v in ((1, 0.27), (2, 0.28), (3, 0.29))]
rows += [("dac_span_mismatch", f"tt_3v3_27c sample {n}", v) for n, v in ((1, 8.4), (2, 8.6), (3, 8.8))]
table = record_dac.summary(record_dac.samples(write("known.csv", values(rows))), record_dac.limits(limits))
corner, figure, count, mean, sigma, worst, bound, margin = row_of(table, "tt_3v3_27c", "step_mv")
check("step count", count == 3, f"gave {count}")
check("step mean", abs(mean - 0.28) < 1e-12, f"gave {mean}")
check("step sigma", abs(sigma - 0.01) < 1e-12, f"gave {sigma}")
check("step margin", abs(margin - 2.0) < 1e-9, f"gave {margin}")
corner, figure, count, mean, sigma, worst, bound, margin = row_of(table, "tt_3v3_27c", "span_mv")
check("span mean", abs(mean - 8.6) < 1e-12, f"gave {mean}")
check("span margin", abs(margin - 3.0) < 1e-9, f"gave {margin}")
result = run(os.path.join(folder, "known.csv"), limits)
check("script prints the table", result.returncode == 0 and "| tt_3v3_27c | step_mv | 3 |" in result.stdout,
      result.stdout + result.stderr)

# the worst is the largest step and the least span, whichever order the samples come in
for order, name in ((1, "rising"), (-1, "falling")):
    steps = [0.26, 0.29][::order]
    spans = [8.2, 8.7][::order]
    rows = [("dac_step_mismatch", f"ss_3v0_m20c sample {n + 1}", v) for n, v in enumerate(steps)]
    rows += [("dac_span_mismatch", f"ss_3v0_m20c sample {n + 1}", v) for n, v in enumerate(spans)]
    table = record_dac.summary(record_dac.samples(write(f"{name}.csv", values(rows))), record_dac.limits(limits))
    check(f"largest step, {name}", row_of(table, "ss_3v0_m20c", "step_mv")[5] == 0.29)
    check(f"least span, {name}", row_of(table, "ss_3v0_m20c", "span_mv")[5] == 8.2)

# corners are kept apart
rows = [("dac_step_mismatch", f"{c} sample {n}", v) for c, base in (("tt_3v3_27c", 0.27), ("ff_3v6_85c", 0.28))
        for n, v in ((1, base), (2, base + 0.002))]
rows += [("dac_span_mismatch", f"{c} sample {n}", 8.5 + n / 10) for c in ("tt_3v3_27c", "ff_3v6_85c") for n in (1, 2)]
table = record_dac.summary(record_dac.samples(write("corners.csv", values(rows))), record_dac.limits(limits))
check("two corners", abs(row_of(table, "ff_3v6_85c", "step_mv")[3] - 0.281) < 1e-12)

# missing or garbled inputs must fail
good = values([("dac_step_mismatch", "tt_3v3_27c sample 1", 0.27), ("dac_step_mismatch", "tt_3v3_27c sample 2", 0.28),
               ("dac_span_mismatch", "tt_3v3_27c sample 1", 8.4), ("dac_span_mismatch", "tt_3v3_27c sample 2", 8.5)])
cases = {
    "missing file": (os.path.join(folder, "absent.csv"), limits),
    "missing limits": (write("good.csv", good), os.path.join(folder, "absent.toml")),
    "value not a number": (write("word.csv", good.replace("0.28", "n/a")), limits),
    "value not finite": (write("nan.csv", good.replace("0.28", "nan")), limits),
    "no columns": (write("empty.csv", ""), limits),
    "no samples": (write("nominal.csv", values([("dac_step", "tt_3v3_27c", 0.27)])), limits),
    "one sample": (write("one.csv", values([("dac_step_mismatch", "tt_3v3_27c sample 1", 0.27),
                                           ("dac_span_mismatch", "tt_3v3_27c sample 1", 8.4)])), limits),
    "span missing": (write("step_only.csv", "\n".join(good.splitlines()[:3]) + "\n"), limits),
    "sample unnamed": (write("where.csv", good.replace("tt_3v3_27c sample 2", "tt_3v3_27c")), limits),
    "limit missing": (write("good2.csv", good), write("no_max.toml", LIMITS.replace("max = 0.3", ""))),
    "limits garbled": (write("good3.csv", good), write("garbled.toml", "[[spec]\nname = ")),
}
for name, (csv_path, limits_path) in cases.items():
    result = run(csv_path, limits_path)
    check(name, result.returncode != 0 and "|" not in result.stdout, f"exit {result.returncode}: {result.stdout}")

check("no sigma is infinite margin", math.isinf(record_dac.summary(
    {("tt_3v3_27c", "step_mv"): [0.28, 0.28], ("tt_3v3_27c", "span_mv"): [8.5, 8.5]},
    {"step_mv": 0.3, "span_mv": 8.0})[0][7]))

print(f"record tests: {results['passed']} passed, {results['failed']} failed")
with open(os.path.join(folder, "..", "record.passed"), "w") as handle:
    handle.write(f"{results['passed']}\n")
with open(os.path.join(folder, "..", "record.failed"), "w") as handle:
    handle.write(f"{results['failed']}\n")
