#!/usr/bin/env python3
"""Writes the code records in this folder for chodroop_sndr.py; rerun it after changing a case."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
PHASE = 0.3


def ideal_codes(cycles, count):
    """Full-scale sine through an ideal 4-bit quantiser, level 7.5 + 8 sin in codes."""
    angle = 2 * np.pi * cycles * np.arange(count) / count + PHASE
    return np.clip(np.floor(8 + 8 * np.sin(angle)), 0, 15).astype(int)


def codes_off(codes, places):
    """One code off at each place, up below mid-scale and down above it."""
    codes = codes.copy()
    codes[places] += np.where(codes[places] < 8, 1, -1)
    return codes


def write_record(name, what, fields):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(f"# written by make_sine_cases.py: {what}\n")
        handle.write("\n".join(str(field) for field in fields) + "\n")


if __name__ == "__main__":
    full = ideal_codes(61, 1024)
    write_record("sine_ideal_61.txt", f"61 cycles in 1024, phase {PHASE}", full)
    write_record("sine_ideal_31.txt", f"31 cycles in 64, phase {PHASE}", ideal_codes(31, 64))
    write_record("sine_codes_off.txt", "sine_ideal_61 with codes 16, 48, ... 1008 one off",
                 codes_off(full, np.arange(16, 1024, 32)))

    # bad records, short enough to read
    head = [str(code) for code in ideal_codes(31, 64)[:32]]
    write_record("sine_short.txt", "15 codes", head[:15])
    for name, field in [("fraction", "7.5"), ("word", "x"), ("above", "16"), ("below", "-1")]:
        write_record(f"sine_garbled_{name}.txt", f"{field} in place of a code",
                     head[:20] + [field] + head[21:])
