import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "chodroop_sndr.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import chodroop_sndr as sndr  # noqa: E402

CASES = os.path.join(HERE, "cases")
PHASE = 0.3


def case(name):
    return os.path.join(CASES, name)


def run(cycles, *paths):
    return subprocess.run([sys.executable, SCRIPT, "--cycles", str(cycles), *map(str, paths)],
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}


def projected(codes, cycles):
    """Amplitude, phase, residual RMS and SNDR with the cases' true sine, 7.5 + 8 sin(angle).

    Coherent sampling keeps sin, cos and the offset orthogonal over the record, so the part of
    the quantisation error along the sine adds to the true sine and the rest is the residual."""
    codes = np.asarray(codes, dtype=float)
    angle = 2 * np.pi * cycles * np.arange(len(codes)) / len(codes) + PHASE
    error = codes - 7.5 - 8 * np.sin(angle)
    along = 2 * np.mean(error * np.sin(angle))
    across = 2 * np.mean(error * np.cos(angle))
    amplitude = np.hypot(8 + along, across)
    residual = np.sqrt(np.var(error) - (along ** 2 + across ** 2) / 2)
    return amplitude, PHASE + np.arctan2(across, 8 + along), residual, \
        20 * np.log10(amplitude / np.sqrt(2) / residual)


# known answers

@pytest.mark.parametrize("name, cycles", [("sine_ideal_61.txt", 61), ("sine_ideal_31.txt", 31)])
def test_ideal_quantiser_gives_the_known_answer(name, cycles):
    codes = sndr.read_codes(case(name))
    amplitude, phase, residual, expected = projected(codes, cycles)
    fit = sndr.fit_sine(codes, cycles)

    # The fitted frequency is one more degree of freedom than the projection, which takes out
    # about one part in the record length of the noise power (0.07 dB for 64 codes). A factor
    # of 2 in amplitude is 6 dB, and a sine of the wrong sign is pi away in phase.
    assert fit.amplitude == pytest.approx(amplitude, rel=0.002)
    assert fit.phase == pytest.approx(phase, abs=0.02)
    assert fit.offset == pytest.approx(7.5, abs=0.01)
    assert fit.cycles == pytest.approx(cycles, abs=0.01)
    assert fit.residual_rms <= residual + 1e-9
    assert sndr.sndr_db(codes, cycles) == pytest.approx(expected, abs=0.1)

    # the end codes of a 4-bit full-scale sine hold more than 1/12 LSB squared of error
    assert sndr.sndr_db(codes, cycles) == pytest.approx(6.02 * 4 + 1.76, abs=0.6)


def test_codes_off_lower_the_sndr_by_the_known_amount():
    clean = sndr.read_codes(case("sine_ideal_61.txt"))
    codes = sndr.read_codes(case("sine_codes_off.txt"))
    assert np.count_nonzero(np.asarray(codes) != clean) == 32
    expected = projected(codes, 61)[3]
    assert expected < projected(clean, 61)[3] - 1
    assert sndr.sndr_db(codes, 61) == pytest.approx(expected, abs=0.02)


def test_cycles_are_refined_from_the_nominal_ones():
    # 61.2 cycles fitted from 61, where the three-parameter fit alone gives about 8 dB
    angle = 2 * np.pi * 61.2 * np.arange(1024) / 1024
    codes = np.clip(np.floor(8 + 8 * np.sin(angle)), 0, 15)
    fit = sndr.fit_sine(codes, 61)
    assert fit.cycles == pytest.approx(61.2, abs=0.001)
    assert sndr.sndr_db(codes, 61) == pytest.approx(6.02 * 4 + 1.76, abs=0.6)


# command line

def test_worst_of_two_records_in_either_order():
    ideal, off = case("sine_ideal_61.txt"), case("sine_codes_off.txt")
    forward, backward = run(61, ideal, off), run(61, off, ideal)
    assert forward.returncode == 0, forward.stderr
    assert backward.returncode == 0, backward.stderr
    results = figures(forward.stdout)
    assert figures(backward.stdout) == results
    assert forward.stdout.splitlines()[-1].startswith("sndr_db = ")
    assert results["sndr_db_sine_codes_off"] < results["sndr_db_sine_ideal_61"] - 1
    assert results["sndr_db"] == results["sndr_db_sine_codes_off"]


def test_missing_empty_and_garbled_records_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    comments = tmp_path / "comments.txt"
    comments.write_text("# no codes\n")
    bad = [tmp_path / "none.txt", empty, comments, case("sine_short.txt")]
    bad += [case(f"sine_garbled_{name}.txt") for name in ("fraction", "word", "above", "below")]
    for path in bad:
        result = run(61, case("sine_ideal_61.txt"), path)
        assert result.returncode != 0, path
        assert "sndr_db =" not in result.stdout, path
        assert os.path.basename(path) in result.stderr


def test_a_singular_fit_fails():
    # 32 cycles in 64 codes samples the sine at its zeros
    result = run(32, case("sine_ideal_31.txt"))
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert "singular" in result.stderr
    with pytest.raises(sndr.RecordError):
        sndr.sndr_db(np.full(64, 7), 31)
