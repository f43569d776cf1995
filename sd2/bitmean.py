# ============================================================================
# bitmean.py  triangular-weighted bitstream mean of a transistor run
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

WARMUP = 16
WINDOW = 128
LOGIC_MARGIN = 0.2


class BitstreamError(ValueError):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BitstreamError(f"{path}: no waveform file")
    lines = path.read_text().split("\n")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise BitstreamError(f"{path}: the waveform file is empty")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BitstreamError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != len(names):
            raise BitstreamError(f"{path}:{number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0):
        raise BitstreamError(f"{path}: time does not rise from row to row")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(waves, name):
    for key, values in waves.items():
        if key == name or key == f"v({name})":
            return values
    raise BitstreamError(f"the waveform file has no column {name}")


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    turns = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = turns, turns + 1
    share = (level - wave[before]) / (wave[after] - wave[before])
    return time[before] + share * (time[after] - time[before])


def sample_bits(waves, supply, window=WINDOW):
    """The bits of bs at the rising clock edges after rst_n is released: warm-up first, then the window."""
    time = column(waves, "time")
    half = supply / 2
    release = crossings(time, column(waves, "rst_n"), half)
    if release.size == 0:
        raise BitstreamError("rst_n is never released")
    edges = crossings(time, column(waves, "clk"), half)
    edges = edges[edges > release[0]]
    if edges.size < WARMUP + window:
        raise BitstreamError(f"the run is truncated: {edges.size} rising clock edges after the release, "
                             f"{WARMUP + window} needed")
    edges = edges[WARMUP:WARMUP + window]
    levels = np.interp(edges, time, column(waves, "bs"))
    unsure = (levels > LOGIC_MARGIN * supply) & (levels < (1 - LOGIC_MARGIN) * supply)
    if unsure.any():
        first = int(np.flatnonzero(unsure)[0])
        raise BitstreamError(f"bs is {levels[first]:.3f} V at clock {WARMUP + first}, neither 0 nor 1")
    return (levels > half).astype(int), edges


def triangular_mean(bits):
    """Mean of the bits as +1 and -1, under a triangular window normalized to a sum of one."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise BitstreamError("the bitstream is empty")
    if not np.isin(bits, (0, 1)).all():
        raise BitstreamError("the bitstream holds values other than 0 and 1")
    count = bits.size
    index = np.arange(count)
    weights = np.minimum(index + 1, count - index).astype(float)
    return float(np.dot(weights / weights.sum(), 2 * bits - 1))


def measure(path, dcin, supply):
    bits, edges = sample_bits(read_waves(path), supply)
    mean = triangular_mean(bits)
    return {"mean": mean, "error": abs(mean - dcin), "bits": bits, "edges": edges}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sd2.bitmean")
    parser.add_argument("folder", help="run folder holding bits.txt")
    parser.add_argument("--dcin", type=float, default=None, help="DC input as a fraction of full scale")
    parser.add_argument("--vdd", type=float, default=None, help="supply, volts")
    args = parser.parse_args(argv)
    try:
        dcin = args.dcin if args.dcin is not None else float(os.environ["SIGNOFF_DCIN"])
        supply = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: DC input and supply are needed (--dcin, --vdd or SIGNOFF_DCIN, SIGNOFF_VDD): {error}")
        return 2
    try:
        found = measure(Path(args.folder) / "bits.txt", dcin, supply)
    except BitstreamError as error:
        print(f"error: {error}")
        return 1
    print("bitstream: " + "".join(map(str, found["bits"])))
    print(f"mean = {found['mean']:.6f}")
    print(f"error = {found['error']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
