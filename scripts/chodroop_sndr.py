#!/usr/bin/env python3
"""SNDR of chodroop code records by a four-parameter sine fit."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

CODES = 16
SHORTEST = 16


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class SineFit:
    """codes ~ offset + amplitude * sin(2 pi cycles n / len + phase), n = 0, 1, ..."""

    amplitude: float
    phase: float
    offset: float
    cycles: float
    residual_rms: float


def sine_basis(cycles, count):
    angle = 2 * np.pi * cycles * np.arange(count) / count
    return np.column_stack([np.sin(angle), np.cos(angle), np.ones(count)])


def fit_sine(codes, cycles):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < SHORTEST:
        raise RecordError(f"a sine fit needs a record of at least {SHORTEST} codes")
    if not np.all(np.isfinite(codes)):
        raise RecordError("the record holds a value that is not finite")
    count = len(codes)

    # three-parameter fit at the nominal frequency
    basis = sine_basis(cycles, count)
    start, _, rank, _ = np.linalg.lstsq(basis, codes, rcond=None)
    if rank < 3:
        raise RecordError(f"singular fit at {cycles} cycles in {count} codes")

    # four-parameter fit, frequency refined with the rest
    position = 2 * np.pi * np.arange(count) / count

    def residual(parameters):
        return sine_basis(parameters[3], count) @ parameters[:3] - codes

    def jacobian(parameters):
        columns = sine_basis(parameters[3], count)
        slope = position * (parameters[0] * columns[:, 1] - parameters[1] * columns[:, 0])
        return np.column_stack([columns, slope])

    result = least_squares(residual, np.append(start, cycles), jac=jacobian, method="lm")
    sine, cosine, offset, fitted = result.x
    error = residual(result.x)
    if not result.success or not np.all(np.isfinite(result.x)) or not np.all(np.isfinite(error)):
        raise RecordError(f"the four-parameter fit failed: {result.message}")

    # a record of a clean tone keeps the fit within a fraction of a cycle of the nominal one
    if abs(fitted - cycles) > 0.5:
        raise RecordError(f"the fit moved from {cycles} to {fitted:.3f} cycles")
    return SineFit(amplitude=float(np.hypot(sine, cosine)), phase=float(np.arctan2(cosine, sine)),
                   offset=float(offset), cycles=float(fitted),
                   residual_rms=float(np.sqrt(np.mean(error ** 2))))


def sndr_db(codes, cycles):
    fit = fit_sine(codes, cycles)
    if fit.residual_rms <= 0:
        raise RecordError("zero residual: the record is not a quantised sine")
    return float(20 * np.log10(fit.amplitude / np.sqrt(2) / fit.residual_rms))


def read_codes(path):
    """Codes of one record, whitespace-separated, with # comment lines."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if line.lstrip().startswith("#"):
                continue
            for field in line.split():
                try:
                    code = int(field)
                except ValueError:
                    code = -1
                if not 0 <= code < CODES:
                    raise RecordError(f"{path}:{number}: {field!r} is not a code 0 to {CODES - 1}")
                codes.append(code)
    if not codes:
        raise RecordError(f"{path}: no codes")
    if len(codes) < SHORTEST:
        raise RecordError(f"{path}: {len(codes)} codes, a sine fit needs at least {SHORTEST}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in each record")
    parser.add_argument("files", nargs="+", help="code records, one code a line")
    args = parser.parse_args(argv)

    # every record is fitted before anything is printed, so a failure leaves no partial result
    results = {}
    try:
        for path in args.files:
            stem = os.path.splitext(os.path.basename(path))[0]
            if stem in results:
                raise RecordError(f"{path}: a second record named {stem}")
            results[stem] = sndr_db(read_codes(path), args.cycles)
    except RecordError as error:
        print(f"chodroop_sndr: {error}", file=sys.stderr)
        return 1

    for stem, value in results.items():
        print(f"sndr_db_{stem} = {value:.6g}")
    print(f"sndr_db = {min(results.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
