#!/usr/bin/env python3
"""Settling of the real-number model over step amplitudes up to the swing, at each corner, with the
parameters that the model bench fitted there (make model-params writes them)."""

import os
import subprocess
import sys

import model

CORNERS = ["tt_3v3_27c", "ss_3v0_m20c", "ff_3v6_85c"]
AMPLITUDES = [0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0]


def main():
    runs, work = sys.argv[1], sys.argv[2]
    os.makedirs(work, exist_ok=True)
    table = {}
    for corner in CORNERS:
        params = os.path.abspath(os.path.join(runs, corner))
        if not os.path.isfile(os.path.join(params, "model_params.svh")):
            sys.exit(f"no model_params.svh at {corner}: run make model-params first")
        vvp = os.path.abspath(os.path.join(work, f"step_{corner}.vvp"))
        model.compile_step(params, vvp, os.path.abspath(work))
        for amplitude in AMPLITUDES:
            waves = os.path.join(work, f"step_{corner}_{amplitude}.txt")
            subprocess.run(["vvp", "-n", vvp, f"+waves={waves}", f"+before={-amplitude / 2}",
                            f"+after={amplitude / 2}"], check=True, stdout=subprocess.DEVNULL)
            rows = model.columns(waves, 3)
            table[corner, amplitude] = model.settle_ns(rows, least_step=0.05)

    print("| Step at the pins (V, differential) | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for amplitude in AMPLITUDES:
        print(f"| −{amplitude / 2:g} to +{amplitude / 2:g} | "
              + " | ".join(f"{table[corner, amplitude]:.1f}" for corner in CORNERS) + " |")


if __name__ == "__main__":
    try:
        main()
    except model.BenchError as error:
        sys.exit(f"record failed: {error}")
