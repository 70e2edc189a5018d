#!/usr/bin/env python3
"""Code streams of chodroop benches: sampling, code errors, thresholds, DNL and sine-fit SNDR."""

import argparse
import os
import sys

import numpy as np

from chodroop_sndr import SHORTEST, RecordError, sndr_db

VREFN = 0.8
LSB = 0.025
LEVELS = 15
RAMP_START = 0.816875
RAMP_STEP = 0.00125


class DataError(Exception):
    pass


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as handle:
        # ngspice writes no comment, but a known-answer record starts with one naming its writer
        first = 1
        line = handle.readline()
        while line.startswith("#"):
            first += 1
            line = handle.readline()
        header = line.split()
        rows = []
        for number, line in enumerate(handle, start=first + 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise DataError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not header or len(rows) < 2:
        raise DataError(f"{path}: no data")
    data = np.array(rows)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    for name in required:
        if name.lower() not in columns:
            raise DataError(f"{path}: no column {name}")
    time = columns.get("time")
    if time is None or np.any(np.diff(time) < 0):
        raise DataError(f"{path}: time column missing or not increasing")
    return columns


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    at = np.asarray(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise DataError("a sample time lies outside the record")
    return np.interp(at, time, value)


def thermometer_bits(columns, times, vdd):
    """Decisions THERM1..THERM15 at the given times, as a (conversions, 15) array of 0/1."""
    bits = []
    for level in range(1, LEVELS + 1):
        name = f"v(therm{level})"
        if name not in columns:
            raise DataError(f"no column {name}")
        bits.append(sample(columns["time"], columns[name], times) > vdd / 2)
    return np.array(bits, dtype=int).T


def ideal_code(vin):
    code = np.floor((np.asarray(vin) - VREFN) / LSB)
    return np.clip(code, 0, LEVELS).astype(int)


def ideal_bits(codes):
    codes = np.asarray(codes)
    return (np.arange(1, LEVELS + 1)[None, :] <= codes[:, None]).astype(int)


def exact_errors(bits, codes):
    """Conversions whose thermometer differs anywhere from the ideal one."""
    return int(np.count_nonzero(np.any(bits != ideal_bits(codes), axis=1)))


def lsb_errors(bits, codes, tolerance=1):
    """Conversions whose code (count of ones) is more than tolerance codes from the ideal."""
    return int(np.count_nonzero(np.abs(bits.sum(axis=1) - np.asarray(codes)) > tolerance))


def window_centre(time, xp, xn, rise, fall):
    """Current-weighted centre of each evaluation window, as a delay before its closing edge."""
    delays = []
    for start, stop in zip(rise, fall):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4:
            raise DataError("too few points inside an evaluation window")
        t = time[inside]
        current = -np.gradient((xp[inside] + xn[inside]) / 2, t)
        current = np.clip(current, 0, None)
        charge = np.trapezoid(current, t)
        if charge <= 0:
            raise DataError("no discharge inside an evaluation window")
        delays.append(stop - np.trapezoid(current * t, t) / charge)
    return np.array(delays)


def thresholds_from_ramp(levels, bits, step=RAMP_STEP):
    """Thresholds of a rising staircase ramp, by counting each decision's zeros.

    The ramp climbs in equal slow steps wherever a threshold can lie and may take larger steps
    between those segments. A threshold is placed inside the slow segment that holds its
    transition; a transition across a larger step cannot be placed and fails. Counting zeros
    rather than finding the first one keeps a single bubble from moving a threshold by more
    than one step. The ramp must start below every threshold and end above every one."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if len(levels) != len(bits) or len(levels) < 3:
        raise DataError("levels and decisions differ in length or are too short")
    steps = np.diff(levels)
    slow = np.abs(steps - step) <= 0.01 * step
    if np.any(steps <= 0) or np.any(~slow & (steps < step)):
        raise DataError("the ramp is not a rising staircase of slow steps and larger ones")
    if np.any(bits[0] != 0) or np.any(bits[-1] != 1):
        raise DataError("the ramp does not cross every threshold")
    breaks = np.nonzero(~slow)[0]
    starts = np.concatenate([[0], breaks + 1])
    ends = np.concatenate([breaks, [len(levels) - 1]])
    thresholds = []
    for number, column in enumerate(bits.T, start=1):
        first_one = int(np.argmax(column == 1))
        segment = int(np.searchsorted(starts, first_one, side="right")) - 1
        start, end = starts[segment], ends[segment]
        if (column[start] != 0 or column[end] != 1 or np.any(column[:start] != 0)
                or np.any(column[end + 1:] != 1)):
            raise DataError(f"decision {number} changes across a large step of the ramp")
        zeros = np.count_nonzero(column[start:end + 1] == 0)
        thresholds.append(levels[start] + (zeros - 0.5) * step)
    return np.array(thresholds)


def dnl(thresholds, lsb=LSB):
    widths = np.diff(np.asarray(thresholds, dtype=float))
    return widths / lsb - 1


def sine_fit_sndr(codes, cycles, length=None):
    """SNDR in dB of a coherent record by a four-parameter sine fit."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes) if length is None else length
    if count < SHORTEST:
        raise DataError("record too short for a sine fit")
    try:
        return sndr_db(codes[:count], cycles)
    except RecordError as error:
        raise DataError(str(error))


def sine_phase(times, values, frequency):
    """Amplitude, phase and offset of the best-fitting sine of a known frequency."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones(len(times))])
    (a, b, offset), *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(offset)


def effective_delay(times, codes, input_times, input_values, frequency):
    """Delay from the input to the converted codes, and the gain, by fitting one sine to each.

    A constant delay between the input and the instant that the converter really samples is
    latency, not error, so ideal codes are taken that long before each sampling edge."""
    amplitude_in, phase_in, _ = sine_phase(input_times, input_values, frequency)
    amplitude_out, phase_out, _ = sine_phase(times, codes, frequency)
    shift = (phase_in - phase_out) % (2 * np.pi)
    if shift > np.pi:
        shift -= 2 * np.pi
    return shift / (2 * np.pi * frequency), amplitude_out * LSB / amplitude_in


def wrong_decision_distance(bits, vin):
    """Largest distance from its threshold of any decision that differs from an ideal quantiser.

    Zero when every decision is right. A wrong decision far from its threshold points at memory
    or a slow stage; one close to it is the comparator's own offset or noise."""
    vin = np.asarray(vin, dtype=float)
    bits = np.asarray(bits)
    if bits.shape != (len(vin), LEVELS):
        raise DataError("decisions and inputs differ in shape")
    thresholds = VREFN + LSB * np.arange(1, LEVELS + 1)
    ideal = (vin[:, None] > thresholds[None, :]).astype(int)
    wrong = bits != ideal
    if not np.any(wrong):
        return 0.0
    return float(np.max(np.abs(vin[:, None] - thresholds[None, :])[wrong]))


# bench front ends, each reading what its deck wrote in the run folder

def conversion_times(columns, vdd, skip):
    """Sampling edges (falls of PH1) after the first skip conversions."""
    edges = crossings(columns["time"], columns["ph1"], vdd / 2, -1)
    if len(edges) <= skip:
        raise DataError("the record holds no sampling edge after the warm-up")
    return edges[skip:]


def read_times(edges, period):
    """Decisions of the conversion sampled at an edge are read a quarter period after the next one."""
    return edges + 1.25 * period


def run_sine(folder, vdd, fs, cycles, count):
    columns = read_wrdata(os.path.join(folder, "sine.txt"), ["time", "ph1", "vin", "xp4", "xn4"])
    period = 1 / fs
    time = columns["time"]
    rises = crossings(time, columns["ph1"], vdd / 2, +1)
    falls = crossings(time, columns["ph1"], vdd / 2, -1)
    rises = rises[rises < falls[-1]]
    falls = falls[-len(rises):]
    centre = float(np.median(window_centre(time, columns["xp4"], columns["xn4"], rises, falls)[1:]))
    edges = falls[-(count + 1):-1]
    if len(edges) < count:
        raise DataError("fewer conversions than asked for")
    bits = thermometer_bits(columns, read_times(edges, period), vdd)
    frequency = cycles / count / period
    inside = (time >= edges[0] - period) & (time <= edges[-1])
    aperture, gain = effective_delay(edges, bits.sum(axis=1), time[inside], columns["vin"][inside], frequency)
    if not 0 < aperture < period:
        raise DataError(f"effective aperture of {aperture * 1e9:.3f} ns lies outside one period")
    vin = sample(time, columns["vin"], edges - aperture)
    codes = ideal_code(vin)
    offset = sine_phase(time[inside], columns["vin"][inside], frequency)[2]
    scaled = offset + gain * (vin - offset)
    result = {
        "codes": bits.sum(axis=1),
        "ideal": codes,
        "code_errors": lsb_errors(bits, codes),
        "exact_errors": exact_errors(bits, codes),
        "aperture_ns": aperture * 1e9,
        "window_centre_ns": centre * 1e9,
        "window_gain": gain,
        "wrong_decision_max_mv": wrong_decision_distance(bits, scaled) * 1000,
        "sndr_db": sine_fit_sndr(bits.sum(axis=1), cycles),
    }
    return result


def run_staircase(folder, vdd, fs, skip):
    columns = read_wrdata(os.path.join(folder, "staircase.txt"), ["time", "ph1", "vin"])
    period = 1 / fs
    edges = conversion_times(columns, vdd, skip)
    edges = edges[read_times(edges, period) <= columns["time"][-1]]
    bits = thermometer_bits(columns, read_times(edges, period), vdd)
    codes = ideal_code(sample(columns["time"], columns["vin"], edges - 0.25 * period))
    return {"code_errors": exact_errors(bits, codes), "conversions": len(edges)}


def run_ramp(folder, vdd, fs, skip):
    columns = read_wrdata(os.path.join(folder, "ramp.txt"), ["time", "ph1", "vin"])
    period = 1 / fs
    edges = conversion_times(columns, vdd, skip)
    edges = edges[read_times(edges, period) <= columns["time"][-1]]
    levels = sample(columns["time"], columns["vin"], edges - 0.25 * period)
    bits = thermometer_bits(columns, read_times(edges, period), vdd)

    # the code sweep before the ramp parks the input at mid-scale
    start = np.nonzero(levels < RAMP_START + 0.5e-3)[0]
    if len(start) == 0:
        raise DataError("no ramp in the record")
    levels, bits = levels[start[0]:], bits[start[0]:]
    rising = np.nonzero(np.diff(levels) < 0.5 * RAMP_STEP)[0]
    if len(rising):
        levels, bits = levels[:rising[0] + 1], bits[:rising[0] + 1]
    thresholds = thresholds_from_ramp(levels, bits)
    errors = dnl(thresholds)
    result = {"dnl_max_lsb": float(np.max(np.abs(errors))), "conversions": len(edges)}
    for index, value in enumerate(thresholds, start=1):
        result[f"threshold_mv_{index}"] = value * 1000
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sine", "staircase", "ramp"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--fs", type=float, default=float(os.environ.get("SIGNOFF_FS", "nan")))
    parser.add_argument("--skip", type=int, default=2)
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--codes", action="store_true", help="print the code stream, not the figures")
    args = parser.parse_args(argv)
    if not np.isfinite(args.vdd) or not np.isfinite(args.fs):
        print("chodroop_codes: supply or rate not given", file=sys.stderr)
        return 2
    try:
        if args.bench == "sine":
            result = run_sine(args.folder, args.vdd, args.fs, args.cycles, args.count)
        elif args.bench == "staircase":
            result = run_staircase(args.folder, args.vdd, args.fs, args.skip)
        else:
            result = run_ramp(args.folder, args.vdd, args.fs, args.skip)
    except DataError as error:
        print(f"chodroop_codes: {error}", file=sys.stderr)
        return 1
    if args.codes:
        if "codes" not in result:
            print("chodroop_codes: this bench keeps no code stream", file=sys.stderr)
            return 2
        print("conversion code ideal")
        for index, (code, ideal) in enumerate(zip(result["codes"], result["ideal"])):
            print(f"{index:10d} {code:4d} {ideal:5d}")
        print(f"The ideal code is that of the input {result['aperture_ns']:.2f} ns before the sampling "
              "edge, the fitted aperture, so a code one off")
        print("is a decision within a few mV of its threshold. A code more than one off is an error "
              f"({result['code_errors']} here).")
        return 0
    for name, value in result.items():
        if np.ndim(value) == 0:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
