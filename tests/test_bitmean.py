# ============================================================================
# test_bitmean.py  bitstream mean against known streams
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from sd2 import bitmean

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2
PERIOD = 72.46e-9
RELEASE = 5e-6


def write_run(path, bits, warmup_bits=None, skew=0.0, edges_after=None):
    """A wrdata file of clk, rst_n and bs: bs takes each bit after a falling edge and holds it to the next one."""
    warmup_bits = [0] * bitmean.WARMUP if warmup_bits is None else warmup_bits
    stream = list(warmup_bits) + list(bits)
    count = len(stream) + 3 if edges_after is None else edges_after
    step = PERIOD / 40
    time = np.arange(0, RELEASE + (count + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD) / PERIOD
    clk = np.where(phase < 0.5, SUPPLY, 0.0)
    rst_n = np.where(time > RELEASE, SUPPLY, 0.0)
    first_rise = np.ceil(RELEASE / PERIOD) * PERIOD
    if first_rise - RELEASE < step:
        first_rise += PERIOD
    bs = np.zeros_like(time)
    for index, bit in enumerate(stream):
        start = first_rise + index * PERIOD - 0.5 * PERIOD + skew
        bs[(time >= start) & (time < start + PERIOD)] = SUPPLY * bit
    lines = [" time v(clk) v(rst_n) v(bs)"]
    lines += [f" {t:.9e} {c:.6e} {r:.6e} {b:.6e}" for t, c, r, b in zip(time, clk, rst_n, bs)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_all_ones_and_all_zeros(tmp_path):
    ones = bitmean.measure(write_run(tmp_path / "bits.txt", [1] * 128), 1.0, SUPPLY)
    assert ones["mean"] == pytest.approx(1.0)
    assert ones["error"] == pytest.approx(0.0, abs=1e-12)
    zeros = bitmean.measure(write_run(tmp_path / "bits.txt", [0] * 128), 0.5, SUPPLY)
    assert zeros["mean"] == pytest.approx(-1.0)
    assert zeros["error"] == pytest.approx(1.5)


def test_triangular_weights_differ_from_a_plain_mean():
    # Ones in the first quarter only: a plain mean gives -0.5, the triangle weighs that quarter at 1/8 of its sum.
    bits = [1] * 32 + [0] * 96
    weights = np.minimum(np.arange(128) + 1, 128 - np.arange(128))
    expected = (2 * weights[:32].sum() - weights.sum()) / weights.sum()
    assert bitmean.triangular_mean(bits) == pytest.approx(expected)
    assert expected == pytest.approx(-0.75, abs=0.01)


def test_window_skips_the_warmup(tmp_path):
    run = write_run(tmp_path / "bits.txt", [1, 0] * 64, warmup_bits=[1] * bitmean.WARMUP)
    found = bitmean.measure(run, 0.0, SUPPLY)
    assert list(found["bits"][:4]) == [1, 0, 1, 0]
    assert abs(found["mean"]) < 0.02


def test_bits_are_taken_at_rising_edges(tmp_path):
    # bs moves a quarter period late, so it still changes between the falling and rising edge.
    run = write_run(tmp_path / "bits.txt", [1, 1, 0, 0] * 32, skew=0.25 * PERIOD)
    found = bitmean.measure(run, 0.0, SUPPLY)
    assert list(found["bits"][:8]) == [1, 1, 0, 0, 1, 1, 0, 0]


def test_error_is_the_distance_either_way(tmp_path):
    run = write_run(tmp_path / "bits.txt", [1] * 96 + [0] * 32)
    mean = bitmean.measure(run, 0.0, SUPPLY)["mean"]
    assert bitmean.measure(run, mean + 0.3, SUPPLY)["error"] == pytest.approx(0.3)
    assert bitmean.measure(run, mean - 0.3, SUPPLY)["error"] == pytest.approx(0.3)


def test_truncated_run_fails(tmp_path):
    run = write_run(tmp_path / "bits.txt", [1] * 128, edges_after=100)
    with pytest.raises(bitmean.BitstreamError, match="truncated"):
        bitmean.measure(run, 0.0, SUPPLY)


def test_empty_file_fails():
    with pytest.raises(bitmean.BitstreamError, match="empty"):
        bitmean.measure(CASES / "bits_empty.txt", 0.0, SUPPLY)


def test_garbled_row_fails():
    with pytest.raises(bitmean.BitstreamError, match="not a row of numbers"):
        bitmean.measure(CASES / "bits_garbled.txt", 0.0, SUPPLY)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bitmean.BitstreamError, match="no waveform file"):
        bitmean.measure(tmp_path / "bits.txt", 0.0, SUPPLY)


def test_half_level_bit_fails(tmp_path):
    run = write_run(tmp_path / "bits.txt", [1] * 128)
    text = run.read_text().replace(f"{SUPPLY:.6e}\n", f"{SUPPLY / 2:.6e}\n")
    run.write_text(text)
    with pytest.raises(bitmean.BitstreamError, match="neither 0 nor 1"):
        bitmean.measure(run, 0.0, SUPPLY)


def test_empty_bitstream_fails():
    with pytest.raises(bitmean.BitstreamError, match="empty"):
        bitmean.triangular_mean([])


def test_command_prints_figures_and_fails_cleanly(tmp_path, capsys):
    write_run(tmp_path / "bits.txt", [1] * 128)
    assert bitmean.main([str(tmp_path), "--dcin", "0.5", "--vdd", str(SUPPLY)]) == 0
    assert "error = 0.500000" in capsys.readouterr().out
    (tmp_path / "bits.txt").write_text("")
    assert bitmean.main([str(tmp_path), "--dcin", "0.5", "--vdd", str(SUPPLY)]) == 1
    assert capsys.readouterr().out.startswith("error: ")
