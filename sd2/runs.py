# ============================================================================
# runs.py  design runs outside CI: the DC sweep and the crossings
# ============================================================================
# Both run `signoff sim` of the committed benches and write a table to doc/.
# They are the project's own runs, not sign-off: the crossings lie outside
# the three corners of the specification's limits, and two of them swap the
# passive corner in the deck that signoff wrote, which signoff can't set.

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/sd2.toml"
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
BENCH_LINE = re.compile(r"^(\w+) (\S+)( [^:]*)?: (.*)$")
RANGE = re.compile(rf"^{NUMBER}\.\.{NUMBER}$")

DC_INPUTS = [-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8]
DC_CORNERS = ["tt", "ss_cold", "ff_hot"]

# name, base corner, deck parameters, passive corner swap (from, to)
CROSSINGS = [
    ("ss, 0 C, 1.32 V", "ss_cold", {"vdd": 1.32}, None),
    ("ss, 70 C, 1.08 V", "ss_cold", {"temp": 70}, None),
    ("ff, 70 C, 1.08 V", "ff_hot", {"vdd": 1.08}, None),
    ("ff, 0 C, 1.32 V", "ff_hot", {"temp": 0}, None),
    ("ss devices, bcs passives", "ss_cold", {}, ("wcs", "bcs")),
    ("ff devices, wcs passives", "ff_hot", {}, ("bcs", "wcs")),
]
CROSSING_BENCHES = ["ota_ac", "ota2_ac", "bias_start", "cmp_decide", "clk_phases",
                    "sw_ron", "sw_charge", "int2_coef", "int1_step"]
# x1's swing at the window start is read at the headroom crossing, near full scale
CROSSING_EXTRA = [("mod_dc", ("ss, 70 C, 1.08 V, dcin 0.8", "ss_cold", {"temp": 70, "dcin": 0.8}, None))]


class RunError(RuntimeError):
    pass


def rows(config=CONFIG):
    """Rows of the configuration and its included limits: figure -> [(name, min, max)]."""
    data = tomllib.loads(Path(config).read_text())
    specs = list(data.get("spec", []))
    include = data.get("include")
    if include:
        specs += tomllib.loads(Path(include).read_text()).get("spec", [])
    table = {}
    for spec in specs:
        if spec.get("samples") or spec.get("stretch"):
            continue
        table.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max")))
    return table


def verdicts(bench, figures, table):
    """Met or missed for every row whose figure this bench printed, and rows it did not print."""
    out = []
    for figure, limits in sorted(table.items()):
        name, _, key = figure.partition(".")
        if name != bench:
            continue
        for row, low, high in limits:
            if key not in figures:
                out.append((row, None, "not printed"))
                continue
            value = figures[key]
            ok = (low is None or value >= low) and (high is None or value <= high)
            out.append((row, value, "met" if ok else "missed"))
    return out


def signoff_sim(bench, corner, at, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    for key, value in at.items():
        command += ["--at", f"{key}={value}"]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.stdout + done.stderr


def bench_figures(text, bench):
    """Figures from the line 'BENCH CORNER ...: a=1, b=2' that signoff sim prints."""
    for line in text.split("\n"):
        match = BENCH_LINE.match(line)
        if match and match.group(1) == bench:
            figures = {}
            for item in match.group(4).split(", "):
                key, _, value = item.partition("=")
                # a name printed more than once comes as its range, low..high,
                # which no row reads
                if RANGE.match(value.strip()):
                    continue
                try:
                    figures[key.strip()] = float(value)
                except ValueError:
                    raise RunError(f"{bench}: {line[:200]}") from None
            return figures
    raise RunError(f"{bench}: no figures; {text.strip().splitlines()[-1][:200] if text.strip() else 'no output'}")


def rerun_with_passives(out, bench, corner, swap):
    """Rerun the deck that signoff wrote at corner with the passive corner swapped."""
    out = Path(out).resolve()
    folder = out / "spec" / bench / corner
    if not (folder / "run.sp").exists():
        raise RunError(f"{bench}: no run folder {folder}")
    deck = (folder / "run.sp").read_text()
    old, new = swap
    swapped = re.sub(rf"^(\.lib .*corner(?:RES|CAP|HBT)\.lib \w+_){old}$", rf"\g<1>{new}", deck, flags=re.M)
    if swapped == deck:
        raise RunError(f"{bench}: no {old} passive corner in {folder / 'run.sp'}")
    (folder / "swapped.sp").write_text(swapped)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    done = subprocess.run(["ngspice", "-b", "swapped.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "swapped.log").write_text(text)
    if done.returncode != 0 or re.search(r"too small|aborted|stepping failed", text):
        raise RunError(f"{bench}: the swapped deck failed; see {folder / 'swapped.log'}")
    figures = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_crossing(job):
    bench, (label, corner, at, swap), build = job
    out = Path(build) / "crossings" / f"{bench}_{re.sub(r'[^a-z0-9]+', '_', label.lower())}"
    text = signoff_sim(bench, corner, at, out)
    try:
        figures = rerun_with_passives(out, bench, corner, swap) if swap else bench_figures(text, bench)
        return bench, label, figures, None
    except RunError as error:
        return bench, label, {}, str(error)


def run_dc(job):
    corner, dcin, build = job
    out = Path(build) / "dcsweep" / f"{corner}_{dcin:+.1f}"
    text = signoff_sim("mod_dc", corner, {"dcin": dcin}, out)
    try:
        figures = bench_figures(text, "mod_dc")
        return corner, dcin, figures, None
    except RunError as error:
        return corner, dcin, {}, str(error)


def table_rst(header, rows_):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows_:
        lines.append("   * - " + str(row[0]))
        lines += ["     - " + str(cell) for cell in row[1:]]
    return "\n".join(lines) + "\n"


def crossings_main(build, jobs, doc, run):
    table = rows()
    work = [(bench, crossing, build) for bench in CROSSING_BENCHES for crossing in CROSSINGS]
    work += [(bench, crossing, build) for bench, crossing in CROSSING_EXTRA]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(run_crossing, work))
    body, misses = [], 0
    for bench, label, figures, error in results:
        if error:
            body.append([bench, label, "run failed: " + error, ""])
            misses += 1
            continue
        judged = verdicts(bench, figures, table)
        text = "; ".join(f"{row} {value:.4g} {state}" if value is not None else f"{row} {state}"
                         for row, value, state in judged) or "no row"
        misses += sum(state != "met" for _, _, state in judged)
        shown = ", ".join(f"{k} {v:.4g}" for k, v in figures.items())
        body.append([bench, label, text, shown])
    write_doc(doc, "Crossings of the specification's ranges",
              "Generated by ``make crossings`` (sd2/runs.py); do not edit. Each block's\n"
              "shortest bench, run once at each crossing that the specification's\n"
              "ranges allow, outside CI, with OTA1 as its extracted netlist where the\n"
              "bench holds it and every other block as its schematic. The rows are the sign-off\n"
              "configuration's, judged here by this script; a miss or a failed run is\n"
              f"listed as it came. Misses and failed runs: {misses}.\n\nRun: {run}.\n",
              table_rst(["Bench", "Crossing", "Rows", "Figures"], body))
    return misses


def dcsweep_main(build, jobs, doc, run):
    work = [(corner, dcin, build) for corner in DC_CORNERS for dcin in DC_INPUTS]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(run_dc, work))
    dc_mean = [limits for limits in rows().get("mod_dc.error", []) if limits[0] == "dc_mean"]
    if not dc_mean:
        raise RunError("the configuration has no row dc_mean on mod_dc.error")
    table = {"mod_dc.error": dc_mean}
    body, misses = [], 0
    for corner, dcin, figures, error in results:
        if error:
            body.append([corner, f"{dcin:+.1f}", "run failed", "", error])
            misses += 1
            continue
        [(_, value, state)] = verdicts("mod_dc", figures, table)
        misses += state != "met"
        shown = "not printed" if value is None else f"{value:.5f}"
        body.append([corner, f"{dcin:+.1f}", f"{figures.get('mean', float('nan')):.5f}",
                     shown, f"{figures.get('power_mw', float('nan')):.3f} mW, {state}"])
    write_doc(doc, "Whole modulator over the input range",
              "Generated by ``make dcsweep`` (sd2/runs.py); do not edit. mod_dc, OTA1\n"
              "extracted and every other block schematic, at nine DC inputs across +-0.8 of full scale at each corner of\n"
              "the limits, run once outside CI. The error is the triangular-weighted\n"
              "mean of the 128-bit window less the input, judged against the 0.015 of\n"
              f"row dc_mean. Misses and failed runs: {misses}.\n\nRun: {run}.\n",
              table_rst(["Corner", "Input", "Mean", "Error", "Power, verdict"], body))
    return misses


def write_doc(path, title, intro, table):
    bar = "=" * len(title)
    Path(path).write_text(f"{bar}\n{title}\n{bar}\n\n{intro}\n{table}")
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["crossings", "dcsweep"])
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--doc")
    parser.add_argument("--run", required=True, help="name of the run, written into the table")
    args = parser.parse_args(argv)
    if args.what == "crossings":
        misses = crossings_main(args.build, args.jobs, args.doc or "doc/crossings.rst", args.run)
    else:
        misses = dcsweep_main(args.build, args.jobs, args.doc or "doc/dc_sweep.rst", args.run)
    print(f"{misses} misses or failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
