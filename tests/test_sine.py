# ============================================================================
# test_sine.py  stimulus and read-out of the sine record (make sine)
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from sd2 import bitmean, sine, sndr
from test_sndr import modulator

CASES = Path(__file__).parent / "cases"


def test_input_is_a_coherent_bin_inside_the_band():
    cycles = sine.FIN * sine.CLOCKS / sine.FS
    assert cycles == pytest.approx(sine.BIN)
    assert np.gcd(sine.BIN, sine.CLOCKS) == 1
    assert (sine.BIN + sndr.LOBE) * sine.FS / sine.CLOCKS < sndr.BAND
    assert 20 * np.log10(sine.AMP) == pytest.approx(-3.0)


def test_ideal_loop_on_the_record_reads_its_own_figure():
    # An ideal second-order loop on the same stimulus and record length
    # reads between 60 and 80 dB, and an input whose lobe does not fit under
    # the band edge is refused.
    count = sine.CLOCKS
    stimulus = sine.AMP * np.sin(2 * np.pi * sine.FIN * np.arange(count + 256) / sine.FS)
    bits = modulator(stimulus)[256:]
    found = sndr.sndr(bits, sine.FS, sine.FIN)
    assert 60 < found < 80
    with pytest.raises(sndr.SndrError):
        sndr.sndr(bits, sine.FS, sndr.BAND)


def test_transistor_bits_of_a_truncated_run_fail(tmp_path):
    (tmp_path / "bits.txt").write_text("time v(clk) v(rst_n) v(bs)\n0 0 0 0\n1e-9 1.2 0 0\n")
    with pytest.raises(bitmean.BitstreamError):
        sine.transistor_bits(tmp_path)


def test_a_stopped_transient_fails_though_ngspice_ends_with_code_zero():
    with pytest.raises(sine.SineError):
        sine.stopped(CASES / "sine_stopped.log")
    sine.stopped(CASES / "sine_finished.log")
