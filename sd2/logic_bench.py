# ============================================================================
# logic_bench.py  logic benches on RTL and gate level
# ============================================================================
"""Benches of the logic in Icarus.

    python3 -m sd2.logic_bench            RTL, then the synthesized netlist
    python3 -m sd2.logic_bench --rtl      RTL only
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(CELLS, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
MODELS = [os.path.join(CELLS, "verilog", "sg13g2_stdcell.v"),
          os.path.join(CELLS, "verilog", "sg13g2_udp.v")]

RTL = os.path.join(ROOT, "rtl", "sd2_logic.sv")
LOOP = os.path.join(ROOT, "rtl", "tb", "sd2_loop.sv")
BENCHES = {
    "bench": os.path.join(ROOT, "rtl", "tb", "sd2_logic_tb.sv"),
    "reset": os.path.join(ROOT, "rtl", "tb", "sd2_logic_reset_tb.sv"),
}
FIGURES = ("failures", "unknown_outputs", "dc mean", "dc error", "lead", "gap", "complement skew", "select lag")

INPUT_SLEW = 0.1    # ns, every input of every cell
WIRE = 0.003        # pF, every internal net
# Switch loads of the outputs with their wiring, as sized in circuits/sd2_clkgen.sp (pF)
PORT_LOADS = {
    "phi1e": 0.090, "phi1eb": 0.280, "phi1d": 0.135, "phi1db": 0.180,
    "phi2": 0.090, "phi2b": 0.290, "phi2d": 0.045, "phi2db": 0.055,
    "dp": 0.105, "dpb": 0.045, "dn": 0.105, "dnb": 0.045, "bs": 0.010,
}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------

def block(text, start):
    """The text between the brace at or after start and its match."""
    open_at = text.index("{", start)
    depth = 0
    for index in range(open_at, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:index]
    raise BenchError("unbalanced braces in the Liberty file")


def numbers(text):
    return [float(word) for word in re.split(r"[,\s\\]+", text.replace('"', " ")) if word]


def lookup(table, slew, load):
    """Bilinear interpolation, clamped to the table's range."""
    slews, loads, values = table

    def bracket(axis, value):
        value = min(max(value, axis[0]), axis[-1])
        for index in range(len(axis) - 1):
            if value <= axis[index + 1]:
                return index, (value - axis[index]) / (axis[index + 1] - axis[index])
        return len(axis) - 2, 1.0

    row, across = bracket(slews, slew)
    col, down = bracket(loads, load)
    width = len(loads)
    corner = [values[(row + i) * width + col + j] for i in (0, 1) for j in (0, 1)]
    top = corner[0] + down * (corner[1] - corner[0])
    bottom = corner[2] + down * (corner[3] - corner[2])
    return top + across * (bottom - top)


def read_liberty(path, names):
    """Pins of the named cells: direction, capacitance and delay tables by related pin."""
    text = open(path).read()
    templates = {}
    for found in re.finditer(r"lu_table_template\s*\((\w+)\)", text):
        body = block(text, found.end())
        index_1 = re.search(r"index_1\s*\(([^)]*)\)", body)
        index_2 = re.search(r"index_2\s*\(([^)]*)\)", body)
        if index_1 and index_2:
            templates[found.group(1)] = (numbers(index_1.group(1)), numbers(index_2.group(1)))
    cells = {}
    for name in names:
        found = re.search(r'cell\s*\(\s*"?%s"?\s*\)' % re.escape(name), text)
        if not found:
            raise BenchError(f"{name} is not in {path}")
        body = block(text, found.end())
        pins = {}
        for pin in re.finditer(r'\n\s*pin\s*\(\s*"?(\w+)"?\s*\)', body):
            pin_body = block(body, pin.end())
            direction = re.search(r"direction\s*:\s*\"?(\w+)", pin_body).group(1)
            capacitance = re.search(r"\n\s*capacitance\s*:\s*([0-9.eE+-]+)", pin_body)
            arcs = {}
            for timing in re.finditer(r"\n\s*timing\s*\(\s*\)", pin_body):
                timing_body = block(pin_body, timing.end())
                related = re.search(r'related_pin\s*:\s*"(\w+)"', timing_body).group(1)
                for edge in ("cell_rise", "cell_fall"):
                    table = re.search(edge + r"\s*\((\w+)\)\s*\{([^}]*)\}", timing_body)
                    if not table:
                        continue
                    slews, loads = templates[table.group(1)]
                    override_1 = re.search(r"index_1\s*\(([^)]*)\)", table.group(2))
                    override_2 = re.search(r"index_2\s*\(([^)]*)\)", table.group(2))
                    if override_1:
                        slews = numbers(override_1.group(1))
                    if override_2:
                        loads = numbers(override_2.group(1))
                    values = numbers(re.search(r"values\s*\((.*?)\)\s*;", table.group(2), re.S).group(1))
                    arcs.setdefault(related, {}).setdefault(edge, []).append((slews, loads, values))
            pins[pin.group(1)] = {
                "direction": direction,
                "capacitance": float(capacitance.group(1)) if capacitance else 0.0,
                "arcs": arcs,
            }
        cells[name] = pins
    return cells


# ----------------------------------------------------------------------------
# Delays of one netlist
# ----------------------------------------------------------------------------

def instances(path):
    """Kit cell instances of a netlist: (cell, instance, {pin: net})."""
    text = open(path).read()
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    pattern = r"(sg13g2_\w+)\s+(\\\S+\s|[A-Za-z_]\w*)\s*\((.*?)\);"
    for match in re.finditer(pattern, text, re.S):
        ports = dict(re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", match.group(3)))
        found.append((match.group(1), match.group(2).strip(), ports))
    return found


def write_sdf(netlist, path):
    cells = instances(netlist)
    if not cells:
        raise BenchError(f"{netlist}: no kit cells found")
    liberty = read_liberty(LIBERTY, sorted({cell for cell, _, _ in cells}))
    loads = {}
    for cell, _, ports in cells:
        for pin, net in ports.items():
            if liberty[cell][pin]["direction"] == "input":
                loads[net] = loads.get(net, WIRE) + liberty[cell][pin]["capacitance"]
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', ' (DESIGN "sd2_logic")', " (TIMESCALE 1ns)"]
    for cell, name, ports in cells:
        paths = []
        for pin, info in liberty[cell].items():
            if info["direction"] != "output" or pin not in ports:
                continue
            net = ports[pin]
            load = loads.get(net, WIRE) + PORT_LOADS.get(net, 0.0)
            for related, edges in info["arcs"].items():
                delays = []
                for edge in ("cell_rise", "cell_fall"):
                    tables = edges.get(edge)
                    delays.append("(%.4f)" % max(lookup(table, INPUT_SLEW, load) for table in tables)
                                  if tables else "()")
                paths.append(f"   (IOPATH {related} {pin} {delays[0]} {delays[1]})")
        if paths:
            instance = name[1:] if name.startswith("\\") else name
            lines.append(f' (CELL (CELLTYPE "{cell}") (INSTANCE {instance})')
            lines.append("  (DELAY (ABSOLUTE")
            lines.extend(paths)
            lines.append("  )))")
    lines.append(")")
    with open(path, "w") as sdf:
        sdf.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Synthesis and runs
# ----------------------------------------------------------------------------

def run(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {log}")


def synthesize(folder):
    netlist = os.path.join(folder, "sd2_logic_gates.v")
    script = "; ".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_slang {RTL}",
        "synth -top sd2_logic -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean",
        "rename -enumerate",
        "stat",
        f"write_verilog -noattr {netlist}",
    ])
    run(["yosys", "-p", script], os.path.join(folder, "yosys.log"))
    return netlist


def simulate(design, folder, bench, extra=(), tag=""):
    program = os.path.join(folder, bench + ".vvp")
    log = os.path.join(folder, bench + tag + ".log")
    sdf = os.path.join(folder, "sd2_logic.sdf")
    run(["iverilog", "-g2012", "-gspecify", "-o", program, BENCHES[bench], LOOP, design] + MODELS,
        os.path.join(folder, bench + "_compile.log"))
    run(["vvp", "-n", program, f"+sdf={sdf}"] + list(extra), log)
    return open(log).read().splitlines()


def figures(lines, label):
    for line in lines:
        if line.split("=")[0].strip() in FIGURES:
            print(f"{label}  {line}")


def bench_view(view, folder):
    os.makedirs(folder, exist_ok=True)
    design = RTL if view == "rtl" else synthesize(folder)
    write_sdf(design, os.path.join(folder, "sd2_logic.sdf"))
    passed = True
    for bench in BENCHES:
        lines = simulate(design, folder, bench)
        figures(lines, f"{view:5s} {bench:5s}")
        result = [line for line in lines if re.match(r"(failures|unknown_outputs) = ", line)]
        if not result or not result[-1].endswith(" = 0"):
            passed = False

    # Without the power-up state the latch stays unknown, printed only
    lines = simulate(design, folder, "reset", ["+no_powerup"], "_no_powerup")
    figures(lines, f"{view:5s} reset, no power-up state (printed only)")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sd2.logic_bench")
    parser.add_argument("--rtl", action="store_true", help="RTL only, no synthesis")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "logic"))
    args = parser.parse_args(argv)
    views = ["rtl"] if args.rtl else ["rtl", "gates"]
    passed = True
    try:
        for view in views:
            passed = bench_view(view, os.path.join(args.build, view)) and passed
    except BenchError as error:
        print(f"error: {error}")
        return 2
    print("logic benches: " + ("PASS" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
