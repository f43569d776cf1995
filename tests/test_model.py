# ============================================================================
# test_model.py  real-number model and its parameter extraction
# ============================================================================

import os
import subprocess

import numpy as np
import pytest

from sd2 import bitmean, model_bench, sndr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model_bench.build_model(str(folder))


def params_file(path, **values):
    with open(path, "w") as out:
        out.write("# test parameters\n")
        for key, value in values.items():
            out.write(f"{key} {value}\n")
    return str(path)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def test_dc_input_gives_its_mean(binary, tmp_path):
    params = params_file(tmp_path / "p.txt", gain1_db=60, gain2_db=57)
    for dcin in (-0.5, 0.0, 0.5):
        out = model_bench.run_model(binary, params, str(tmp_path / "bits.txt"), 44 + 128,
                                    dc=model_bench.VREF * dcin)
        bits = model_bench.read_model_bits(out, 44 + 128)[44:]
        assert abs(bitmean.triangular_mean(bits) - dcin) < 0.02


def test_ideal_loop_sndr(binary, tmp_path):
    params = params_file(tmp_path / "p.txt", noise=0)
    out = model_bench.run_model(binary, params, str(tmp_path / "bits.txt"), 65536,
                                amp=model_bench.VREF * 10 ** (-6 / 20))
    figure = sndr.sndr(sndr.read_bits(out), model_bench.FS, model_bench.FIN)
    assert 65 < figure < 80


def test_noise_lowers_sndr(binary, tmp_path):
    amp = model_bench.VREF * 10 ** (-6 / 20)
    quiet = params_file(tmp_path / "quiet.txt", noise=0)
    loud = params_file(tmp_path / "loud.txt", noise=2e-3)
    first = sndr.sndr(sndr.read_bits(model_bench.run_model(binary, quiet, str(tmp_path / "a.txt"), 65536, amp=amp)),
                      model_bench.FS, model_bench.FIN)
    second = sndr.sndr(sndr.read_bits(model_bench.run_model(binary, loud, str(tmp_path / "b.txt"), 65536, amp=amp)),
                       model_bench.FS, model_bench.FIN)
    assert second < first - 3


def test_unknown_parameter_fails(binary, tmp_path):
    params = params_file(tmp_path / "p.txt", gain3_db=60)
    with pytest.raises(model_bench.BenchError, match="unknown parameter"):
        model_bench.run_model(binary, params, str(tmp_path / "bits.txt"), 100)


def test_short_model_output_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("# header\n0\n1\n")
    with pytest.raises(model_bench.BenchError, match="2 bits"):
        model_bench.read_model_bits(str(path), 10)


# ----------------------------------------------------------------------------
# Figures from block waveforms
# ----------------------------------------------------------------------------

def write_wave(path, time, *columns):
    with open(path, "w") as out:
        for index, value in enumerate(time):
            out.write(" ".join(f"{value:.9e} {column[index]:.9e}" for column in columns) + "\n")


def test_settling_figures_from_a_known_response(tmp_path):
    time = np.linspace(0, 80e-9, 8001)
    tau, slew, step = 1e-9, 1e8, -0.2
    start, slewing = 20e-9, abs(step) / slew - tau
    wave = np.zeros_like(time)
    for index, t in enumerate(time):
        elapsed = t - start
        if elapsed <= 0:
            continue
        if elapsed < slewing:
            wave[index] = -slew * elapsed
        else:
            wave[index] = step + slew * tau * np.exp(-(elapsed - slewing) / tau)
    write_wave(tmp_path / "settle.txt", time, wave)
    found_tau, found_rate, size = model_bench.settling_of(str(tmp_path), step)
    assert found_tau == pytest.approx(tau, rel=0.05)
    assert size == pytest.approx(step, rel=1e-3)
    # the 20% to 80% span lies in the slewing part here
    assert found_rate == pytest.approx(slew, rel=0.05)


def test_comparator_threshold_from_decisions(tmp_path):
    period = 1 / model_bench.FS
    steps = [-4e-3, -2e-3, -1e-3, -0.5e-3, 0.5e-3, 1e-3, 2e-3, 4e-3]
    time = np.linspace(0, (len(steps) + 1.5) * period, 20001)
    # q is high for an input above the threshold, here +1.5 mV
    q = np.zeros_like(time)
    for index, value in enumerate(steps, start=1):
        decided = (index + 0.5) * period + 2e-9
        held = (time >= decided) & (time < decided + period)
        q[held] = 1.2 if value > 1.5e-3 else 0.0
    write_wave(tmp_path / "decide.txt", time, q, np.zeros_like(time))
    offset, decisions = model_bench.comparator_offset(str(tmp_path), steps)
    assert decisions == [0, 0, 0, 0, 0, 0, 1, 1]
    assert offset == pytest.approx(-1.5e-3)


def test_capacitor_counts():
    values = model_bench.coefficients()
    assert (values["cs1_units"], values["ci1_units"]) == (4, 24)
    assert values["a2"] == pytest.approx(0.5)
    assert values["b2"] == pytest.approx(2 / 12)
