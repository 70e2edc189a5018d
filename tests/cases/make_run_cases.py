#!/usr/bin/env python3
"""Writes the known-answer run folders run_sine, run_ramp_mid and run_ramp_low; rerun it after changing a case."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
PERIOD = 4e-9
EDGE = 50e-12
VREFN, LSB = 0.8, 0.025
TAPS = VREFN + LSB * np.arange(1, 16)

# PH1 rises at 0.1 and falls at 0.5 of every period, so the sampling edges are at (k + 0.5) periods
RISE, FALL = 0.1, 0.5

SINE_CYCLES, SINE_COUNT = 31, 64
SINE_PERIODS = 68.5
APERTURE = 0.85e-9
SINE_MARGIN = 1e-3

RAMP_STEP = 1.25e-3
RAMP_OFFSETS_MV = {2: 2.0, 5: 3.0, 11: -6.0, 14: -2.2}
PARKED = 6


def edges(count):
    return (np.arange(count) + FALL) * PERIOD


def ph1_breakpoints(count):
    times, values = [0.0], [0.0]
    for k in range(count):
        for at, before, after in ((RISE, 0.0, VDD), (FALL, VDD, 0.0)):
            centre = (k + at) * PERIOD
            times += [centre - EDGE / 2, centre + EDGE / 2]
            values += [before, after]
    return np.array(times), np.array(values)


def decision_breakpoints(bits):
    """Each conversion's decisions hold from 0.6 to 1.6 periods after its edge."""
    times, values = [0.0], [np.zeros(15)]
    previous = np.zeros(15)
    for edge, row in zip(edges(len(bits)), bits):
        centre = edge + 0.6 * PERIOD
        times += [centre - EDGE / 2, centre + EDGE / 2]
        values += [previous * VDD, row * VDD]
        previous = row
    return np.array(times), np.array(values)


def write_record(folder, name, what, columns):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, name), "w") as handle:
        handle.write(f"# written by tests/cases/make_run_cases.py: {what}\n")
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10g}" for value in row) + "\n")


def pwl(times, breakpoints, values):
    return np.interp(times, breakpoints, values)


# sine

def sine_input(phase):
    frequency = SINE_CYCLES / SINE_COUNT / PERIOD
    return lambda t: 1.0 + 0.2 * np.sin(2 * np.pi * frequency * t + phase)


def sine_phase_with_margin():
    """The phase that keeps every judged sample farthest from the thresholds."""
    sampled = edges(int(SINE_PERIODS))[3:3 + SINE_COUNT] - APERTURE
    best = (0.0, 0.0)
    for phase in np.linspace(0, 2 * np.pi / SINE_COUNT, 101):
        values = sine_input(phase)(sampled)
        margin = np.min(np.abs(values[:, None] - TAPS[None, :]))
        best = max(best, (margin, phase))
    assert best[0] >= SINE_MARGIN, best
    return best[1]


def write_sine():
    count = int(SINE_PERIODS)
    phase = sine_phase_with_margin()
    vin = sine_input(phase)
    sampled = vin(edges(count) - APERTURE)
    codes = np.clip(np.floor((sampled - VREFN) / LSB), 0, 15).astype(int)

    # Two codes up on one pair of judged samples and one code down on another, each sample near
    # the middle of its code. The two samples of a pair are half a record apart, opposite in
    # phase, so that their errors cancel in the fit that finds the aperture.
    position = (sampled - VREFN) / LSB - codes
    first_half = np.arange(3, 3 + SINE_COUNT // 2)
    order = first_half[np.argsort(np.abs(position[first_half] - 0.5), kind="stable")]
    pairs = [k for k in order if all(2 <= codes[m] <= 13 for m in (k, k + SINE_COUNT // 2))][:2]
    planted = [(pairs[0], 2), (pairs[0] + SINE_COUNT // 2, 2), (pairs[1], -1), (pairs[1] + SINE_COUNT // 2, -1)]
    for k, shift in planted:
        codes[k] += shift
    bits = (np.arange(1, 16)[None, :] <= codes[:, None]).astype(int)

    # P1's outputs discharge at a constant current over PH1 and are reset in gap A
    xp_times, xp_values, xn_values = [0.0], [VDD], [VDD]
    for k in range(count):
        reset = (k + RISE / 2) * PERIOD
        xp_times += [reset - EDGE / 2, reset + EDGE / 2, (k + RISE) * PERIOD, (k + FALL) * PERIOD]
        xp_values += [xp_values[-1], VDD, VDD, VDD - 0.62]
        xn_values += [xn_values[-1], VDD, VDD, VDD - 0.58]

    ph1_times, ph1_values = ph1_breakpoints(count)
    bit_times, bit_values = decision_breakpoints(bits)
    grid = np.arange(0, SINE_PERIODS * PERIOD, PERIOD / 32)
    times = np.unique(np.round(np.concatenate([grid, ph1_times, bit_times, xp_times]), 13))
    times = times[times <= SINE_PERIODS * PERIOD]
    columns = {"time": times, "ph1": pwl(times, ph1_times, ph1_values), "vin": vin(times),
               "xp4": pwl(times, xp_times, xp_values), "xn4": pwl(times, xp_times, xn_values)}
    for level in range(15):
        columns[f"v(therm{level + 1})"] = pwl(times, bit_times, bit_values[:, level])
    index = ", ".join(f"{k - 3} ({shift:+d})" for k, shift in planted)
    write_record("run_sine", "sine.txt",
                 f"{SINE_CYCLES} cycles in {SINE_COUNT} conversions sampled {APERTURE * 1e9:g} ns "
                 f"before PH1 falls, judged conversions {index} codes off", columns)
    for k, shift in planted:
        wrong = TAPS[codes[k] - 1] if shift > 0 else TAPS[codes[k]]
        print(f"run_sine: conversion {k - 3} {shift:+d}, {sampled[k]:.6f} V, "
              f"farthest wrong threshold {abs(wrong - sampled[k]) * 1e3:.3f} mV away")


# ramp

def write_ramp(folder, park):
    offsets = np.zeros(15)
    for comparator, value in RAMP_OFFSETS_MV.items():
        offsets[comparator - 1] = value * 1e-3
    thresholds = TAPS + offsets
    ramp = (TAPS[:, None] + RAMP_STEP * (np.arange(14)[None, :] - 6.5)).ravel()
    levels = np.concatenate([np.full(PARKED, park), ramp, np.full(2, ramp[-1])])
    count = len(levels)
    bits = (levels[:, None] > thresholds[None, :]).astype(int)

    # each level is set a quarter period after the edge before the one that samples it
    vin_times, vin_values = [0.0], [levels[0]]
    for k in range(1, count):
        change = (k - 1 + FALL + 0.25) * PERIOD
        vin_times += [change - EDGE / 2, change + EDGE / 2]
        vin_values += [levels[k - 1], levels[k]]

    ph1_times, ph1_values = ph1_breakpoints(count)
    bit_times, bit_values = decision_breakpoints(bits)
    end = (count + 0.25) * PERIOD
    times = np.unique(np.round(np.concatenate([ph1_times, bit_times, vin_times, [end]]), 13))
    times = times[times <= end]
    columns = {"time": times, "ph1": pwl(times, ph1_times, ph1_values),
               "vin": pwl(times, vin_times, vin_values)}
    for level in range(15):
        columns[f"v(therm{level + 1})"] = pwl(times, bit_times, bit_values[:, level])
    shifted = ", ".join(f"{comparator} by {value:+g} mV" for comparator, value in RAMP_OFFSETS_MV.items())
    write_record(folder, "ramp.txt",
                 f"input parked at {park:g} V for {PARKED} conversions, then the ramp bench's levels; "
                 f"thresholds on the taps but {shifted}", columns)


if __name__ == "__main__":
    write_sine()
    write_ramp("run_ramp_mid", 1.0)
    write_ramp("run_ramp_low", 0.8195)
