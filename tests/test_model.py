# ============================================================================
# test_model.py  real-number model and its parameter extraction
# ============================================================================

import os
import subprocess

import numpy as np
import pytest

from sd2 import bitmean, model_bench, model_records, sndr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model_bench.build_model(str(folder))


def params_file(path, tables=None, **values):
    with open(path, "w") as out:
        out.write("# test parameters\n")
        for key, value in values.items():
            out.write(f"{key} {value}\n")
        for name, rows in (tables or {}).items():
            for vod, gain in rows:
                out.write(f"{name} {vod:.12g} {gain:.12g}\n")
    return str(path)


def run_states(binary, params, folder, samples, dc=0.0, amp=0.0):
    """Bits and the integrator outputs after each clock."""
    bits_path, states_path = os.path.join(folder, "bits.txt"), os.path.join(folder, "states.txt")
    command = ["vvp", "-n", binary, f"+params={params}", f"+out={bits_path}", f"+states={states_path}",
               f"+samples={samples}", f"+dc={dc:.12g}", f"+amp={amp:.12g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0 and "error" not in result.stdout, result.stdout
    return model_bench.read_model_bits(bits_path, samples), np.loadtxt(states_path, ndmin=2)


def falling_gain(peak, corner, count=401, span=1.2):
    """A gain that falls as 1 / (1 + (vod/corner)^2) from its peak at zero output."""
    vod = np.linspace(-span, span, count)
    return list(zip(vod, peak / (1 + (vod / corner) ** 2)))


def reference_loop(dc, samples, a1, a2, b2, vref, table1, table2):
    """The model's loop with the gain and input error at the present output, in numpy."""
    def look_up(table, x):
        vod, gain = (np.array(column) for column in zip(*table))
        error = np.concatenate([[0.0], np.cumsum(0.5 * np.diff(vod) * (1 / gain[:-1] + 1 / gain[1:]))])
        error -= np.interp(0.0, vod, error)
        if x <= vod[0]:
            return gain[0], error[0] + (x - vod[0]) / gain[0]
        if x >= vod[-1]:
            return gain[-1], error[-1] + (x - vod[-1]) / gain[-1]
        return np.interp(x, vod, gain), np.interp(x, vod, error)

    x1 = x2 = 0.0
    bits, states = [], []
    for _ in range(samples):
        bit = 1 if x2 > 0 else 0
        v = vref if bit else -vref
        gain1, error1 = look_up(table1, x1)
        gain2, error2 = look_up(table2, x2)
        d1 = (a1 * (dc - v) - a1 * error1) / (1 + (1 + a1) / gain1)
        d2 = (a2 * x1 - b2 * v - (a2 + b2) * error2) / (1 + (1 + a2 + b2) / gain2)
        x1, x2 = x1 + d1, x2 + d2
        bits.append(bit)
        states.append((x1, x2))
    return np.array(bits), np.array(states)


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


def test_flat_table_matches_constant_gain(binary, tmp_path):
    flat = params_file(tmp_path / "flat.txt", tables={"gain1": [(-1.0, 1000.0), (1.0, 1000.0)],
                                                        "gain2": [(-0.5, 10 ** (57 / 20)), (0.5, 10 ** (57 / 20))]})
    fixed = params_file(tmp_path / "fixed.txt", gain1_db=60, gain2_db=57)
    first_bits, first = run_states(binary, flat, str(tmp_path), 2000, amp=0.3)
    second_bits, second = run_states(binary, fixed, str(tmp_path), 2000, amp=0.3)
    assert np.array_equal(first_bits, second_bits)
    assert np.allclose(first, second, rtol=0, atol=1e-12)


def test_first_step_takes_the_gain_at_zero_output(binary, tmp_path):
    # the gain at zero output lies halfway between the rows, 100
    params = params_file(tmp_path / "p.txt", a1=0.1, a2=0.25, b2=0.05, vref=0.6,
                         tables={"gain1": [(-0.2, 50.0), (0.2, 150.0)], "gain2": [(-0.2, 300.0), (0.2, 100.0)]})
    _, states = run_states(binary, params, str(tmp_path), 1, dc=0.2)
    # the first decision is a zero, so v = -vref
    assert states[0, 0] == pytest.approx(0.1 * 0.8 / (1 + 1.1 / 100), rel=1e-9)
    assert states[0, 1] == pytest.approx(0.05 * 0.6 / (1 + 1.3 / 200), rel=1e-9)


def test_states_follow_the_equations(binary, tmp_path):
    # gains that fall within the outputs that a large DC input drives
    coefficients = {"a1": 1 / 12, "a2": 1 / 4, "b2": 1 / 24, "vref": 0.6}
    table1, table2 = falling_gain(900.0, 0.05), falling_gain(600.0, 0.02)
    params = params_file(tmp_path / "p.txt", tables={"gain1": table1, "gain2": table2}, **coefficients)
    bits, states = run_states(binary, params, str(tmp_path), 300, dc=0.5)
    expected_bits, expected = reference_loop(0.5, 300, table1=table1, table2=table2, **coefficients)
    assert np.array_equal(bits, expected_bits)
    assert np.allclose(states, expected, rtol=0, atol=1e-9)
    assert np.abs(states[:, 0]).max() > 0.05


def test_gain_that_falls_holds_the_output(binary, tmp_path):
    # An input beyond full scale runs a constant-gain integrator away, while
    # a gain that falls to 0.01 past 0.2 V stops it within one step of there.
    steep = [(-1.0, 0.01), (-0.21, 0.01), (-0.2, 1000.0), (0.2, 1000.0), (0.21, 0.01), (1.0, 0.01)]
    held = params_file(tmp_path / "held.txt", tables={"gain1": steep, "gain2": steep})
    free = params_file(tmp_path / "free.txt", gain1_db=60, gain2_db=60)
    _, held_states = run_states(binary, held, str(tmp_path), 400, dc=1.5 * model_bench.VREF)
    _, free_states = run_states(binary, free, str(tmp_path), 400, dc=1.5 * model_bench.VREF)
    step = (4 / 48) * 2.5 * model_bench.VREF
    assert held_states[:, 0].max() < 0.21 + step
    assert free_states[:, 0].max() > 1.0


@pytest.mark.parametrize("case, message", [
    ("model_gain_not_rising.txt", "gain1 table output does not rise"),
    ("model_gain_negative.txt", "gain2 table has gain -0.5"),
    ("model_gain_one_side.txt", "gain1 table does not span zero output"),
    ("model_gain_with_gain_db.txt", "both gain1_db and a gain1 table"),
    ("model_gain_garbled.txt", "unreadable line"),
])
def test_bad_gain_table_fails(binary, tmp_path, case, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.run_model(binary, os.path.join(CASES, case), str(tmp_path / "bits.txt"), 100)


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


def sweep_file(path, vod, gain):
    write_wave(path, np.arange(vod.size), vod, gain)
    return str(path)


def test_gain_table_from_a_known_curve(tmp_path):
    # vod = 1.1 tanh(1000 vid / 1.1), swept past unity gain at both ends; the
    # last point steps back as a collapsing output stage would
    vid = np.linspace(-0.005, 0.005, 801)
    vod = 1.1 * np.tanh(1000 * vid / 1.1)
    gain = 1000 * (1 - (vod / 1.1) ** 2)
    vod[-1], gain[-1] = vod[-2] - 1e-6, -0.2
    table_vod, table_gain = model_bench.gain_table(sweep_file(tmp_path / "gain.txt", vod, gain))
    assert table_vod.size == 800
    assert table_vod[0] == pytest.approx(vod[0])
    assert table_vod[-1] == pytest.approx(vod[-2])
    assert np.interp(0.0, table_vod, table_gain) == pytest.approx(1000, rel=1e-6)
    assert table_gain[0] < 1 and table_gain[-1] < 1


def test_gain_table_short_of_unity_fails(tmp_path):
    vid = np.linspace(-1e-3, 1e-3, 201)
    vod = 1.1 * np.tanh(1000 * vid / 1.1)
    gain = 1000 * (1 - (vod / 1.1) ** 2)
    with pytest.raises(model_bench.BenchError, match="unity gain"):
        model_bench.gain_table(sweep_file(tmp_path / "gain.txt", vod, gain))


def test_gain_table_without_zero_output_fails(tmp_path):
    vod = np.linspace(0.1, 1.0, 50)
    with pytest.raises(model_bench.BenchError, match="does not cross zero"):
        model_bench.gain_table(sweep_file(tmp_path / "gain.txt", vod, np.full(50, 0.5)))


def test_garbled_or_missing_sweep_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match=":3: not a row of numbers"):
        model_bench.gain_table(os.path.join(CASES, "model_sweep_garbled.txt"))
    with pytest.raises(model_bench.BenchError, match="no output of the run"):
        model_bench.gain_table(str(tmp_path / "gain.txt"))


def test_sweep_gain_against_ac_gain():
    vod = np.array([-1.0, 0.0, 1.0])
    model_bench.check_table((vod, np.array([0.5, 1000.0, 0.5])), 60.3, "sd2_ota")
    # half the differential output reads 6 dB low
    with pytest.raises(model_bench.BenchError, match="sd2_ota: the sweep gives 53.98 dB"):
        model_bench.check_table((vod, np.array([0.5, 500.0, 0.5])), 60.0, "sd2_ota")


# ----------------------------------------------------------------------------
# OTA instances in the block decks
# ----------------------------------------------------------------------------

def test_ota_with_a_vcm_pin():
    env = {"SIGNOFF_NETLIST": os.path.join(CASES, "model_ota_pins_vcm.spice")}
    lines = model_bench.ota_lines(env, "sd2_ota", "iota", 6).splitlines()
    assert lines[1].split() == ["XOTA", "inp", "inn", "outp", "outn", "vcm", "iota", "lo", "hi", "hi", "lo",
                                "vdd", "0", "sd2_ota"]
    assert "- v(vcm)'" in lines[4]


def test_ota_with_its_own_common_mode():
    env = {"SIGNOFF_NETLIST": os.path.join(CASES, "model_ota_pins_vcmo.spice")}
    lines = model_bench.ota_lines(env, "sd2_ota2", "iotb", 3).splitlines()
    assert lines[1].split() == ["XOTA", "inp", "inn", "outp", "outn", "iotb", "lo", "hi", "hi", "lo",
                                "vdd", "0", "sd2_ota2"]
    assert "- v(xota.vcmo)'" in lines[4]


def test_ota_with_unknown_pins_fails():
    env = {"SIGNOFF_NETLIST": os.path.join(CASES, "model_ota_pins_unknown.spice")}
    with pytest.raises(model_bench.BenchError, match="itrim"):
        model_bench.ota_lines(env, "sd2_ota", "iota", 6)
    with pytest.raises(model_bench.BenchError, match="no .subckt sd2_ota2"):
        model_bench.ota_lines(env, "sd2_ota2", "iotb", 3)


# ----------------------------------------------------------------------------
# Loop coefficients and agreement window
# ----------------------------------------------------------------------------

def test_capacitor_counts():
    values = model_bench.coefficients()
    assert (values["cs1_units"], values["ci1_units"]) == (4, 48)
    assert values["a1"] == pytest.approx(1 / 12)
    assert values["a2"] == pytest.approx(1 / 4)
    assert values["b2"] == pytest.approx(1 / 24)


def test_agreement_window_is_the_specification_window():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck = model_bench.modulator_deck(env, 0.5)
    assert model_bench.AGREEMENT_WINDOW == 128
    assert ".param nbits=128" in deck
    assert ".param dcin=0.5" in deck


# ----------------------------------------------------------------------------
# Parameter files of the long records
# ----------------------------------------------------------------------------

def test_records_read_the_gain_tables(tmp_path):
    params = params_file(tmp_path / "p.txt", tables={"gain1": [(-1.0, 0.5), (0.0, 900.0), (1.0, 0.4)],
                                                       "gain2": [(-0.5, 0.8), (0.5, 0.7)]}, a1=0.25)
    values, tables = model_records.read_params(params)
    assert values == {"a1": "0.25"}
    assert list(tables["gain1"][1]) == [0.5, 900.0, 0.4]
    lines = model_records.table_lines(tables)
    row = lines.index("   * - +0.0")
    assert lines[row + 1:row + 3] == ["     - 900", "     - 0.75"]
    assert lines[lines.index("   * - +1.0") + 2] == "     - beyond the table"


def test_records_without_tables_fail():
    with pytest.raises(ValueError, match="no gain1 and gain2 tables"):
        model_records.read_params(os.path.join(CASES, "model_params_no_table.txt"))
    with pytest.raises(ValueError, match=":3: not a parameter line"):
        model_records.read_params(os.path.join(CASES, "model_gain_garbled.txt"))


# ----------------------------------------------------------------------------
# model_dc's use of mod_dc's run
# ----------------------------------------------------------------------------

def test_shared_run_is_the_sibling_mod_dc_folder(tmp_path):
    mine = tmp_path / "spec" / "model_dc" / "tt_dcin_0.5"
    other = tmp_path / "spec" / "mod_dc" / "tt_dcin_0.5"
    mine.mkdir(parents=True)
    assert model_bench.shared_run(str(mine)) is None
    other.mkdir(parents=True)
    assert model_bench.shared_run(str(mine)) == str(other)
    elsewhere = tmp_path / "faults" / "model" / "tt"
    elsewhere.mkdir(parents=True)
    assert model_bench.shared_run(str(elsewhere)) is None


def test_shared_run_read_only_once_it_has_ended(tmp_path):
    other = tmp_path / "mod_dc" / "tt_dcin_0.5"
    other.mkdir(parents=True)
    with pytest.raises(model_bench.BenchError, match="had not ended"):
        model_bench.wait_for_shared(str(other), checks=2, step=0)
    (other / "post.log").write_text("error: the run is truncated: 33 rising clock edges\n")
    with pytest.raises(model_bench.BenchError, match="failed"):
        model_bench.wait_for_shared(str(other), checks=2, step=0)
    (other / "post.log").write_text("bitstream: 1010\nmean = 0.000481\nerror = 0.000481\n")
    assert model_bench.wait_for_shared(str(other), checks=2, step=0) == str(other / "bits.txt")


def test_shared_run_that_ngspice_ended_without_a_read_out_fails(tmp_path):
    other = tmp_path / "mod_dc" / "ff_hot_dcin_0.0"
    other.mkdir(parents=True)
    (other / "run.log").write_text(open(os.path.join(CASES, "sine_stopped.log")).read())
    with pytest.raises(model_bench.BenchError, match="without its read-out"):
        model_bench.wait_for_shared(str(other), checks=5, step=0, grace=2)
