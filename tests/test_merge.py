import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "merge_parallel.py")
CASES = os.path.join(HERE, "cases")


def run(case, tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), str(target)],
                            capture_output=True, text=True)
    return result, target


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X") and "fet" in line:
            fields = line.split()
            params = dict(item.split("=") for item in fields[6:])
            found[fields[0]] = (fields[1:5], {k: float(v) for k, v in params.items()})
    return found


def test_parallel_fingers_become_one_instance(tmp_path):
    result, target = run("extracted_parallel.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(target)
    assert sorted(merged) == ["X0", "X3"]
    nets, params = merged["X0"]
    assert nets == ["A", "G", "B", "VSS"]
    assert params["m"] == 3
    # X1 is flipped, so net A holds 0.1 + 0.4 + 0.2 in all and net B 0.2 + 0.3 + 0.3
    assert params["ad"] == pytest.approx(0.7 / 3, abs=1e-5)
    assert params["as"] == pytest.approx(0.8 / 3, abs=1e-5)
    assert params["pd"] == pytest.approx(7.0 / 3, abs=1e-5)
    assert params["ps"] == pytest.approx(8.0 / 3, abs=1e-5)
    assert params["w"] == pytest.approx(0.42)
    assert merged["X3"][1]["m"] == 1
    assert merged["X3"][1]["w"] == pytest.approx(0.84)


def test_flipped_finger_carries_its_areas_to_the_right_nets(tmp_path):
    result, target = run("extracted_flipped.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(target)
    assert sorted(merged) == ["X0"]
    nets, params = merged["X0"]
    assert nets == ["A", "G", "B", "VSS"]
    assert params["m"] == 2
    assert params["ad"] == pytest.approx(0.5)
    assert params["as"] == pytest.approx(0.1)
    assert params["pd"] == pytest.approx(3.0)
    assert params["ps"] == pytest.approx(1.0)


def test_other_lines_pass_through(tmp_path):
    result, target = run("extracted_parallel.spice", tmp_path)
    text = target.read_text()
    assert "X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=2.6 w=2.6" in text
    assert "C0 A B 1.5e-15" in text
    assert text.index("X3") < text.index(".ends cell")


@pytest.mark.parametrize("case", ["extracted_garbled.spice", "extracted_unclosed.spice", "missing.spice"])
def test_bad_input_fails(case, tmp_path):
    if case == "missing.spice":
        with pytest.raises(subprocess.CalledProcessError):
            subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), str(tmp_path / "x")],
                           check=True, capture_output=True)
        return
    result, target = run(case, tmp_path)
    assert result.returncode != 0
    assert not target.exists()
