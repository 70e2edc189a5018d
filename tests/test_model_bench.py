import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import agreement  # noqa: E402
import model  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_ramp_thresholds_known_answer():
    errors = agreement.ramp_thresholds(case("model_ramp_known.txt"))
    expected = [2.5 if k % 2 else -1.5 for k in range(1, 16)]
    assert errors == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", ["model_ramp_falling.txt", "model_ramp_garbled.txt", "model_ramp_descending.txt"])
def test_ramp_thresholds_refuses_bad_records(name):
    with pytest.raises(model.BenchError):
        agreement.ramp_thresholds(case(name))


def test_ramp_thresholds_refuses_an_empty_record():
    with pytest.raises(model.BenchError):
        agreement.ramp_thresholds("")


def test_worst_error_in_both_orders():
    modelled = [0.0] * 15
    transistor = [0.5] * 15
    transistor[6] = -4.0
    assert agreement.worst_error_lsb(modelled, transistor) == pytest.approx(4.0 / 25)
    assert agreement.worst_error_lsb(transistor, modelled) == pytest.approx(4.0 / 25)
    with pytest.raises(model.BenchError):
        agreement.worst_error_lsb(modelled[:14], transistor)


def test_summary_takes_the_worst_draw_in_both_orders():
    assert model.summary([25.1, 24.2, 25.9], [300, 410, 280]) == (24.2, 410)
    assert model.summary([25.9, 24.2, 25.1], [280, 410, 300]) == (24.2, 410)
    with pytest.raises(model.BenchError):
        model.summary([], [])


def test_pair_sigma_known_answer():
    # two devices of 7 um by 0.35 um at 5.456 mV um each
    assert model.pair_sigma(5.456, 7, 0.35) == pytest.approx(math.sqrt(2) * 5.456 / math.sqrt(2.45))
    assert model.pair_sigma(5.456, 7, 0.35) == pytest.approx(4.9296, abs=1e-3)


def test_devices_of_one_cell():
    path = os.path.join(CASES, "model_netlist.spice")
    pre1 = model.subckt_devices(path, "chodroop_pre1")
    assert pre1["XMIN"] == (7.0, 0.35, 1.0)
    assert pre1["XM5A"] == (0.42, 0.5, 32.0)
    assert "XM1" not in pre1
    assert model.subckt_devices(path, "chodroop_pre2")["XM1"] == (3.5, 0.5, 1.0)
    with pytest.raises(model.BenchError):
        model.subckt_devices(path, "chodroop_latch")


def test_figures_reads_only_name_value_lines():
    text = "a1 = 4.5\nnoise_mv = 0.43\nm_tf                =  1.0e-08\ntext = word\nstep = nan\n"
    found = model.figures(text)
    assert found["a1"] == 4.5 and found["noise_mv"] == 0.43
    assert "m_tf" not in found and "text" not in found


def test_calbench_fails_without_its_sources(tmp_path):
    import subprocess

    script = os.path.join(HERE, "..", "benches", "calbench.py")
    result = subprocess.run([sys.executable, script], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
