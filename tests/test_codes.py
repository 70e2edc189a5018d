import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import chodroop_codes as codes  # noqa: E402

CASES = os.path.join(HERE, "cases")


def load_ramp(name):
    data = np.loadtxt(os.path.join(CASES, name), skiprows=1)
    return data[:, 0], data[:, 1:].astype(int)


# thresholds and DNL

def test_ideal_ramp_thresholds_sit_on_the_taps():
    levels, bits = load_ramp("ramp_ideal.txt")
    thresholds = codes.thresholds_from_ramp(levels, bits)
    expected = 0.8 + 0.025 * np.arange(1, 16)
    assert np.max(np.abs(thresholds - expected)) < 0.00125
    assert np.max(np.abs(codes.dnl(thresholds))) < 0.06


def test_raised_threshold_widens_the_code_below():
    levels, bits = load_ramp("ramp_wide_low.txt")
    thresholds = codes.thresholds_from_ramp(levels, bits)
    errors = codes.dnl(thresholds)
    # threshold 4 is 10 mV high: code 3 is 0.4 LSB wide too wide, code 4 as much too narrow
    assert errors[2] == pytest.approx(0.4, abs=0.06)
    assert errors[3] == pytest.approx(-0.4, abs=0.06)
    assert thresholds[3] - thresholds[2] > 0


def test_worst_dnl_is_found_at_either_end():
    _, bits_low = load_ramp("ramp_wide_low.txt")
    levels, bits_high = load_ramp("ramp_narrow_high.txt")
    low = np.max(np.abs(codes.dnl(codes.thresholds_from_ramp(levels, bits_low))))
    high = np.max(np.abs(codes.dnl(codes.thresholds_from_ramp(levels, bits_high))))
    assert low == pytest.approx(0.4, abs=0.06)
    assert high == pytest.approx(0.3, abs=0.06)


def test_a_bubble_moves_a_threshold_by_one_step_at_most():
    levels, bits = load_ramp("ramp_bubble.txt")
    thresholds = codes.thresholds_from_ramp(levels, bits)
    expected = 0.8 + 0.025 * np.arange(1, 16)
    assert np.max(np.abs(thresholds - expected)) <= 0.00125 * 1.5


def test_a_ramp_that_misses_a_threshold_fails():
    levels, bits = load_ramp("ramp_ideal.txt")
    with pytest.raises(codes.DataError):
        codes.thresholds_from_ramp(levels[:100], bits[:100])
    with pytest.raises(codes.DataError):
        codes.thresholds_from_ramp(levels[::-1], bits[::-1])


def test_windowed_ramp_places_thresholds_inside_their_slow_segments():
    levels, bits = load_ramp("ramp_windowed.txt")
    thresholds = codes.thresholds_from_ramp(levels, bits)
    expected = 0.8 + 0.025 * np.arange(1, 16)
    expected[4] += 0.003
    expected[10] -= 0.006
    assert np.max(np.abs(thresholds - expected)) <= 0.00125 / 2 + 1e-9
    errors = codes.dnl(thresholds)
    assert errors[3] == pytest.approx(0.12, abs=0.05)
    assert errors[4] == pytest.approx(-0.12, abs=0.05)
    assert errors[9] == pytest.approx(-0.24, abs=0.05)


def test_a_transition_across_a_large_step_fails():
    levels, bits = load_ramp("ramp_windowed_outside.txt")
    with pytest.raises(codes.DataError):
        codes.thresholds_from_ramp(levels, bits)


# edges, codes and errors

def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4, 401)
    value = np.where((time > 1) & (time < 3), 1.0, 0.0)
    rising = codes.crossings(time, value, 0.5, +1)
    falling = codes.crossings(time, value, 0.5, -1)
    assert rising == pytest.approx([1.005], abs=0.01)
    assert falling == pytest.approx([2.995], abs=0.01)


def test_ideal_code_and_errors():
    vin = np.array([0.79, 0.8125, 0.99, 1.0125, 1.25])
    assert list(codes.ideal_code(vin)) == [0, 0, 7, 8, 15]
    ideal = codes.ideal_code(vin)
    bits = codes.ideal_bits(ideal)
    assert codes.exact_errors(bits, ideal) == 0
    bits[2, 7] = 1
    assert codes.exact_errors(bits, ideal) == 1
    assert codes.lsb_errors(bits, ideal) == 0
    bits[2, 8:10] = 1
    assert codes.lsb_errors(bits, ideal) == 1


def test_window_centre_of_a_ramp_current():
    # current rising linearly over a 1.6 ns window: its centre is 1/3 of the window before the end
    time = np.linspace(0, 1.6e-9, 801)
    current = time / 1.6e-9
    charge = np.cumsum(current) * (time[1] - time[0])
    xp = 1.8 - charge / charge[-1] * 0.6
    delay = codes.window_centre(time, xp, xp, [0.0], [1.6e-9])
    assert delay[0] == pytest.approx(1.6e-9 / 3, rel=0.02)


def test_sine_fit_of_an_ideal_four_bit_quantiser():
    count, cycles = 1024, 31
    phase = 2 * np.pi * cycles * np.arange(count) / count
    full = codes.ideal_code(1.0 + 0.2 * np.sin(phase))
    half = codes.ideal_code(1.0 + 0.1 * np.sin(phase))
    assert codes.sine_fit_sndr(full, cycles) == pytest.approx(25.8, abs=1.0)
    assert codes.sine_fit_sndr(half, cycles) == pytest.approx(19.8, abs=1.2)


def test_wrong_decision_distance_takes_the_worst_in_either_order():
    thresholds = 0.8 + 0.025 * np.arange(1, 16)
    vin = np.array([thresholds[4] + 0.003, thresholds[9] - 0.007, 1.0])
    bits = codes.ideal_bits(codes.ideal_code(vin))
    assert codes.wrong_decision_distance(bits, vin) == 0.0
    wrong = bits.copy()
    wrong[0, 4] = 0
    wrong[1, 9] = 1
    assert codes.wrong_decision_distance(wrong, vin) == pytest.approx(0.007, abs=1e-6)
    assert codes.wrong_decision_distance(wrong[::-1], vin[::-1]) == pytest.approx(0.007, abs=1e-6)
    only_above = bits.copy()
    only_above[0, 4] = 0
    assert codes.wrong_decision_distance(only_above, vin) == pytest.approx(0.003, abs=1e-6)
    with pytest.raises(codes.DataError):
        codes.wrong_decision_distance(bits[:, :14], vin)


# bench front ends on recorded streams

def copy_case(tmp_path, case, name):
    shutil.copy(os.path.join(CASES, case), tmp_path / name)
    return str(tmp_path)


def test_staircase_counts_clean_and_wrong_conversions(tmp_path):
    clean = codes.run_staircase(copy_case(tmp_path, "staircase_clean.txt", "staircase.txt"), 1.8, 250e6, 2)
    assert clean == {"code_errors": 0, "conversions": 16}
    wrong = codes.run_staircase(copy_case(tmp_path, "staircase_two_wrong.txt", "staircase.txt"), 1.8, 250e6, 2)
    assert wrong["code_errors"] == 2


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(codes.DataError):
        codes.run_staircase(str(tmp_path), 1.8, 250e6, 2)
    with pytest.raises(codes.DataError):
        codes.run_staircase(copy_case(tmp_path, "staircase_garbled.txt", "staircase.txt"), 1.8, 250e6, 2)
    assert codes.main(["staircase", "--folder", str(tmp_path / "none"), "--vdd", "1.8", "--fs", "250e6"]) == 1
    assert codes.main(["staircase", "--folder", str(tmp_path)]) == 2


def test_effective_delay_of_a_late_converter():
    # codes of a converter that samples 0.6 ns before its edges, at 94% gain
    frequency, period = 31 / 64 * 250e6, 4e-9
    edges = np.arange(64) * period + 1e-9
    time = np.linspace(0, 70 * period, 20000)
    vin = 1.0 + 0.2 * np.sin(2 * np.pi * frequency * time)
    sampled = 1.0 + 0.94 * 0.2 * np.sin(2 * np.pi * frequency * (edges - 0.6e-9))
    delay, gain = codes.effective_delay(edges, codes.ideal_code(sampled), time, vin, frequency)
    assert delay == pytest.approx(0.6e-9, abs=0.05e-9)
    assert gain == pytest.approx(0.94, abs=0.05)
    early = 1.0 + 0.2 * np.sin(2 * np.pi * frequency * (edges + 0.6e-9))
    delay, _ = codes.effective_delay(edges, codes.ideal_code(early), time, vin, frequency)
    assert delay == pytest.approx(-0.6e-9, abs=0.05e-9)


# known-answer run folders, written by cases/make_run_cases.py

def test_sine_run_end_to_end():
    # Sampled 0.85 ns before PH1 falls, with judged conversions 2 and 34 two codes up and 11 and
    # 43 one code down. The farthest wrong decision is 39.4 mV from its input; the fitted window
    # gain of 0.977 moves the scaled input 2.1 mV further from it.
    result = codes.run_sine(os.path.join(CASES, "run_sine"), 1.8, 250e6, 31, 64)
    assert result["code_errors"] == 2
    assert result["exact_errors"] == 4
    assert list(np.nonzero(result["codes"] != result["ideal"])[0]) == [2, 11, 34, 43]
    assert list(result["codes"][[2, 11, 34, 43]] - result["ideal"][[2, 11, 34, 43]]) == [2, -1, 2, -1]
    assert result["aperture_ns"] == pytest.approx(0.85, abs=0.01)
    assert result["window_centre_ns"] == pytest.approx(0.8, abs=0.03)
    assert 0.95 < result["window_gain"] < 1.0
    assert result["wrong_decision_max_mv"] == pytest.approx(41.5, abs=0.5)


def test_sine_run_figures_and_code_listing(capsys):
    folder = os.path.join(CASES, "run_sine")
    assert codes.main(["sine", "--folder", folder, "--vdd", "1.8", "--fs", "250e6"]) == 0
    printed = capsys.readouterr().out
    assert "code_errors = 2\n" in printed
    assert "exact_errors = 4\n" in printed
    assert codes.main(["sine", "--codes", "--folder", folder, "--vdd", "1.8", "--fs", "250e6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["conversion", "code", "ideal"]
    assert lines[3].split() == ["2", str(int(lines[3].split()[2]) + 2), lines[3].split()[2]]
    table = [line for line in lines[1:] if line.split() and line.split()[0].isdigit()]
    assert len(table) == 64
    notes = lines[len(table) + 1:]
    assert len(notes) == 2
    assert "0.85 ns before the sampling edge" in notes[0]
    assert notes[1].endswith("A code more than one off is an error (2 here).")


RAMP_KNOWN_MV = 825 + 25 * np.arange(15) + np.array([0, 2.5, 0, 0, 2.5, 0, 0, 0, 0, 0, -6.25, 0, 0, -2.5, 0])


@pytest.mark.parametrize("folder", ["run_ramp_mid", "run_ramp_low"])
def test_ramp_run_end_to_end(folder):
    # thresholds 2 and 5 raised by 2 and 3 mV, 11 and 14 lowered by 6 and 2.2 mV, each read as the
    # middle of the 1.25 mV step that holds it; the low folder parks the input 2.6 mV above the
    # ramp's first level, which must not be taken for its start
    result = codes.run_ramp(os.path.join(CASES, folder), 1.8, 250e6, 2)
    measured = [result[f"threshold_mv_{index}"] for index in range(1, 16)]
    assert measured == pytest.approx(RAMP_KNOWN_MV, abs=1e-6)
    assert result["dnl_max_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert result["conversions"] == 215
