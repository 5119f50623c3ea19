#!/usr/bin/env python3
"""Run layout/rules.py on small layouts drawn just inside and just outside each rule."""

import os
import re
import subprocess
import sys

import klayout.db as db

CHECKS = ["lu_b", "wide_space_metal1", "wide10_space_metal1"]
for number in range(2, 6):
    CHECKS += [f"wide_space_metal{number}", f"wide10_space_metal{number}"]
CHECKS.append("wide_space_topmetal2")

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "ind": (27, 0), "metal1": (8, 0), "metal2": (10, 0),
          "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0)}

COUNT = re.compile(r"^([a-z_0-9]+) = (\d+)\b")


def pair(metal, wide, narrow, space, length, wide_left=True, narrow_length=None):
    """A wide line and a narrow one side by side, their facing edges overlapping over the narrow length."""
    narrow_length = length if narrow_length is None else narrow_length
    if wide_left:
        return [(metal, (0, 0, wide, length)), (metal, (wide + space, 0, wide + space + narrow, narrow_length))]
    return [(metal, (0, 0, narrow, narrow_length)), (metal, (narrow + space, 0, narrow + space + wide, length))]


def tie_and_nplus(reach, tie_left=True):
    """A 1 um substrate tie and an N+ area whose far end lies the given distance from it."""
    if tie_left:
        return [("activ", (0, 0, 1, 1)), ("psd", (0, 0, 1, 1)), ("activ", (3, 0, 1 + reach, 1))]
    return [("activ", (0, 0, reach - 2, 1)), ("activ", (reach, 0, reach + 1, 1)), ("psd", (reach, 0, reach + 1, 1))]


def diagonal(reach):
    """An N+ square whose far corner lies the given distance from the tie's corner at 45 degrees."""
    offset = round(reach / 2 ** 0.5, 3)
    return [("activ", (0, 0, 1, 1)), ("psd", (0, 0, 1, 1)), ("activ", (5, 5, 1 + offset, 1 + offset))]


def ring(inner):
    """A 1 um wide tie ring around an N+ area that fills its inside."""
    outer = inner + 2
    strips = [(0, 0, outer, 1), (0, outer - 1, outer, outer), (0, 1, 1, outer - 1), (outer - 1, 1, outer, outer - 1)]
    return [("activ", (0, 0, outer, outer))] + [("psd", strip) for strip in strips]


# name: (shapes, expected): a set of failing checks, or "error"
CASES = {}
for side, left in (("wide_left", True), ("wide_right", False)):
    CASES.update({
        f"metal1_0.220_{side}": (pair("metal1", 0.32, 0.16, 0.22, 5, left), set()),
        f"metal1_0.215_{side}": (pair("metal1", 0.32, 0.16, 0.215, 5, left), {"wide_space_metal1"}),
        f"metal2_0.240_{side}": (pair("metal2", 0.40, 0.20, 0.24, 5, left), set()),
        f"metal2_0.235_{side}": (pair("metal2", 0.40, 0.20, 0.235, 5, left), {"wide_space_metal2"}),
        f"metal5_0.240_{side}": (pair("metal5", 0.40, 0.20, 0.24, 5, left), set()),
        f"metal5_0.235_{side}": (pair("metal5", 0.40, 0.20, 0.235, 5, left), {"wide_space_metal5"}),
        f"metal1_10um_0.600_{side}": (pair("metal1", 10.2, 0.16, 0.6, 12, left), set()),
        f"metal1_10um_0.595_{side}": (pair("metal1", 10.2, 0.16, 0.595, 12, left), {"wide10_space_metal1"}),
        f"metal3_10um_0.600_{side}": (pair("metal3", 10.2, 0.20, 0.6, 12, left), set()),
        f"metal3_10um_0.595_{side}": (pair("metal3", 10.2, 0.20, 0.595, 12, left), {"wide10_space_metal3"}),
        f"topmetal2_5.000_{side}": (pair("topmetal2", 5.2, 2.0, 5.0, 60, left), set()),
        f"topmetal2_4.995_{side}": (pair("topmetal2", 5.2, 2.0, 4.995, 60, left), {"wide_space_topmetal2"}),
        f"topmetal2_4.995_in_ind_{side}": (pair("topmetal2", 5.2, 2.0, 4.995, 60, left) + [("ind", (-1, -1, 14, 61))],
                                           set()),
    })
for side, left in (("tie_left", True), ("tie_right", False)):
    CASES.update({
        f"lu_b_19.99_{side}": (tie_and_nplus(19.99, left), set()),
        f"lu_b_20.01_{side}": (tie_and_nplus(20.01, left), {"lu_b"}),
    })
CASES.update({
    # thresholds of width and run
    "metal1_width_0.300": (pair("metal1", 0.30, 0.16, 0.20, 5), set()),
    "metal1_width_0.305": (pair("metal1", 0.305, 0.16, 0.20, 5), {"wide_space_metal1"}),
    "metal4_run_1.000": (pair("metal4", 0.40, 0.20, 0.23, 5, narrow_length=1.0), set()),
    "metal4_run_1.005": (pair("metal4", 0.40, 0.20, 0.23, 5, narrow_length=1.005), {"wide_space_metal4"}),
    "metal2_10um_run_10.000": (pair("metal2", 10.2, 0.20, 0.5, 12, narrow_length=10.0), set()),
    "metal2_10um_run_10.005": (pair("metal2", 10.2, 0.20, 0.5, 12, narrow_length=10.005), {"wide10_space_metal2"}),
    "topmetal2_run_50.000": (pair("topmetal2", 5.2, 2.0, 4.0, 60, narrow_length=50.0), set()),
    "topmetal2_run_50.005": (pair("topmetal2", 5.2, 2.0, 4.0, 60, narrow_length=50.005), {"wide_space_topmetal2"}),

    # latch-up beyond the plain cases
    "lu_b_diagonal_19.99": (diagonal(19.99), set()),
    "lu_b_diagonal_20.01": (diagonal(20.01), {"lu_b"}),
    "lu_b_ring_38um": (ring(38), set()),
    "lu_b_ring_42um": (ring(42), {"lu_b"}),
    "lu_b_nplus_in_nwell": ([("activ", (0, 0, 1, 1)), ("psd", (0, 0, 1, 1)), ("activ", (30, 0, 40, 1)),
                             ("nwell", (29, -1, 41, 2))], set()),
    "lu_b_no_tie": ([("activ", (0, 0, 1, 1))], {"lu_b"}),
})


def draw(path, shapes, subcell=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    target = top
    if subcell:
        target = layout.create_cell("part")
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(100, 50))))
    for layer, box in shapes:
        target.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(path)


def judge(run, expected):
    lines = run.stdout.splitlines()
    verdict = next((line for line in lines if line.startswith("rules: ")), None)
    if expected == "error":
        return run.returncode == 2 and verdict is not None and verdict.startswith("rules: error")
    counts = {}
    for line in lines:
        match = COUNT.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    if sorted(counts) != sorted(CHECKS):
        return False
    failing = {name for name, count in counts.items() if count}
    want = ("rules: fail", 1) if expected else ("rules: pass", 0)
    return failing == expected and (verdict, run.returncode) == want


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/test/rules"
    os.makedirs(out, exist_ok=True)
    script = os.path.join("layout", "rules.py")

    # layouts
    runs = []
    for name, (shapes, expected) in CASES.items():
        path = os.path.join(out, name + ".gds")
        draw(path, shapes)
        runs.append((name, [path], expected))
    path = os.path.join(out, "lu_b_20.01_in_subcell.gds")
    draw(path, tie_and_nplus(20.01), subcell=True)
    runs.append(("lu_b_20.01_in_subcell", [path], {"lu_b"}))

    # files that cannot be measured
    whole = os.path.join(out, "metal1_0.220_wide_left.gds")
    with open(whole, "rb") as handle:
        data = handle.read()
    truncated = os.path.join(out, "truncated.gds")
    with open(truncated, "wb") as handle:
        handle.write(data[: len(data) // 2])
    garbled = os.path.join(out, "garbled.gds")
    with open(garbled, "wb") as handle:
        handle.write(bytes(range(256)) * 4)
    runs += [
        ("missing_file", [os.path.join(out, "missing.gds")], "error"),
        ("truncated_file", [truncated], "error"),
        ("garbled_file", [garbled], "error"),
        ("missing_top_cell", [whole, "nocell"], "error"),
        ("named_top_cell", [whole, "case"], set()),
    ]

    passed = failed = 0
    for name, arguments, expected in runs:
        try:
            run = subprocess.run([sys.executable, script] + arguments, capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired:
            run = subprocess.CompletedProcess([], -1, "", "timed out")
        with open(os.path.join(out, name + ".log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if judge(run, expected):
            passed += 1
        else:
            failed += 1
            want = expected if expected == "error" else sorted(expected) or "pass"
            print(f"{name}: expected {want}, got exit {run.returncode}:")
            print("  " + (run.stdout + run.stderr).strip().replace("\n", "\n  "))

    print(f"rules: {passed} passed, {failed} failed")
    with open(os.path.join(os.path.dirname(out), "rules.passed"), "w") as handle:
        handle.write(f"{passed}\n")
    with open(os.path.join(os.path.dirname(out), "rules.failed"), "w") as handle:
        handle.write(f"{failed}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
