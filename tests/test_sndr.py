# ============================================================================
# test_sndr.py  in-band SNDR against sines of known noise
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from sd2 import model_bench, sndr

CASES = Path(__file__).parent / "cases"
FS    = 13.8e6
FIN   = 5e3
SINE  = 0.5


def sine(count, frequency=FIN, amplitude=SINE):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / FS)


def band_noise(count, snr_db, seed=1):
    """Gaussian noise whose power from DC to the band edge lies exactly snr_db below the sine."""
    noise = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.abs(np.fft.rfft(noise)) ** 2 / count ** 2
    edge = int(np.floor(sndr.BAND * count / FS))
    in_band = spectrum[0] + 2 * spectrum[1:edge + 1].sum()
    return noise * np.sqrt(SINE ** 2 / 2 / 10 ** (snr_db / 10) / in_band)


def modulator(inputs):
    """Ideal second-order loop in error-feedback form, NTF (1 - z^-1)^2, one-bit quantizer."""
    bits = np.empty_like(inputs)
    last = before = 0.0
    for index, value in enumerate(inputs):
        level = value - 2 * last + before
        bits[index] = 1.0 if level >= 0 else -1.0
        before, last = last, bits[index] - level
    return bits


def write_bits(path, bits, low="0"):
    words = ["1" if bit > 0 else low for bit in bits]
    path.write_text("# modulator output\n" + "\n".join(words) + "\n")
    return path


@pytest.fixture(scope="module")
def bits():
    return modulator(sine(2 ** 16))


# ----------------------------------------------------------------------------
# Band and bins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("snr_db", [50.0, 60.0])
def test_known_snr_is_recovered(snr_db):
    # A long record keeps the scatter of the windowed noise estimate near 0.1 dB.
    count = 2 ** 20
    found = sndr.sndr(sine(count) + band_noise(count, snr_db), FS, FIN)
    assert found == pytest.approx(snr_db, abs=0.5)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_known_snr_at_the_model_record(seed):
    # The 5 kHz input lies 0.26 bins above bin 24 of the model's record, and
    # its lobe leaves -72 dBc in bin 20. A lobe placed one bin high counts
    # that as noise and reads this sine about 2 dB low.
    count, frequency = model_bench.SNDR_SAMPLES, model_bench.FIN
    found = sndr.sndr(sine(count, frequency) + band_noise(count, 70.0, seed), model_bench.FS, frequency)
    assert found == pytest.approx(70.0, abs=0.5)


def test_tone_above_the_band_is_left_out():
    count = 2 ** 16
    clean = sine(count) + band_noise(count, 60.0)
    tone = sine(count, 300e3, SINE / 2)
    assert sndr.sndr(clean + tone, FS, FIN) == pytest.approx(sndr.sndr(clean, FS, FIN), abs=0.05)


def test_tone_inside_the_band_edge_is_counted():
    count = 2 ** 16
    tone = sine(count, 105e3, SINE / 100)
    assert sndr.sndr(sine(count) + tone, FS, FIN) == pytest.approx(40.0, abs=0.1)


def test_ideal_modulator_is_plausible(bits):
    # Linear theory gives about 73 dB at -6 dBFS for a uniform quantization error.
    # The error of this loop has a variance near 0.55 instead of 1/3, which costs about 2 dB.
    assert 65.0 < sndr.sndr(bits, FS, FIN) < 80.0


def test_record_too_short_for_the_input_fails():
    with pytest.raises(sndr.SndrError, match="too short"):
        sndr.sndr(sine(4096), FS, FIN)


def test_input_above_the_band_fails():
    with pytest.raises(sndr.SndrError, match="band edge"):
        sndr.sndr(sine(2 ** 16, 200e3), FS, 200e3)


# ----------------------------------------------------------------------------
# Bitstream files
# ----------------------------------------------------------------------------

def test_file_and_sign_swap_agree(bits, tmp_path):
    direct = sndr.sndr(bits, FS, FIN)
    stored = sndr.read_bits(write_bits(tmp_path / "bits.txt", bits))
    swapped = sndr.read_bits(write_bits(tmp_path / "swapped.txt", -bits, low="-1"))
    assert np.array_equal(stored, bits)
    assert sndr.sndr(swapped, FS, FIN) == pytest.approx(direct, abs=1e-9)


def test_samples_are_taken_from_the_start(bits, tmp_path):
    path = write_bits(tmp_path / "bits.txt", bits)
    assert np.array_equal(sndr.read_bits(path, samples=50000), bits[:50000])


def test_truncated_file_fails(bits, tmp_path):
    with pytest.raises(sndr.SndrError, match="truncated"):
        sndr.read_bits(write_bits(tmp_path / "short.txt", bits[:4000]))
    with pytest.raises(sndr.SndrError, match="truncated"):
        sndr.read_bits(write_bits(tmp_path / "bits.txt", bits), samples=2 ** 17)


def test_empty_file_fails(tmp_path):
    with pytest.raises(sndr.SndrError, match="empty"):
        sndr.read_bits(CASES / "bitstream_empty.txt")
    (tmp_path / "bits.txt").write_text("")
    with pytest.raises(sndr.SndrError, match="empty"):
        sndr.read_bits(tmp_path / "bits.txt")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(sndr.SndrError, match=r":6: not a bit"):
        sndr.read_bits(CASES / "bitstream_garbled.txt")
    (tmp_path / "mixed.txt").write_text("1\n0\n-1\n" * 2000)
    with pytest.raises(sndr.SndrError, match="mixes 0 and -1"):
        sndr.read_bits(tmp_path / "mixed.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(sndr.SndrError, match="no bitstream file"):
        sndr.read_bits(tmp_path / "bits.txt")


# ----------------------------------------------------------------------------
# Peak and command line
# ----------------------------------------------------------------------------

def test_peak_picks_the_best_amplitude(bits, tmp_path):
    count = 2 ** 16
    streams = {
        0.1: sine(count) + band_noise(count, 45.0, seed=2),
        0.5: write_bits(tmp_path / "bits.txt", bits),
        0.9: sine(count) + band_noise(count, 55.0, seed=3),
    }
    best, amplitude = sndr.peak_sndr(streams, FS, FIN)
    assert amplitude == 0.5
    assert best == pytest.approx(sndr.sndr(bits, FS, FIN))


def test_peak_of_nothing_fails():
    with pytest.raises(sndr.SndrError):
        sndr.peak_sndr({}, FS, FIN)


def test_command_prints_the_figure_and_fails_cleanly(bits, tmp_path, capsys):
    path = write_bits(tmp_path / "bits.txt", bits)
    assert sndr.main([str(path), "--fs", "13.8e6", "--fin", "5e3"]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("sndr_db = ")
    assert float(line.split("=")[1]) == pytest.approx(sndr.sndr(bits, FS, FIN), abs=1e-3)
    assert sndr.main([str(CASES / "bitstream_garbled.txt"), "--fs", "13.8e6", "--fin", "5e3"]) == 1
    assert capsys.readouterr().out.startswith("error: ")
    assert sndr.main([str(path), "--fs", "13.8e6", "--fin", "5e3", "--samples", "70000"]) == 1
    assert "truncated" in capsys.readouterr().out
