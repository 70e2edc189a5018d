import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "pair_balance.py")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import pair_balance  # noqa: E402


def run(case, nets="pair_nets.txt", report=None):
    command = [sys.executable, SCRIPT, os.path.join(CASES, case), os.path.join(CASES, nets)]
    if report:
        command += ["--report", str(report)]
    return subprocess.run(command, capture_output=True, text=True)


def failures(result):
    return [line for line in result.stdout.splitlines() if line.startswith("FAIL")]


# pairs

def test_balanced_pair_passes_with_mixed_case_names(tmp_path):
    report = tmp_path / "report.txt"
    result = run("pair_balanced.spice", report=report)
    assert result.returncode == 0, result.stdout + result.stderr
    assert failures(result) == []
    assert report.read_text() == result.stdout
    assert "AP/AN: 17.00 and 16.75 fF (1.5%), worst coupling difference 0.15 fF (TAIL)" in result.stdout


@pytest.mark.parametrize("case, line", [
    ("pair_heavy_first.spice", "FAIL pair AP/AN: AP to CLK 1.25 fF, AN to CLK 1.00 fF"),
    ("pair_heavy_second.spice", "FAIL pair AP/AN: AP to CLK 1.00 fF, AN to CLK 1.25 fF"),
    ("pair_mirror_broken.spice", "FAIL pair AP/AN: AP to OP 2.00 fF, AN to ON 2.30 fF"),
    ("pair_total_first.spice", "FAIL pair AP/AN: total wiring 17.00 against 16.58 fF, 2.5% apart"),
    ("pair_total_second.spice", "FAIL pair AP/AN: total wiring 16.58 against 17.00 fF, 2.5% apart"),
])
def test_imbalance_fails_in_either_order(case, line):
    result = run(case)
    assert result.returncode == 1
    found = failures(result)
    assert len(found) == 1
    assert found[0].startswith(line)


def test_coupling_between_the_two_members_is_not_an_imbalance():
    nets, capacitance = pair_balance.read_extraction(os.path.join(CASES, "pair_balanced.spice"))
    pairs = [("OP", "ON")]
    switching = [("OP", "core", 1.0), ("ON", "core", 1.0)]
    capacitance[("on", "op")] = 5e-15
    found, _ = pair_balance.check(nets, capacitance, pairs, switching)
    assert found == []


# grouped report

def test_switched_wiring_by_group():
    nets, capacitance = pair_balance.read_extraction(os.path.join(CASES, "pair_balanced.spice"))
    pairs, switching = pair_balance.read_net_list(os.path.join(CASES, "pair_nets.txt"))
    groups = pair_balance.switched_wiring(pair_balance.net_totals(capacitance), switching)
    assert list(groups) == ["clocks", "core"]
    # CLK: 1.0 + 1.0 + 5 fF at 1.8 V; TAIL 3.15 fF at 0.5 V, OP and ON 7.5 fF each at 1 V
    count, farads, joules = groups["clocks"]
    assert count == 1
    assert farads == pytest.approx(7.0e-15)
    assert joules == pytest.approx(7.0e-15 * 1.8 * 1.8)
    count, farads, joules = groups["core"]
    assert count == 3
    assert farads == pytest.approx(18.15e-15)
    assert joules == pytest.approx((3.15 * 0.5 + 15.0) * 1.8 * 1e-15)
    result = run("pair_balanced.spice")
    total = [line for line in result.stdout.splitlines() if line.strip().startswith("total")]
    assert total[0].split() == ["total", "4", "nets", "25.2", "fF", "52.5", "fJ", "a", "conversion"]


# bad inputs

@pytest.mark.parametrize("case, nets, message", [
    ("pair_missing.spice", "pair_nets.txt", "not in the extraction: TAIL"),
    ("pair_garbled.spice", "pair_nets.txt", "not a capacitance"),
    ("pair_balanced.spice", "pair_nets_garbled.txt", "expected 'pair A B'"),
    ("extracted_unclosed.spice", "pair_nets.txt", "without .ends"),
    ("pair_none.spice", "pair_nets.txt", "No such file"),
])
def test_missing_or_garbled_input_fails(case, nets, message, tmp_path):
    report = tmp_path / "report.txt"
    result = run(case, nets, report)
    assert result.returncode == 1
    assert message in result.stderr
    assert message in report.read_text()


def test_values_with_spice_suffixes():
    assert pair_balance.spice_value("2.1e-15") == pytest.approx(2.1e-15)
    assert pair_balance.spice_value("2.1f") == pytest.approx(2.1e-15)
    assert pair_balance.spice_value("0.5p") == pytest.approx(0.5e-12)
    with pytest.raises(ValueError):
        pair_balance.spice_value("2.1x")


def test_slice_net_list_reads():
    pairs, switching = pair_balance.read_net_list(os.path.join(HERE, "..", "layout", "chodroop_slice_nets.txt"))
    assert ("XP", "XN") in pairs
    groups = {}
    for net, group, swing in switching:
        groups[group] = groups.get(group, 0) + 1
    assert groups == {"phase lines": 6, "P1's local clocks": 5, "P1's core": 8, "direct P2": 6,
                      "interpolating P2": 7, "direct latch": 9, "interpolating latch": 9, "trim drains": 2}
