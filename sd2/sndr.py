# ============================================================================
# sndr.py  in-band SNDR of a bitstream under a Blackman-Harris window
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

FS          = 13.8e6
BAND        = 107.8e3
MIN_SAMPLES = 4096

# 4-term Blackman-Harris, main lobe of +-4 bins
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE         = 4

BITS = {"1": 1, "0": -1, "-1": -1}


class SndrError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Bitstream file
# ----------------------------------------------------------------------------

def read_bits(path, samples=None):
    """Bits of a file as -1 and +1, cut to the first samples when a count is given."""
    path = Path(path)
    if not path.exists():
        raise SndrError(f"{path}: no bitstream file")
    if samples is not None and samples < MIN_SAMPLES:
        raise SndrError(f"{samples} samples asked for, at least {MIN_SAMPLES} needed")
    needed = MIN_SAMPLES if samples is None else samples

    bits = []
    low = set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        word = line.strip()
        if not word or word.startswith("#"):
            continue
        if word not in BITS:
            raise SndrError(f"{path}:{number}: not a bit: {line[:60]!r}")
        if word != "1":
            low.add(word)
        bits.append(BITS[word])
    if len(low) > 1:
        raise SndrError(f"{path}: the bitstream mixes 0 and -1 as the low bit")

    if not bits:
        raise SndrError(f"{path}: the bitstream is empty")
    if len(bits) < needed:
        raise SndrError(f"{path}: the bitstream is truncated: {len(bits)} bits, {needed} needed")
    return np.array(bits if samples is None else bits[:samples], dtype=float)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def blackman_harris(count):
    """Periodic 4-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(WINDOW_TERMS))


def band_powers(samples, fs, fin, band=BAND):
    """Signal and noise-plus-distortion power in the band, summed over the bins of the windowed spectrum."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise SndrError("the samples must form one sequence")
    if samples.size < MIN_SAMPLES:
        raise SndrError(f"{samples.size} samples, at least {MIN_SAMPLES} needed")
    if not np.isfinite(samples).all():
        raise SndrError("the samples hold values that are not finite")
    count = samples.size
    power = np.abs(np.fft.rfft(samples * blackman_harris(count))) ** 2

    # bins of the input and the band edge
    step = fs / count
    center = int(round(fin / step))
    edge = min(int(np.floor(band / step)), power.size - 1)
    if center - LOBE <= LOBE:
        raise SndrError(f"the input at {fin:g} Hz is within the window's lobe of DC at a bin of {step:g} Hz, "
                        f"so the record of {count} samples is too short")
    if center + LOBE > edge:
        raise SndrError(f"the input at {fin:g} Hz and its lobe do not fit below the band edge at {band:g} Hz")

    signal = power[center - LOBE:center + LOBE + 1].sum()
    noise = power[LOBE + 1:edge + 1].sum() - signal
    if signal <= 0:
        raise SndrError(f"no signal at {fin:g} Hz")
    if noise <= 0:
        raise SndrError("no noise in the band, so the SNDR is unbounded")
    return signal, noise


def sndr(samples, fs, fin, band=BAND):
    signal, noise = band_powers(samples, fs, fin, band)
    return float(10 * np.log10(signal / noise))


def peak_sndr(streams, fs, fin, band=BAND, samples=None):
    """Largest SNDR over bitstreams keyed by input amplitude, with the amplitude that gave it."""
    if not streams:
        raise SndrError("no bitstreams to compare")
    best = None
    for amplitude, stream in streams.items():
        if isinstance(stream, (str, Path)):
            stream = read_bits(stream, samples)
        found = sndr(stream, fs, fin, band)
        if best is None or found > best[0]:
            best = (found, amplitude)
    return best


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sd2.sndr")
    parser.add_argument("file", help="bitstream, one bit per line as 0/1 or -1/1")
    parser.add_argument("--fs", type=float, required=True, help="clock, Hz")
    parser.add_argument("--fin", type=float, required=True, help="input sine, Hz")
    parser.add_argument("--band", type=float, default=BAND, help=f"band edge, Hz (default {BAND:g})")
    parser.add_argument("--samples", type=int, default=None,
                        help="take exactly this many bits from the start (default all)")
    args = parser.parse_args(argv)
    try:
        found = sndr(read_bits(args.file, args.samples), args.fs, args.fin, args.band)
    except SndrError as error:
        print(f"error: {error}")
        return 1
    print(f"sndr_db = {found:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
