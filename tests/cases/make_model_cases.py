#!/usr/bin/env python3
"""Writes the model bench's ramp records in this folder; rerun it after changing a case."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))

# threshold offsets from the ideal taps, mV: up for the direct comparators, down for the others
OFFSETS = [2.5 if k % 2 else -1.5 for k in range(1, 16)]


def decisions(level, offsets):
    """THERM[15] first, as the model bench writes them."""
    bits = ["1" if 1000 * (level - 0.8) > 25 * k + offsets[k - 1] else "0" for k in range(15, 0, -1)]
    return "".join(bits)


def write(name, what, lines):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(f"# written by make_model_cases.py: {what}\n")
        handle.write("\n".join(lines) + "\n")


levels = [0.8 + 0.001 * step for step in range(401)]
known = [f"{level:.7f} {decisions(level, OFFSETS)}" for level in levels]
write("model_ramp_known.txt", "a 1 mV ramp, direct thresholds 2.5 mV up, interpolated 1.5 mV down", known)

falling = list(known)
for index, line in enumerate(falling):
    level, bits = line.split()
    if float(level) > 1.1:
        # comparator 3 falls back to 0 near the top, a decision of the wrong sign
        falling[index] = f"{level} {bits[:12]}0{bits[13:]}"
write("model_ramp_falling.txt", "comparator 3 turns low again above 1.1 V", falling)

garbled = list(known)
garbled[200] = garbled[200][:-1]
write("model_ramp_garbled.txt", "line 200 holds fourteen decisions", garbled)

write("model_ramp_descending.txt", "the known ramp run downwards", list(reversed(known)))
