# ============================================================================
# model_bench.py  model parameters from block runs, SNDR and agreement
# ============================================================================
"""Benches of the real-number model.

    python3 -m sd2.model_bench sndr     peak SNDR of the model at the corner
    python3 -m sd2.model_bench dc       model against transistors at one DC input

Both run under signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_TEMP and, for dc, SIGNOFF_DCIN.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from sd2 import bitmean, sndr as sndr_measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FS = 13.8e6
OSR = 64
FIN = 5.0e3
VREF = 0.6
BOLTZMANN = 1.380649e-23
AMPLITUDES_DBFS = [-20.0, -15.0, -10.0, -6.0, -4.0, -3.0, -2.0, -1.0]
AGREEMENT_WINDOW = bitmean.WINDOW
# model_dc reads the bitstream of mod_dc's run at the same corner and input
# where signoff has one in the sibling folder; it checks for the end of that
# run this many times, this many seconds apart
SHARED_CHECKS = 360
SHARED_GRACE  = 30             # checks after ngspice has ended
SHARED_STEP_S = 10
SNDR_SAMPLES = 65536
SEED = 1

# OTA gain sweep, differential set point (V)
SWEEP_START = -1.5
SWEEP_STOP = 1.5
SWEEP_STEP = 0.005
TABLE_ROWS = 1024


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Environment and runs
# ----------------------------------------------------------------------------

def environment(*names):
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; this bench runs under signoff")
        values[name] = value
    return values


def run_ngspice(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = open(log).read()
    if code != 0 or re.search(r"(?i)timestep too small|simulation\(s\) aborted|error", text):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {name}.sp (exit {code}):\n{tail}")
    return text


def printed(text, name):
    """The last value printed as 'name = number' in an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise BenchError(f"no value of {name} in the run's output")
    return float(found[-1])


def head(env, title):
    return (f"{title}\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n")


# ----------------------------------------------------------------------------
# Capacitor counts of the integrators
# ----------------------------------------------------------------------------

def units(circuit, prefix):
    text = open(os.path.join(ROOT, "circuits", circuit)).read()
    count = len(re.findall(rf"^{prefix}_\d+\s", text, re.M))
    if count == 0:
        raise BenchError(f"no {prefix}_* capacitors in circuits/{circuit}")
    return count


def coefficients():
    cs1, ci1 = units("sd2_int1.sp", "XCS1P"), units("sd2_int1.sp", "XCI1P")
    cs2, cd2, ci2 = units("sd2_int2.sp", "XCS2P"), units("sd2_int2.sp", "XCD2P"), units("sd2_int2.sp", "XCI2P")
    return {"cs1_units": cs1, "ci1_units": ci1, "cs2_units": cs2, "cd2_units": cd2, "ci2_units": ci2,
            "a1": cs1 / ci1, "a2": cs2 / ci2, "b2": cd2 / ci2}


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

SUPPLY = """
VDD   vdd    0      {vdd}
VCM   vcm_s  0      0.6
VCMI  vcmi_s 0      0.75
RVCM  vcm_s  vcm    100
RVCMI vcmi_s vcmi   100
VHI   hi_s   0      {vdd}
VLO   lo_s   0      0
RHI   hi_s   hi     50
RLO   lo_s   lo     50
XBIAS iota   iotb   vdd    0      sd2_bias
"""


PINS = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "vcm": "vcm",
        "p1": "lo", "p1b": "hi", "p2": "hi", "p2b": "lo", "vdd": "vdd", "vss": "0"}


def ota_pins(netlist, cell):
    """Pin names of an OTA as the simulated netlist declares them."""
    text = open(netlist).read()
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*(?:\n\+[^\n]*)*)", text)
    if not found:
        raise BenchError(f"{netlist} holds no .subckt {cell}")
    pins = found.group(1).replace("\n+", " ").lower().split()
    known = set(PINS) | {"ibias"}
    needed = known - {"vcm"}
    if not set(pins) <= known or not needed <= set(pins) or len(set(pins)) != len(pins):
        raise BenchError(f"{cell} has pins {' '.join(pins)}; the model bench drives {' '.join(sorted(needed))} "
                         "and, where there is one, vcm")
    return pins


def ota_lines(env, cell, bias, load_units):
    # The CMFB is clocked, so with static phases its node is held at its DC
    # value by a fixture that is a short at DC and open in the analysis band.
    # An OTA without a vcm pin sets its output common mode from its own vcmo.
    pins = ota_pins(env["SIGNOFF_NETLIST"], cell)
    nets = [bias if pin == "ibias" else PINS[pin] for pin in pins]
    level = "v(vcm)" if "vcm" in pins else "v(xota.vcmo)"
    return f"""
XOTA  {" ".join(f"{net:<6}" for net in nets)} {cell}
XCLP  outp   vcm    cap_cmim w=7u l=7u m={load_units}
XCLN  outn   vcm    cap_cmim w=7u l=7u m={load_units}
ECM   cmfx   0      vol='v(xota.vbr) + (v(outp) + v(outn))/2 - {level}'
LCM   cmfx   xota.cmfb 1e9
"""


def ota_deck(env, cell, bias, other, load_units, noise):
    """DC gain and (for OTA1) input noise of an OTA on its own."""
    control = """
.control
op
ac lin 1 10 10
let gain_db = db(mag(v(outp) - v(outn)))
print gain_db
"""
    if noise:
        control += """noise v(outp,outn) VIN dec 40 500 107.8k
let vn_band = inoise_total
print vn_band
"""
    control += "quit\n.endc\n.end\n"
    return (head(env, f"* {cell} DC gain and noise") + SUPPLY + f"""
XDIODE {other} {other} 0 0 sg13_lv_nmos w=2u l=0.13u m=4
VIN   inp_s  vcmi   dc 0 ac 1
RINP  inp_s  inp    100
RINN  vcmi   inn    100
""" + ota_lines(env, cell, bias, load_units) + control)


def sweep_deck(env, cell, bias, other, load_units, table):
    """Differential gain of an OTA against its differential output."""
    # The servo sets vid to vset - vod, so vod follows vset while the OTA
    # has gain, and vid takes up the rest where it has none.
    return (head(env, f"* {cell} gain against output") + SUPPLY + f"""
XDIODE {other} {other} 0 0 sg13_lv_nmos w=2u l=0.13u m=4
VSET  set    0      0
EIP   inp    vcmi   vol='(v(set) - v(outp) + v(outn))/2'
EIN   inn    vcmi   vol='-(v(set) - v(outp) + v(outn))/2'
""" + ota_lines(env, cell, bias, load_units) + f"""
.control
option reltol=1e-6 vntol=1e-9
dc vset {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let gain = deriv(vod)/deriv(vid)
wrdata {table} vod gain
quit
.endc
.end
""")


def settle_deck(env, cell, bias, other, cs_units, ci_units, step):
    """Output of an OTA in its integrator after a charge step through Cs."""
    return (head(env, f"* {cell} settling after a {step} V step") + SUPPLY + f"""
XDIODE {other} {other} 0 0 sg13_lv_nmos w=2u l=0.13u m=4
VSP   sp_s   vcm    pwl(0 0 20n 0 20.1n {step / 2})
VSN   sn_s   vcm    pwl(0 0 20n 0 20.1n {-step / 2})
RSP   sp_s   sp     100
RSN   sn_s   sn     100
XCSP  sp     inn    cap_cmim w=7u l=7u m={cs_units}
XCSN  sn     inp    cap_cmim w=7u l=7u m={cs_units}
XCIP  outp   inn    cap_cmim w=7u l=7u m={ci_units}
XCIN  outn   inp    cap_cmim w=7u l=7u m={ci_units}
* the summing nodes' DC level, through a resistance far above the step's
RDP   inp    vcmi   1g
RDN   inn    vcmi   1g
""" + ota_lines(env, cell, bias, 2) + """
.tran 0.05n 80n
.options reltol=1e-4 method=gear
.control
run
wrdata settle.txt v(outp)-v(outn)
quit
.endc
.end
""")


def comparator_deck(env):
    """Decisions on a staircase of small inputs, one a clock."""
    period = 1 / FS
    steps = [-4e-3, -2e-3, -1e-3, -0.5e-3, 0.5e-3, 1e-3, 2e-3, 4e-3]
    # the first latch edge is a warm-up and is not counted
    points = ["0 0"]
    held = 0.0
    for index, value in enumerate([10e-3] + steps):
        start = (index + 0.25) * period
        points.append(f"{start:.6e} {held / 2:.6e} {start + 1e-9:.6e} {value / 2:.6e}")
        held = value
    wave = " ".join(points)
    return (head(env, "* sd2_comparator offset from a staircase") + f"""
VDD   vdd    0      {{vdd}}
VLAT  lats   0      pulse(0 {{vdd}} {period / 2:.6e} 0.5n 0.5n {period / 2 - 0.5e-9:.6e} {period:.6e})
RLAT  lats   lat    50
XWLAT lat    0      cparasitic c=10f
VCM   cm     0      0.6
EINP  insp   cm     vol='v(half)'
EINN  insn   cm     vol='-v(half)'
VHALF half   0      pwl({wave})
RINP  insp   inp    100
RINN  insn   inn    100
XWINP inp    0      cparasitic c=20f
XWINN inn    0      cparasitic c=20f
XCMP  inp    inn    lat    q      qb     vdd    0      sd2_comparator
XWQ   q      0      cparasitic c=10f
.ic v(q)=0
.tran 20p {(len(steps) + 1) * period + period / 2:.6e} 0 0.2n
.control
run
wrdata decide.txt v(q) v(lat)
quit
.endc
.end
""", steps)


def unit_cap_deck(env):
    return head(env, "* cap_cmim unit value") + """
VAC   top    0      dc 0 ac 1
XCU   top    0      cap_cmim w=7u l=7u
.control
ac lin 1 1meg 1meg
let cu = mag(i(VAC))/(2*3.14159265358979*1e6)
print cu
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures from the block runs
# ----------------------------------------------------------------------------

def read_columns(path, count):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no output of the run")
    rows = []
    for number, line in enumerate(open(path), start=1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        try:
            row = [float(value) for value in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers") from None
        # wrdata writes a scale column before each vector
        if len(row) != 2 * count:
            raise BenchError(f"{path}:{number}: {len(row)} columns, {2 * count} expected")
        rows.append(row)
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 3:
        raise BenchError(f"{path} holds no waveform")
    return [data[:, 2 * index + 1] for index in range(count)], data[:, 0]


def gain_table(path):
    """Rows of (vod, gain) around zero output, while vod rises and the gain is positive."""
    (vod, gain), _ = read_columns(path, 2)
    if not (np.isfinite(vod).all() and np.isfinite(gain).all()):
        raise BenchError(f"{path} holds values that are not finite")
    center = int(np.argmin(np.abs(vod)))
    if gain[center] <= 0:
        raise BenchError(f"{path}: the gain at zero output is {gain[center]:.4g}")
    low = center
    while low > 0 and vod[low - 1] < vod[low] and gain[low - 1] > 0:
        low -= 1
    high = center
    while high < vod.size - 1 and vod[high + 1] > vod[high] and gain[high + 1] > 0:
        high += 1
    vod, gain = vod[low:high + 1], gain[low:high + 1]

    # The model holds the end rows' gain beyond the table, so both ends must
    # reach where the output no longer follows the input.
    if vod[0] >= 0 or vod[-1] <= 0:
        raise BenchError(f"{path}: the output does not cross zero")
    for end in (0, -1):
        if gain[end] >= 1:
            raise BenchError(f"{path}: the sweep ends at {vod[end]:.4g} V with a gain of {gain[end]:.4g}; "
                             "it must reach unity gain at both ends")
    if vod.size > TABLE_ROWS:
        raise BenchError(f"{path}: {vod.size} rows, the model takes {TABLE_ROWS}")
    return vod, gain


def settling_of(folder, step_out):
    (wave,), time = read_columns(os.path.join(folder, "settle.txt"), 1)
    start = 20e-9
    before = wave[time < start]
    final = wave[-1]
    initial = before[-1] if before.size else wave[0]
    size = final - initial
    if abs(size) < 0.2 * abs(step_out):
        raise BenchError(f"the step response moved {size:.4g} V, expected about {step_out:.4g} V")
    after = time >= start
    t, x = time[after], wave[after]

    # The step first kicks the output the wrong way through the feedback
    # capacitor, so both figures come from the last crossings of a level.
    error = np.abs(final - x) / abs(size)
    above10, above1 = np.flatnonzero(error > 0.1), np.flatnonzero(error > 0.01)
    if above10.size == 0 or above1.size == 0 or above1[-1] + 1 >= t.size:
        raise BenchError("the step response does not settle inside the run")
    tau = (t[above1[-1]] - t[above10[-1]]) / math.log(10.0)

    # steepest slope between 20% and 80% of the step, on a 50 ps grid
    share = (x - initial) / size
    below20, below80 = np.flatnonzero(share < 0.2), np.flatnonzero(share < 0.8)
    grid = np.arange(t[below20[-1]], t[below80[-1]] + 50e-12, 50e-12)
    if grid.size < 2:
        raise BenchError("the step response crosses 20% to 80% within one grid step")
    rate = np.max(np.abs(np.diff(np.interp(grid, t, x)))) / 50e-12
    return tau, rate, size


def comparator_offset(folder, steps):
    (q, lat), time = read_columns(os.path.join(folder, "decide.txt"), 2)
    period = 1 / FS
    decisions = []
    for index in range(1, len(steps) + 1):
        # q just before the next latch edge, high for inp above inn
        at = (index + 1) * period - 3e-9
        decisions.append(1 if np.interp(at, time, q) > 0.5 * q.max() else 0)
    ones = [value for value, bit in zip(steps, decisions) if bit]
    zeros = [value for value, bit in zip(steps, decisions) if not bit]
    if not ones or not zeros:
        raise BenchError(f"the comparator gave {decisions} on {steps}")
    if max(zeros) > min(ones):
        raise BenchError(f"the comparator's decisions {decisions} are not monotonic in {steps}")
    # the threshold lies between the largest 0 and the smallest 1
    threshold = 0.5 * (max(zeros) + min(ones))
    return -threshold, decisions


def parameters(env, folder):
    temp = float(env["SIGNOFF_TEMP"]) + 273.15
    values = coefficients()

    text = run_ngspice(folder, "unit_cap", unit_cap_deck(env))
    values["cu"] = printed(text, "cu")

    # OTA1 drives Cs2 on phi1
    tables = {}
    for name, cell, bias, other, load, noise in (("1", "sd2_ota", "iota", "iotb", values["cs2_units"], True),
                                                 ("2", "sd2_ota2", "iotb", "iota", 3, False)):
        text = run_ngspice(folder, f"ota{name}", ota_deck(env, cell, bias, other, load, noise))
        values[f"gain{name}_db"] = printed(text, "gain_db")
        if noise:
            vn_band = printed(text, "vn_band")
        run_ngspice(folder, f"ota{name}_sweep", sweep_deck(env, cell, bias, other, load, f"gain{name}.txt"))
        tables[name] = gain_table(os.path.join(folder, f"gain{name}.txt"))
        check_table(tables[name], values[f"gain{name}_db"], cell)

    # small steps for the linear time constant, the largest for the slew rate
    for name, cell, bias, other, cs, ci in (("1", "sd2_ota", "iota", "iotb", values["cs1_units"], values["ci1_units"]),
                                            ("2", "sd2_ota2", "iotb", "iota",
                                             values["cs2_units"] + values["cd2_units"], values["ci2_units"])):
        small = 0.02
        run_ngspice(folder, f"settle{name}_small", settle_deck(env, cell, bias, other, cs, ci, small))
        tau, _, _ = settling_of(folder, small * cs / ci)
        large = 2 * VREF
        run_ngspice(folder, f"settle{name}_large", settle_deck(env, cell, bias, other, cs, ci, large))
        _, rate, _ = settling_of(folder, large * cs / ci)
        values[f"tau{name}"] = tau
        values[f"slew{name}"] = rate

    deck, steps = comparator_deck(env)
    run_ngspice(folder, "comparator", deck)
    values["cmp_offset"], _ = comparator_offset(folder, steps)
    values["cmp_hyst"] = 0.0

    # kT/C of both phases on both sides, and the OTA's band noise spread
    # over the whole Nyquist band as white noise per clock
    cs1 = values["cs1_units"] * values["cu"]
    values["cs1"] = cs1
    values["ktc"] = math.sqrt(4 * BOLTZMANN * temp / cs1)
    values["vn_band"] = vn_band
    values["noise"] = math.sqrt(values["ktc"] ** 2 + vn_band ** 2 * OSR)
    values["tset"] = 1 / (2 * FS) - 2.5e-9
    values["vref"] = VREF
    for name, (vod, gain) in tables.items():
        values[f"vod{name}_low"], values[f"vod{name}_high"] = vod[0], vod[-1]
    return values, tables


def check_table(table, gain_db, cell):
    """The sweep's gain at zero output against the .ac gain at the operating point."""
    vod, gain = table
    at_zero = 20 * math.log10(np.interp(0.0, vod, gain))
    if abs(at_zero - gain_db) > 1.0:
        raise BenchError(f"{cell}: the sweep gives {at_zero:.2f} dB at zero output, .ac {gain_db:.2f} dB")


UNITS = [("a1", "", "Cs1/Ci1"), ("a2", "", "Cs2/Ci2"), ("b2", "", "Cd2/Ci2"), ("vref", "V", "DAC level"),
         ("cu", "F", "cap_cmim unit"), ("cs1", "F", "Cs1"),
         ("gain1_db", "dB", "OTA1 DC gain, .ac, checks its table"),
         ("gain2_db", "dB", "OTA2 DC gain, .ac, checks its table"),
         ("tau1", "s", "integrator 1 time constant"), ("tau2", "s", "integrator 2 time constant"),
         ("slew1", "V/s", "integrator 1 slew rate"), ("slew2", "V/s", "integrator 2 slew rate"),
         ("tset", "s", "settling time, phi2"),
         ("vod1_low", "V", "OTA1 gain table, lowest output"), ("vod1_high", "V", "OTA1 gain table, highest output"),
         ("vod2_low", "V", "OTA2 gain table, lowest output"), ("vod2_high", "V", "OTA2 gain table, highest output"),
         ("cmp_offset", "V", "comparator offset"), ("cmp_hyst", "V", "comparator hysteresis, not measured"),
         ("ktc", "V", "kT/C per clock"), ("vn_band", "V", "OTA1 band noise, .noise estimate"),
         ("noise", "V", "input noise per clock")]

MODEL_KEYS = ["a1", "a2", "b2", "vref", "tau1", "tau2", "slew1", "slew2", "tset", "cmp_offset", "cmp_hyst",
              "noise"]


def report(values):
    for key, unit, about in UNITS:
        print(f"param {key:<11} {values[key]:>12.5g} {unit:<4} {about}")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def build_model(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    binary = os.path.join(folder, "sd2_model.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("sd2_model.sv", "sd2_model_loop.sv")]
    code = subprocess.call(["iverilog", "-g2012", "-o", binary] + sources)
    if code != 0:
        raise BenchError("iverilog failed on model/sd2_model.sv and sd2_model_loop.sv")
    return binary


def write_params(folder, values, tables):
    path = os.path.join(folder, "model_params.txt")
    with open(path, "w") as out:
        out.write("# parameters of sd2_model, from the block runs of this corner\n")
        for key in MODEL_KEYS:
            out.write(f"{key} {values[key]:.9g}\n")
        for name in ("1", "2"):
            out.write(f"# OTA{name} differential gain against differential output (V)\n")
            for vod, gain in zip(*tables[name]):
                out.write(f"gain{name} {vod:.9g} {gain:.9g}\n")
    return path


def run_model(binary, params, out, samples, amp=0.0, dc=0.0, seed=SEED, fin=FIN):
    command = ["vvp", "-n", binary, f"+params={params}", f"+out={out}", f"+samples={samples}",
               f"+amp={amp:.9g}", f"+dc={dc:.9g}", f"+fin={fin:.9g}", f"+fs={FS}", f"+seed={seed}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout:
        raise BenchError(f"the model failed: {result.stdout.strip()} {result.stderr.strip()}")
    return out


def read_model_bits(path, count):
    """The model's bits as 0 and 1; a short or garbled file fails."""
    bits = [line.strip() for line in open(path) if line.strip() and not line.startswith("#")]
    if len(bits) < count:
        raise BenchError(f"the model wrote {len(bits)} bits to {path}, {count} needed")
    if any(bit not in ("0", "1") for bit in bits):
        raise BenchError(f"{path} holds values other than 0 and 1")
    return np.array([int(bit) for bit in bits])


def model_sndr(folder, values, tables):
    binary = build_model(folder)
    params = write_params(folder, values, tables)
    results = []
    for level in AMPLITUDES_DBFS:
        amp = VREF * 10 ** (level / 20)
        out = run_model(binary, params, os.path.join(folder, f"bits_{level:+.0f}dBFS.txt"), SNDR_SAMPLES, amp=amp)
        bits = sndr_measure.read_bits(out)
        figure = sndr_measure.sndr(bits, FS, FIN)
        results.append((level, figure))
        print(f"model {level:+5.1f} dBFS: sndr {figure:.2f} dB")
    return results


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench_sndr():
    env = environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    folder = env["SIGNOFF_DIR"]
    values, tables = parameters(env, folder)
    report(values)
    results = model_sndr(folder, values, tables)
    level, peak = max(results, key=lambda item: item[1])
    print(f"peak_dbfs = {level:.1f}")
    print(f"sndr_db = {peak:.3f}")


def modulator_deck(env, dcin):
    text = open(os.path.join(ROOT, "benches", "mod_dc.sp")).read()
    parts = []
    for name in ("sd2_int1.sp", "sd2_int2.sp", "sd2_modulator.sp"):
        body = open(os.path.join(ROOT, "circuits", name)).read()
        parts.append(re.sub(r"(?im)^\.include.*$", "", body))
    supply = open(os.path.join(ROOT, "benches", "include", "supply_refs.sp")).read()
    text = text.replace(".include ../circuits/sd2_modulator.sp", "\n".join(parts))
    text = text.replace(".include include/supply_refs.sp", supply)
    text = re.sub(r"(?m)^\.param dcin=.*$", f".param dcin={dcin}", text)
    text, count = re.subn(r"(?m)^\.param nbits=.*$", f".param nbits={AGREEMENT_WINDOW}", text)
    if count != 1:
        raise BenchError(f"benches/mod_dc.sp has {count} lines .param nbits=, one expected")
    title, body = text.split("\n", 1)
    return head(env, title) + body


def shared_run(folder):
    """mod_dc's run folder beside this one (spec/mod_dc/NAME for spec/model_dc/NAME), if signoff made one."""
    folder = os.path.abspath(folder)
    parent, name = os.path.split(folder)
    spec, bench = os.path.split(parent)
    if bench != "model_dc":
        return None
    other = os.path.join(spec, "mod_dc", name)
    return other if os.path.isdir(other) else None


def wait_for_shared(other, checks=SHARED_CHECKS, step=SHARED_STEP_S, grace=SHARED_GRACE):
    """bits.txt of mod_dc's run once its read-out has ended; a failed or unfinished run fails."""
    post = os.path.join(other, "post.log")
    log = os.path.join(other, "run.log")
    ended = 0
    for _ in range(checks):
        text = open(post).read() if os.path.isfile(post) else ""
        if re.search(r"(?m)^error = ", text):
            return os.path.join(other, "bits.txt")
        if re.search(r"(?m)^error: ", text):
            raise BenchError(f"mod_dc's run in {other} failed: {text.strip().splitlines()[-1]}")

        # signoff writes no read-out for a run that ngspice ended in error
        run = open(log, errors="replace").read() if os.path.isfile(log) else ""
        if re.search(r"(?m)^ngspice-\d+ done", run):
            ended += 1
            if ended > grace:
                raise BenchError(f"mod_dc's run in {other} ended without its read-out; see {log}")
        time.sleep(step)
    raise BenchError(f"mod_dc's run in {other} had not ended after {checks} checks")


def bench_dc():
    env = environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_DCIN")
    folder = env["SIGNOFF_DIR"]
    dcin = float(env["SIGNOFF_DCIN"])

    # model, from the zero state over the clocks of the transistor run; it
    # runs first, while mod_dc's run that this bench reads may still be going
    values, tables = parameters(env, folder)
    report(values)
    binary = build_model(folder)
    params = write_params(folder, values, tables)
    skip = round(2e-6 * FS) + bitmean.WARMUP
    out = run_model(binary, params, os.path.join(folder, "model_bits.txt"), skip + AGREEMENT_WINDOW,
                    dc=VREF * dcin)
    bits = read_model_bits(out, skip + AGREEMENT_WINDOW)
    model_bits = bits[skip:skip + AGREEMENT_WINDOW]
    model_mean = bitmean.triangular_mean(model_bits)

    # transistors: mod_dc's run of the same deck, corner and input, or a run of its own
    shared = shared_run(folder)
    if shared is None:
        run_ngspice(folder, "mod_dc", modulator_deck(env, dcin))
        bits_path = os.path.join(folder, "bits.txt")
    else:
        bits_path = wait_for_shared(shared)
        print(f"transistor bits from {bits_path}")
    waves = bitmean.read_waves(bits_path)
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    transistor_bits, _ = bitmean.sample_bits(waves, supply, AGREEMENT_WINDOW)
    transistor_mean = bitmean.triangular_mean(transistor_bits)

    print(f"transistor_mean = {transistor_mean:.6f}")
    print(f"model_mean = {model_mean:.6f}")
    print(f"agreement = {abs(transistor_mean - model_mean):.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sd2.model_bench")
    parser.add_argument("bench", choices=["sndr", "dc"])
    args = parser.parse_args(argv)
    try:
        bench_sndr() if args.bench == "sndr" else bench_dc()
    except (BenchError, bitmean.BitstreamError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
