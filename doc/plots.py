#!/usr/bin/env python3
"""Draw the datasheet's curves from the typical-corner runs that `make plots` makes."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

RUNS = "build/signoff/tatfda.sim.{bench}/spec/{bench}/tt_3v3_27c/{name}"


def table(bench, name):
    path = RUNS.format(bench=bench, name=name)
    if not os.path.exists(path):
        sys.exit(f"no data at {path}: run make plots")
    return numpy.loadtxt(path)


def two_panels(title):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2))
    top.set_title(title)
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    return figure, top, bottom


def open_loop():
    data = table("ac", "ac_gain.txt")
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
    figure, top, bottom = two_panels("open-loop gain, tt_3v3_27c, extracted stage1")
    top.semilogx(frequency, gain)
    top.set_ylabel("gain (dB)")
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig("doc/open_loop.png", dpi=90)


def whole():
    data = table("whole", "whole_waves.txt")
    time, output, done = data[:, 0] * 1e6, data[:, 1], data[:, 3]
    figure, top, bottom = two_panels("whole bench, tt_3v3_27c, extracted stage1")
    top.plot(time, output)
    top.set_ylabel("outp - outn (V)")
    bottom.plot(time, done)
    bottom.set_ylabel("cal_done (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig("doc/whole.png", dpi=90)


def dac():
    # the 64 levels are written against the code sweep's scale, one row a code
    data = table("dac", "dac_levels.txt")
    levels = data[:64, 1] * 1e3
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.plot(range(len(levels)), levels, marker=".")
    axis.set_xlabel("code")
    axis.set_ylabel("input-referred level (mV)")
    axis.grid(True, alpha=0.3)
    axis.set_title("trim dac, tt_3v3_27c, extracted stage1")
    figure.tight_layout()
    figure.savefig("doc/dac.png", dpi=90)


if __name__ == "__main__":
    open_loop()
    whole()
    dac()
