# ============================================================================
# sine.py  sine record of the whole modulator on transistors, and the model's
# ============================================================================
# `make sine`, outside CI. The modulator runs at tt with a -3 dBFS sine on
# bin 9 (the lowest bin whose window lobe clears that of DC) of a 4096-clock
# record after the 16-clock warm-up, the model runs the
# same stimulus with the parameters that its bench takes at tt, and both
# SNDRs come from sd2/sndr.py. signoff writes the deck and the cells from a
# short run of mod_dc; the long run then goes to ngspice directly, because
# signoff stops a run after 30 minutes and this one takes hours.

import argparse
import glob
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from sd2 import bitmean, model_bench
from sd2 import sndr as sndr_measure

CONFIG = "signoff/sd2.toml"
FS = model_bench.FS
VREF = model_bench.VREF
CLOCKS = 4096
BIN = 9
DBFS = -3.0
FIN = BIN * FS / CLOCKS
AMP = 10 ** (DBFS / 20)        # fraction of full scale
SHORT_CLOCKS = 16              # the run that only has signoff write the deck
SUPPLY = 1.2


class SineError(RuntimeError):
    pass


def signoff_sim(bench, at, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", str(out), "-j", "1"]
    for key, value in at.items():
        command += ["--at", f"{key}={value}"]
    done = subprocess.run(command, capture_output=True, text=True)
    (Path(out) / "sim.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


def one_folder(pattern):
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise SineError(f"{len(found)} run folders match {pattern}, one expected")
    return Path(found[0])


def transistor_run(out):
    """The 4096-clock record on transistors; returns the folder of bits.txt and the CPU seconds."""
    short = out / "short"
    short.mkdir(parents=True, exist_ok=True)
    # The short run's bit count is too short for mod_dc's own read-out, so
    # signoff reports it as failed; what is used here is its deck, its
    # cells and a run of that deck that ngspice finished.
    signoff_sim("mod_dc", {"dcin": 0, "nbits": SHORT_CLOCKS, "amp": f"{AMP:.6f}", "fin": f"{FIN:.6f}"}, short)
    folder = one_folder(str(short / "spec" / "mod_dc" / "tt*"))
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    if not (folder / "bits.txt").exists() or "x1_start" not in log or re.search(r"(?im)^error", log):
        raise SineError(f"the short run of mod_dc did not finish; see {folder / 'run.log'}")
    # signoff sets nbits before and after the deck's own line
    deck, count = re.subn(r"(?m)^\.param nbits=.*$", f".param nbits={CLOCKS}", (folder / "run.sp").read_text())
    if count == 0:
        raise SineError(f"{folder / 'run.sp'} has no line .param nbits=")
    long = out / "long"
    long.mkdir(parents=True, exist_ok=True)
    (long / "cells.spice").write_text((folder / "cells.spice").read_text())
    (long / "run.sp").write_text(deck)

    # ngspice out of batch mode, and without norefvalue, prints the simulated
    # time as it goes, which is the only progress a run of hours gives
    init = (short / "spice" / ".spiceinit").read_text()
    (long / "spice").mkdir(exist_ok=True)
    (long / "spice" / ".spiceinit").write_text(re.sub(r"(?m)^set norefvalue\n", "", init))
    env = dict(os.environ, SPICE_USERINIT_DIR=str((long / "spice").resolve()), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(long / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "run.sp"], cwd=long, env=env, stdin=subprocess.DEVNULL,
                               stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (long / "cpu.txt").write_text(f"{cpu:.0f}\n")
    if code != 0:
        raise SineError(f"ngspice stopped with code {code}; see {long / 'run.log'}")
    stopped(long / "run.log")
    return long, cpu


def stopped(log):
    """Out of batch mode ngspice ends with code 0 after a stop, so its log is read."""
    text = Path(log).read_text(errors="replace")
    if re.search(r"Timestep too small|simulation\(s\) aborted", text):
        raise SineError(f"the transient stopped before its end; see {log}")


def transistor_bits(folder):
    waves = bitmean.read_waves(folder / "bits.txt")
    bits, _ = bitmean.sample_bits(waves, SUPPLY, CLOCKS)
    return 2.0 * bits - 1.0


def model_bits(out):
    """The model with the parameters of its own bench at tt, over the same clocks after the release."""
    folder = out / "model"
    folder.mkdir(parents=True, exist_ok=True)
    code, text = signoff_sim("model", {}, folder)
    if code != 0:
        raise SineError(f"the model bench failed; see {folder / 'sim.log'}")
    params = one_folder(str(folder / "spec" / "model" / "tt*")) / "model_params.txt"
    if not params.exists():
        raise SineError(f"the model bench wrote no {params}")
    binary = model_bench.build_model(str(folder))
    skip = round(2e-6 * FS) + bitmean.WARMUP
    path = model_bench.run_model(binary, str(params), str(folder / "sine_bits.txt"), skip + CLOCKS,
                                 amp=VREF * AMP, fin=FIN)
    bits = np.array(model_bench.read_model_bits(path, skip + CLOCKS)[skip:skip + CLOCKS], dtype=float)
    return 2.0 * bits - 1.0


def plot(samples, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    count = samples.size
    window = sndr_measure.blackman_harris(count)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    spectrum /= spectrum.max()
    freq = np.arange(spectrum.size) * FS / count
    fig, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.semilogx(freq[1:], 10 * np.log10(spectrum[1:] + 1e-30), linewidth=0.7)
    axis.axvline(sndr_measure.BAND, color="grey", linewidth=0.7, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dB, signal at 0)")
    axis.set_ylim(-140, 5)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def write_doc(path, run, transistor_sndr, model_sndr, cpu):
    gap = transistor_sndr - model_sndr
    text = f"""===========
Sine record
===========

Generated by ``make sine`` (sd2/sine.py) from the run named below; do not
edit. The whole modulator runs at tt (1.2 V, 27 C) on transistors, OTA1 from
its drawn and extracted layout and every other block from its schematic,
with a {DBFS:.0f} dBFS sine ({AMP:.4f} of full scale) at {FIN:.1f} Hz, bin {BIN} of a
{CLOCKS}-clock record that starts after the release of rst_n and the
{bitmean.WARMUP}-clock warm-up. The model runs the same stimulus with the
parameters of its bench at tt (the ``model`` bench of signoff/sd2.toml) and
the same clocks after the release. Both SNDRs come from sd2/sndr.py (4-term
Blackman-Harris window, {sndr_measure.BAND / 1e3:.1f} kHz band, 32 bins of this record).

Run: {run}.

.. list-table::
   :header-rows: 1

   * - Source
     - SNDR
     - CPU time
   * - transistors (extracted OTA1)
     - {transistor_sndr:.2f} dB
     - {cpu:.0f} s on one core
   * - model
     - {model_sndr:.2f} dB
     - under a minute

The transistor record is {gap:+.2f} dB from the model's.

.. image:: sine_transistors.png
.. image:: sine_model.png
"""
    Path(path).write_text(text)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sd2.sine")
    parser.add_argument("--build", default="build")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--run", required=True, help="name of the run, written into the record")
    parser.add_argument("--reuse", action="store_true",
                        help="take the transistor record already in BUILD/sine/long (bits.txt, cpu.txt)")
    args = parser.parse_args(argv)
    out = Path(args.build) / "sine"
    try:
        if args.reuse:
            long = out / "long"
            cpu_file = long / "cpu.txt"
            if not cpu_file.exists():
                raise SineError(f"--reuse needs {cpu_file}")
            cpu = float(cpu_file.read_text().split()[0])
            stopped(long / "run.log")
        else:
            long, cpu = transistor_run(out)
        on_transistors = transistor_bits(long)
        in_model = model_bits(out)
        transistor_sndr = sndr_measure.sndr(on_transistors, FS, FIN)
        model_sndr = sndr_measure.sndr(in_model, FS, FIN)
    except (SineError, bitmean.BitstreamError, sndr_measure.SndrError, model_bench.BenchError) as error:
        print(f"error: {error}")
        return 1
    print(f"transistor_sndr_db = {transistor_sndr:.3f}")
    print(f"model_sndr_db = {model_sndr:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    doc = Path(args.doc)
    plot(on_transistors, doc / "sine_transistors.png",
         f"transistors, tt, {DBFS:.0f} dBFS: SNDR {transistor_sndr:.1f} dB")
    plot(in_model, doc / "sine_model.png", f"model, tt, {DBFS:.0f} dBFS: SNDR {model_sndr:.1f} dB")
    write_doc(doc / "sine_record.rst", args.run, transistor_sndr, model_sndr, cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
