#!/usr/bin/env python3
"""Unit devices of the trim DAC's netlist: each unit a device of its own, so each draws its own mismatch."""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..", "..")

# (gate, drain): units expected
UNITS = {("nbias", "dref"): 16, ("nbias", "cell0"): 1, ("nbias", "cell1"): 2, ("nbias", "cell2"): 4,
         ("nbias", "cell_shift"): 1, ("pbias", "pbias"): 16, ("pbias", "dref"): 16, ("pbias", "xp"): 32,
         ("pbias", "xn"): 32}
UNITS.update({("nbias", f"unary{cell}"): 8 for cell in range(7)})
UNIT_SIZE = {"sg13_hv_nmos": "w=1u l=80u ng=1", "sg13_hv_pmos": "w=2u l=4u ng=1"}


def problems(text):
    lines = text.replace("\n+", " ").splitlines()
    found = []
    names = set()
    counts = {key: 0 for key in UNITS}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        name = fields[0].upper()
        if name in names:
            found.append(f"{fields[0]} appears twice")
        names.add(name)
        multiplier = re.search(r"\bm=(\S+)", line)
        if multiplier and multiplier.group(1) != "1":
            found.append(f"{fields[0]} has m={multiplier.group(1)}")
        model = next((field for field in fields if field.startswith("sg13_hv_")), None)
        if model is None or len(fields) < 5:
            continue
        drain, gate = fields[1], fields[2]
        key = (gate, drain)
        if key in counts and UNIT_SIZE[model] in line:
            counts[key] += 1
    for key, expected in UNITS.items():
        if counts[key] != expected:
            found.append(f"gate {key[0]} into {key[1]}: {counts[key]} unit devices, not {expected}")
    return found


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/test/netlist"
    os.makedirs(folder, exist_ok=True)
    passed = failed = 0

    netlist = os.path.join(ROOT, "build", "xschem", "tatfda_trimdac.spice")
    if not os.path.exists(netlist):
        print(f"netlist test failed: {netlist} is missing; run make netlist")
        failed += 1
    else:
        found = problems(open(netlist).read())
        for problem in found:
            print(f"netlist test failed: tatfda_trimdac: {problem}")
        passed, failed = passed + (not found), failed + bool(found)

    # the same netlist with unary cell 3 written as one device of m=8, which must be caught
    if os.path.exists(netlist):
        shared = []
        for line in open(netlist).read().splitlines():
            if line.startswith("XMT3["):
                if not any(entry.startswith("XMT3 ") for entry in shared):
                    shared.append(re.sub(r"^XMT3\[\d+\]", "XMT3", line).replace("m=1", "m=8"))
                continue
            shared.append(line)
        found = problems("\n".join(shared))
        expected = ["XMT3 has m=8", "gate nbias into unary3: 1 unit devices, not 8"]
        if sorted(found) == sorted(expected):
            passed += 1
        else:
            failed += 1
            print(f"netlist test failed: the shared cell 3 gave {found}, expected {expected}")

    print(f"netlist tests: {passed} passed, {failed} failed")
    with open(os.path.join(folder, "..", "netlist.passed"), "w") as handle:
        handle.write(f"{passed}\n")
    with open(os.path.join(folder, "..", "netlist.failed"), "w") as handle:
        handle.write(f"{failed}\n")


if __name__ == "__main__":
    main()
