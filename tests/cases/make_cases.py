#!/usr/bin/env python3
"""Writes the known-answer code streams in this folder; rerun it after changing a case."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VREFN, LSB = 0.8, 0.025


def windowed_levels(step=0.00125, count=14):
    """The ramp bench's levels: slow steps around every nominal threshold, larger ones between."""
    nominal = VREFN + LSB * np.arange(1, 16)
    return (nominal[:, None] + step * (np.arange(count)[None, :] - (count - 1) / 2)).ravel()


def write_ramp(name, offsets_mv, step=0.00125, bubble=None, windowed=False):
    thresholds = VREFN + LSB * np.arange(1, 16) + np.asarray(offsets_mv) * 1e-3
    levels = windowed_levels(step) if windowed else np.arange(0.79, 1.21, step)
    bits = (levels[:, None] > thresholds[None, :]).astype(int)
    if bubble is not None:
        row, column = bubble
        bits[row, column] ^= 1
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("level " + " ".join(f"therm{k}" for k in range(1, 16)) + "\n")
        for level, row in zip(levels, bits):
            handle.write(f"{level:.6f} " + " ".join(str(bit) for bit in row) + "\n")


def write_staircase_record(name, vdd=1.8, fs=250e6, wrong=()):
    """A wrdata record of sixteen conversions with the decisions of some made wrong on purpose."""
    period = 1 / fs
    times = np.arange(0, 20 * period, period / 20)
    phase = times % period
    ph1 = np.where((phase >= 0.5 * period) & (phase < 0.9 * period), vdd, 0.0)
    edges = np.arange(20) * period + 0.9 * period
    levels = VREFN + LSB * (np.arange(20) % 16 + 0.5)
    index = np.searchsorted(edges - 0.95 * period, times, side="right") - 1
    vin = levels[np.clip(index, 0, len(levels) - 1)]
    columns = [times, ph1, vin]
    for k in range(1, 16):
        bit = np.zeros_like(times)
        for index, edge in enumerate(edges):
            code = int((levels[index] - VREFN) // LSB)
            value = vdd if k <= code else 0.0
            if (index, k) in wrong:
                value = vdd - value
            valid = (times >= edge + 0.6 * period) & (times < edge + 1.6 * period)
            bit[valid] = value
        columns.append(bit)
    names = ["time", "ph1", "vin"] + [f"v(therm{k})" for k in range(1, 16)]
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


if __name__ == "__main__":
    write_ramp("ramp_ideal.txt", np.zeros(15))
    offsets = np.zeros(15)
    offsets[3] = 10.0
    write_ramp("ramp_wide_low.txt", offsets)
    offsets = np.zeros(15)
    offsets[11] = -7.5
    write_ramp("ramp_narrow_high.txt", offsets)
    write_ramp("ramp_bubble.txt", np.zeros(15), bubble=(150, 6))
    offsets = np.zeros(15)
    offsets[4], offsets[10] = 3.0, -6.0
    write_ramp("ramp_windowed.txt", offsets, windowed=True)
    offsets = np.zeros(15)
    offsets[7] = 10.0
    write_ramp("ramp_windowed_outside.txt", offsets, windowed=True)
    write_staircase_record("staircase_clean.txt")
    write_staircase_record("staircase_two_wrong.txt", wrong={(4, 3), (9, 15)})
    with open(os.path.join(HERE, "staircase_garbled.txt"), "w") as handle:
        handle.write("time ph1 vin\n0 0 0.8\n1e-9 x 0.8\n")
