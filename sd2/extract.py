# ============================================================================
# extract.py  extracted OTA netlist with drawn units merged back
# ============================================================================
# Magic's flat netlist names no device after its cell use, so the layout is
# written hierarchically (renumber off keeps the use ids) and flattened here.
# The flat netlist is still written, and its capacitance must agree with the
# flattened hierarchy.

import argparse
import os
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

CELL       = "sd2_ota"
LAYOUT     = "build/layout/sd2_ota.mag"
SCHEMATIC  = "circuits/sd2_ota.sp"
OUTPUT     = "build/extracted/sd2_ota.merged.spice"
MAGICRC    = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_TIME = 1800

SIZE_TOLERANCE = 0.01
FLAT_TOLERANCE = 0.01

# differential nets, side p first
PAIRS = (("outp", "outn"), ("foldp", "foldn"), ("inp", "inn"),
         ("c2tp", "c2tn"), ("c2bp", "c2bn"),
         ("3pm", "3nm"), ("4pm", "4nm"), ("casp", "casn"), ("2pm", "2nm"),
         ("1pm", "1nm"), ("5pm", "5nm"), ("degp", "degn"), ("sinkp", "sinkn"))
SYMMETRY_SHOWN    = 0.5e-15
SYMMETRY_RELATIVE = 0.05
SYMMETRY_ABSOLUTE = 1e-15

UNIT_USE  = re.compile(r"^(.+)__(\d+)$")
DUMMY_USE = re.compile(r"^DUMMY__")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

# ----------------------------------------------------------------------------
# Device terminals
# ----------------------------------------------------------------------------

# The cell holds these four kit devices only. Any other model, or an element
# that is not a subcircuit call, is refused rather than passed through.

# kind -> terminal count, pair of terminals that may be exchanged
KINDS  = {"mos": (4, (0, 2)), "resistor": (3, (0, 1)), "mim": (2, None)}
MODELS = {"sg13_lv_nmos": "mos",
          "sg13_lv_pmos": "mos",
          "rppd":         "resistor",
          "cap_cmim":     "mim"}


class ExtractError(RuntimeError):
    pass


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ExtractError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def spice_lines(text):
    """Logical lines without comments, continuations joined, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|^\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def split_parameters(tokens):
    """Positional tokens and key=value parameters, in their order."""
    positional, parameters = [], {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            parameters[key.lower()] = text
        elif parameters:
            raise ExtractError(f"'{token}' follows the parameters")
        else:
            positional.append(token)
    return positional, parameters


def kind(model):
    if model not in MODELS:
        raise ExtractError(f"model {model} is not handled; {CELL} holds {', '.join(MODELS)}")
    return MODELS[model]


def shape(model):
    return KINDS[kind(model)]


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict
    tokens: list

    @property
    def m(self):
        return int(round(value(self.parameters.get("m", "1"))))


@dataclass
class Schematic:
    cell: str
    ports: list
    instances: dict

    def nets(self):
        order = list(self.ports)
        for instance in self.instances.values():
            order += [node for node in instance.nodes if node not in order]
        return order


def read_schematic(path, cell=CELL):
    ports, instances, inside = None, {}, False
    for number, line in spice_lines(Path(path).read_text()):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            ports, inside = tokens[2:], True
        elif head == ".ends" and inside:
            inside = False
        elif inside and tokens[0][0] not in "xX":
            raise ExtractError(f"{path}:{number}: element {tokens[0]} is not handled; "
                               f"every device of {cell} is a kit subcircuit (X)")
        elif inside:
            positional, parameters = split_parameters(tokens[1:])
            model = positional[-1]
            nodes = positional[:-1]
            count, _ = shape(model)
            if len(nodes) != count:
                raise ExtractError(f"{path}:{number}: {tokens[0]} has {len(nodes)} nodes, {model} takes {count}")
            instances[tokens[0]] = Instance(tokens[0], nodes, model, parameters, tokens)
    if ports is None:
        raise ExtractError(f"{path}: no .subckt {cell}")
    if inside:
        raise ExtractError(f"{path}: .subckt {cell} has no .ends")
    return Schematic(cell, ports, instances)


# ----------------------------------------------------------------------------
# Magic's hierarchical netlist
# ----------------------------------------------------------------------------

@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    path: list
    model: str
    nodes: list
    parameters: dict

    @property
    def name(self):
        return "/".join(self.path)


def read_netlist(text, source="netlist"):
    if not text.strip():
        raise ExtractError(f"{source} is empty")
    subckts, current = {}, None
    for number, line in spice_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ExtractError(f"{source}:{number}: .subckt inside .subckt {current.name}; the netlist is cut short")
            if len(tokens) < 2:
                raise ExtractError(f"{source}:{number}: .subckt without a name")
            current = Subckt(tokens[1], tokens[2:])
        elif head == ".ends":
            if current is None:
                raise ExtractError(f"{source}:{number}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif head == ".end":
            break
        elif head.startswith("."):
            continue
        elif current is None:
            raise ExtractError(f"{source}:{number}: '{tokens[0]}' outside any .subckt; "
                               "a flat netlist names no cell use, so write it with hierarchy on")
        else:
            current.lines.append((number, tokens))
    if current is not None:
        raise ExtractError(f"{source}: .subckt {current.name} has no .ends; the netlist is cut short")
    if not subckts:
        raise ExtractError(f"{source} holds no .subckt")
    return subckts


def flatten(subckts, top, source="netlist"):
    """Devices with their use paths, and capacitors as (net, net, farad), with the top's own nets."""
    if top not in subckts:
        raise ExtractError(f"{source} has no .subckt {top}")
    devices, capacitors = [], []

    def walk(name, path, nets, depth):
        if depth > 32:
            raise ExtractError(f"{source}: .subckt {name} nests too deep")
        subckt = subckts[name]

        def net(node):
            if node in nets:
                return nets[node]
            return "/".join(path + [node]) if path else node

        for number, tokens in subckt.lines:
            letter = tokens[0][0].upper()
            if letter == "C":
                if len(tokens) < 4:
                    raise ExtractError(f"{source}:{number}: capacitor {tokens[0]} has no value")
                capacitors.append((net(tokens[1]), net(tokens[2]), value(tokens[3])))
            elif letter == "X":
                positional, parameters = split_parameters(tokens[1:])
                if len(positional) < 2:
                    raise ExtractError(f"{source}:{number}: {tokens[0]} has no nodes")
                target, nodes = positional[-1], positional[:-1]
                if target in subckts:
                    callee = subckts[target]
                    if len(nodes) != len(callee.ports):
                        raise ExtractError(f"{source}:{number}: {tokens[0]} passes {len(nodes)} nodes, "
                                           f".subckt {target} takes {len(callee.ports)}")
                    use = tokens[0][1:]
                    inner = dict(zip(callee.ports, (net(node) for node in nodes)))
                    walk(target, path + [use], inner, depth + 1)
                else:
                    count, _ = shape(target)
                    if len(nodes) != count:
                        raise ExtractError(f"{source}:{number}: {tokens[0]} has {len(nodes)} nodes, {target} takes {count}")
                    devices.append(Device(path + [tokens[0]], target, [net(node) for node in nodes], parameters))
            else:
                raise ExtractError(f"{source}:{number}: element {tokens[0]} is not handled")

    walk(top, [], {port: port for port in subckts[top].ports}, 0)
    return devices, capacitors


# ----------------------------------------------------------------------------
# Units, nets and merging
# ----------------------------------------------------------------------------

@dataclass
class Unit:
    device: Device
    use: str
    instance: str


def units_of(devices):
    units, dummies = [], []
    for device in devices:
        uses = device.path[:-1]
        if any(DUMMY_USE.match(use) for use in uses):
            dummies.append(device)
            continue
        owner = next((use for use in reversed(uses) if UNIT_USE.match(use)), None)
        if owner is None:
            raise ExtractError(f"device {device.name} ({device.model}) is in no unit use <instance>__<index>")
        units.append(Unit(device, owner, UNIT_USE.match(owner).group(1)))
    return units, dummies


def check_units(schematic, units):
    """Unit count against m, model, and w and l of every unit."""
    groups = {}
    for unit in units:
        if unit.instance not in schematic.instances:
            raise ExtractError(f"unit {unit.device.name} belongs to {unit.instance}, which the schematic does not hold")
        groups.setdefault(unit.instance, []).append(unit)
    errors = []
    for name, instance in schematic.instances.items():
        drawn = groups.get(name, [])
        uses = {}
        for unit in drawn:
            uses.setdefault(unit.use, []).append(unit)
        crowded = [use for use, members in uses.items() if len(members) > 1]
        if crowded:
            errors.append(f"{name}: use {crowded[0]} holds {len(uses[crowded[0]])} devices, a unit holds one")
        count = sum(int(round(value(unit.device.parameters.get("m", "1")))) for unit in drawn)
        if count != instance.m:
            errors.append(f"{name}: {count} units drawn, the schematic has m={instance.m}")
        for unit in drawn:
            if unit.device.model != instance.model:
                errors.append(f"{name}: unit {unit.use} is a {unit.device.model}, the schematic has {instance.model}")
                continue
            for key in ("w", "l"):
                if key not in instance.parameters:
                    continue
                if key not in unit.device.parameters:
                    errors.append(f"{name}: unit {unit.use} has no {key}")
                    continue
                want = value(instance.parameters[key])
                drawn_size = value(unit.device.parameters[key])
                if abs(drawn_size - want) > SIZE_TOLERANCE * want:
                    errors.append(f"{name}: unit {unit.use} has {key}={drawn_size * 1e6:.4g}u, "
                                  f"the schematic {instance.parameters[key]} (1% allowed)")
    if errors:
        raise ExtractError("units do not match the schematic:\n  " + "\n  ".join(errors))
    return groups


def map_nets(schematic, units):
    """Layout net -> schematic net, from labels that carry schematic names and from unit terminals."""
    known = set(schematic.nets())
    mapping = {}

    def assign(net, target, unit):
        if mapping.get(net, target) != target:
            raise ExtractError(f"layout net {net} joins schematic nets {mapping[net]} and {target} "
                               f"(seen at unit {unit.device.name})")
        if net in known and net != target:
            raise ExtractError(f"layout net {net} is wired to {target} at unit {unit.device.name}")
        if net not in mapping:
            mapping[net] = target
            return True
        return False

    # nets labelled with schematic names
    for unit in units:
        for net in unit.device.nodes:
            if net in known:
                mapping[net] = net

    # terminals, then the exchangeable pairs
    pending = []
    for unit in units:
        instance = schematic.instances[unit.instance]
        _, pair = shape(instance.model)
        for index, (net, target) in enumerate(zip(unit.device.nodes, instance.nodes)):
            if pair is None or index not in pair:
                assign(net, target, unit)
        if pair is not None:
            pending.append(unit)

    while pending:
        progress, waiting = False, []
        for unit in pending:
            instance = schematic.instances[unit.instance]
            first, second = shape(instance.model)[1]
            nets = unit.device.nodes[first], unit.device.nodes[second]
            targets = instance.nodes[first], instance.nodes[second]
            if nets[0] == nets[1] and targets[0] != targets[1]:
                raise ExtractError(f"unit {unit.device.name} shorts {targets[0]} to {targets[1]}")
            if targets[0] == targets[1]:
                progress |= assign(nets[0], targets[0], unit) | assign(nets[1], targets[0], unit)
            elif nets[0] in mapping or nets[1] in mapping:
                side = 0 if nets[0] in mapping else 1
                if mapping[nets[side]] not in targets:
                    raise ExtractError(f"unit {unit.device.name} is wired to {mapping[nets[side]]}, "
                                       f"the schematic has {targets[0]} and {targets[1]}")
                other = targets[1] if mapping[nets[side]] == targets[0] else targets[0]
                progress |= assign(nets[1 - side], other, unit)
            else:
                waiting.append(unit)
        pending = waiting
        if pending and not progress:
            progress = narrow(schematic, pending, mapping)
        if pending and not progress:
            names = ", ".join(unit.device.name for unit in pending[:5])
            raise ExtractError(f"source and drain of {len(pending)} units cannot be told apart: {names}")

    # each schematic net a single layout net
    reverse = {}
    for net, target in mapping.items():
        reverse.setdefault(target, []).append(net)
    split = {target: nets for target, nets in reverse.items() if len(nets) > 1}
    if split:
        target, nets = sorted(split.items())[0]
        raise ExtractError(f"schematic net {target} is split in the layout into {', '.join(sorted(nets))}")
    return mapping


def narrow(schematic, pending, mapping):
    """Map a layout net whose exchangeable terminals all agree on one schematic net."""
    taken = set(mapping.values())
    candidates = {}
    for unit in pending:
        instance = schematic.instances[unit.instance]
        first, second = shape(instance.model)[1]
        targets = {instance.nodes[first], instance.nodes[second]} - taken
        for net in (unit.device.nodes[first], unit.device.nodes[second]):
            candidates[net] = candidates.get(net, targets) & targets
    for net, targets in sorted(candidates.items()):
        if len(targets) == 1:
            mapping[net] = targets.pop()
            return True
    return False


def check_dummies(dummies):
    for device in dummies:
        _, pair = shape(device.model)
        first, second = pair if pair else (0, 1)
        if device.nodes[first] != device.nodes[second]:
            raise ExtractError(f"dummy {device.name} is not shorted: {device.nodes[first]} and {device.nodes[second]}")


def resistor_bodies(units, mapping):
    """Layout nets inside a resistor unit that no terminal touches: its body, shared by its two ends."""
    prefixes = {}
    for unit in units:
        if kind(unit.device.model) == "resistor":
            prefix = "/".join(unit.device.path[:-1]) + "/"
            ends = [mapping[net] for net in unit.device.nodes[:2]]
            prefixes[prefix] = ends
    return prefixes


def merge_capacitors(capacitors, mapping, bodies=None):
    """Capacitance summed for each pair of schematic nets, and what could not be kept."""
    bodies = bodies or {}

    def ends(net):
        if net in mapping:
            return [(mapping[net], 1.0)]
        prefix = net[:net.rfind("/") + 1]
        if prefix in bodies:
            return [(end, 0.5) for end in bodies[prefix]]
        return None

    pairs, outside, moved, negative = {}, 0.0, 0.0, 0.0
    for first, second, farad in capacitors:
        if first == second:
            continue
        one, two = ends(first), ends(second)
        if one is None or two is None:
            outside += farad
            continue
        if len(one) > 1 or len(two) > 1:
            moved += farad
        for net_one, share_one in one:
            for net_two, share_two in two:
                if net_one != net_two:
                    key = tuple(sorted((net_one, net_two)))
                    pairs[key] = pairs.get(key, 0.0) + farad * share_one * share_two
    kept = {}
    for key, farad in pairs.items():
        if farad > 0:
            kept[key] = farad
        else:
            negative += farad
    return kept, outside, moved, negative


def raw_capacitance(capacitors):
    return sum(farad for first, second, farad in capacitors if first != second)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

@dataclass
class Result:
    instances: int
    units: int
    dummies: int
    wiring: float
    capacitor_count: int
    outside: float
    moved: float
    negative: float
    raw: float


def merge(schematic, text, source="netlist", labels_as_ports=False):
    subckts = read_netlist(text, source)
    devices, capacitors = flatten(subckts, schematic.cell, source)
    top = subckts[schematic.cell]
    named = set(top.ports)
    if labels_as_ports:
        named |= {token for _, tokens in top.lines for token in tokens[1:]}
    unlabelled = [port for port in schematic.ports if port not in named]
    if unlabelled:
        raise ExtractError(f"ports not labelled in the layout: {', '.join(unlabelled)}")
    units, dummies = units_of(devices)
    check_units(schematic, units)
    mapping = map_nets(schematic, units)
    check_dummies(dummies)
    kept, outside, moved, negative = merge_capacitors(capacitors, mapping, resistor_bodies(units, mapping))
    result = Result(len(schematic.instances), len(units), len(dummies), sum(kept.values()),
                    len(kept), outside, moved, negative, raw_capacitance(capacitors))
    return result, kept


def render(schematic, kept, result, layout, schematic_path, name):
    order = {net: index for index, net in enumerate(schematic.nets())}
    rule = "* " + "=" * 76
    lines = [rule,
             f"* {name}  extracted {schematic.cell} with its drawn units merged",
             rule,
             f"* Generated by sd2.extract (python3 -m sd2.extract) from {layout}",
             f"* and {schematic_path}. Do not edit.",
             "*"] + [f"* {row}" for row in summary(result)] + [
             "",
             f".subckt {schematic.cell} {' '.join(schematic.ports)}",
             "",
             "* instances"]
    width = max(len(instance.name) for instance in schematic.instances.values())
    nodes = max(len(node) for instance in schematic.instances.values() for node in instance.nodes)
    for instance in schematic.instances.values():
        columns = [instance.name.ljust(width)] + [node.ljust(nodes) for node in instance.nodes]
        columns += instance.tokens[len(instance.nodes) + 1:]
        if kind(instance.model) == "mos":
            # The drawn overlaps and wiring are in the capacitors below, so the
            # model's pre-layout estimate of them is switched off.
            columns.append("pre_layout=0")
        lines.append(" ".join(columns).rstrip())
    lines += ["", "* wiring capacitance"]
    pairs = [(tuple(sorted(key, key=order.get)), farad) for key, farad in kept.items()]
    pairs.sort(key=lambda item: (order[item[0][0]], order[item[0][1]]))
    digits = len(str(len(pairs)))
    for index, ((first, second), farad) in enumerate(pairs, 1):
        lines.append(f"Cw{index:0{digits}d} {first.ljust(nodes)} {second.ljust(nodes)} {farad * 1e15:.6g}f")
    lines += ["", f".ends {schematic.cell}", ""]
    return "\n".join(lines)


def summary(result):
    rows = [("instances", f"{result.instances}"),
            ("drawn units", f"{result.units}"),
            ("dummies dropped", f"{result.dummies}"),
            ("wiring capacitance", f"{result.wiring * 1e15:.3f} fF in {result.capacitor_count} capacitors"),
            ("in Magic's netlist", f"{result.raw * 1e15:.3f} fF")]
    if result.moved:
        rows.append(("on resistor bodies", f"{result.moved * 1e15:.3f} fF, split between their ends"))
    if result.outside:
        rows.append(("off the schematic", f"{result.outside * 1e15:.3f} fF, dropped"))
    if result.negative:
        rows.append(("negative pair sums", f"{result.negative * 1e15:.3f} fF, dropped"))
    return [f"{label:<20}{text}" for label, text in rows]


# ----------------------------------------------------------------------------
# Symmetry of the differential nets
# ----------------------------------------------------------------------------

# A coupling to a net that has a partner is compared with the partner's
# (outp to c2bp against outn to c2bn); a shared net is compared with itself.

def asymmetric(one, two):
    difference = abs(one - two)
    return difference > SYMMETRY_ABSOLUTE or difference > SYMMETRY_RELATIVE * max(one, two)


@dataclass
class Coupling:
    nets: tuple
    farads: tuple

    @property
    def flagged(self):
        return asymmetric(*self.farads)


@dataclass
class PairSymmetry:
    sides: tuple
    couplings: list
    totals: tuple

    @property
    def flagged(self):
        return asymmetric(*self.totals) or any(coupling.flagged for coupling in self.couplings)


def symmetry(kept, nets, pairs=PAIRS):
    known = set(nets)
    missing = [net for pair in pairs for net in pair if net not in known]
    if missing:
        raise ExtractError(f"differential nets not in the schematic: {', '.join(missing)}")
    partner = {}
    for one, two in pairs:
        for net, other in ((one, two), (two, one)):
            if net in partner:
                raise ExtractError(f"net {net} is in two differential pairs")
            partner[net] = other

    coupled = {}
    for (first, second), farad in kept.items():
        coupled.setdefault(first, {})[second] = farad
        coupled.setdefault(second, {})[first] = farad

    order = {net: index for index, net in enumerate(nets)}
    reports = []
    for one, two in pairs:
        near, far = coupled.get(one, {}), coupled.get(two, {})
        others = set(near) | {partner.get(net, net) for net in far}
        couplings = []
        for other in sorted(others, key=order.get):
            mirror = partner.get(other, other)
            farads = near.get(other, 0.0), far.get(mirror, 0.0)
            if max(farads) > SYMMETRY_SHOWN:
                couplings.append(Coupling((other, mirror), farads))
        couplings.sort(key=lambda coupling: -max(coupling.farads))
        reports.append(PairSymmetry((one, two), couplings, (sum(near.values()), sum(far.values()))))
    return reports


def coupling_label(coupling):
    other, mirror = coupling.nets
    return other if other == mirror else f"{other} / {mirror}"


def render_symmetry(reports, cell, layout, schematic_path):
    legend = (f"Wiring capacitance of the differential nets of {cell} in fF. The coupling of one side "
              "to a net is set against the other side's coupling to that net's partner, or to the same "
              "net where the net is shared. A coupling is listed where either side exceeds "
              f"{SYMMETRY_SHOWN * 1e15:g} fF, and a star marks a difference of more than "
              f"{SYMMETRY_RELATIVE * 100:g}% of the larger side or more than {SYMMETRY_ABSOLUTE * 1e15:g} fF.")
    lines = [f"Generated by sd2.extract (python3 -m sd2.extract) from {layout} and {schematic_path}. Do not edit.",
             ""] + textwrap.wrap(legend, 78)
    width = max([len(coupling_label(coupling)) for report in reports for coupling in report.couplings]
                + [len("coupled to")])

    for report in reports:
        one, two = report.sides
        stars = sum(coupling.flagged for coupling in report.couplings)
        verdict = "asymmetric" if report.flagged else "symmetric"
        lines += ["",
                  f"{one} / {two}: {verdict}, {stars} of {len(report.couplings)} couplings starred",
                  f"  {'coupled to':<{width}} {one:>9} {two:>9} {'difference':>10}"]
        rows = [(coupling_label(coupling), coupling.farads) for coupling in report.couplings]
        rows.append(("total", report.totals))
        for label, (near, far) in rows:
            mark = "  *" if asymmetric(near, far) else ""
            lines.append(f"  {label:<{width}} {near * 1e15:9.3f} {far * 1e15:9.3f} "
                         f"{abs(near - far) * 1e15:10.3f}{mark}")

    flagged = [f"{report.sides[0]}/{report.sides[1]}" for report in reports if report.flagged]
    closing = f"{len(flagged)} of {len(reports)} pairs asymmetric"
    if flagged:
        closing += ": " + ", ".join(flagged)
    lines += ["", closing, ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

MAGIC_SCRIPT = """\
proc step {{what body}} {{
    if {{[catch {{uplevel 1 $body}} message]}} {{
        puts "EXTRACT FAILED in $what: $message"
        quit -noprompt
    }}
}}
crashbackups stop
drc off
step load {{
{load}
}}
step extract {{
    select top cell
    extract path {work}
    extract do capacitance
    extract do coupling
    extract all
}}
step ext2spice {{
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice renumber off
    ext2spice hierarchy on
    ext2spice -o {work}/{cell}.hier.spice {cell}
    ext2spice hierarchy off
    ext2spice -o {work}/{cell}.flat.spice {cell}
}}
puts "EXTRACT DONE"
quit -noprompt
"""


def run_magic(layout, cell, work):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ExtractError("PDK_ROOT is not set")
    rc = Path(pdk) / MAGICRC
    if not rc.exists():
        raise ExtractError(f"no Magic rc file at {rc}")
    layout = Path(layout).resolve()
    if not layout.exists():
        raise ExtractError(f"no layout at {layout}; run make layout")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for stale in list(work.glob("*.ext")) + list(work.glob("*.spice")):
        stale.unlink()
    if layout.suffix == ".gds":
        load = f"    gds readonly true\n    gds read {layout}\n    load {cell}"
    else:
        load = f"    addpath {layout.parent}\n    load {layout.with_suffix('')}"
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(load=load, work=work, cell=cell))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=MAGIC_TIME)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic took more than {MAGIC_TIME} s") from None
    log = work / "magic.log"
    log.write_text(done.stdout + done.stderr)
    failed = re.search(r"^EXTRACT FAILED.*$", done.stdout, re.M)
    if failed or "EXTRACT DONE" not in done.stdout:
        reason = failed.group(0) if failed else f"Magic stopped (exit {done.returncode})"
        raise ExtractError(f"{reason}; see {log}")
    hier, flat = work / f"{cell}.hier.spice", work / f"{cell}.flat.spice"
    for path in (hier, flat):
        if not path.exists():
            raise ExtractError(f"Magic wrote no {path.name}; see {log}")
    return hier, flat


def flat_capacitance(text):
    total = 0.0
    for _, line in spice_lines(text):
        tokens = line.split()
        if tokens[0][0] in "cC" and len(tokens) >= 4 and tokens[1] != tokens[2]:
            total += value(tokens[3])
    return total


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sd2.extract",
                                     description="Extract sd2_ota with Magic and merge its drawn units.")
    parser.add_argument("--layout", default=LAYOUT, help="the cell's .mag or .gds")
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--netlist", help="Magic's hierarchical netlist, read instead of running Magic")
    parser.add_argument("--flat", help="Magic's flat netlist, to compare capacitance with")
    parser.add_argument("--pairs", nargs="*", metavar="P/N",
                        help="differential nets of the symmetry table, written beside --out "
                             "(default: those of sd2_ota; none given: no table)")
    args = parser.parse_args(argv)

    try:
        schematic = read_schematic(args.schematic, args.cell)
        if args.netlist:
            hier, flat = Path(args.netlist), Path(args.flat) if args.flat else None
            source = args.netlist
        else:
            work = Path(args.out).parent / f"{args.cell}.magic"
            hier, flat = run_magic(args.layout, args.cell, work)
            source = args.layout
        if not hier.exists():
            raise ExtractError(f"no netlist at {hier}")
        # GDS keeps the labels but not their port flags
        labels_as_ports = not args.netlist and Path(args.layout).suffix == ".gds"
        result, kept = merge(schematic, hier.read_text(), str(hier), labels_as_ports)
        if flat is not None:
            total = flat_capacitance(flat.read_text())
            if abs(total - result.raw) > FLAT_TOLERANCE * max(total, 1e-18):
                raise ExtractError(f"the flattened hierarchy holds {result.raw * 1e15:.3f} fF, "
                                   f"Magic's flat netlist {total * 1e15:.3f} fF")
        pairs = PAIRS if args.pairs is None else parse_pairs(args.pairs)
        reports = symmetry(kept, schematic.nets(), pairs) if pairs else None

        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(render(schematic, kept, result, source, args.schematic, out.name))
        if reports is not None:
            table = out.parent / f"{args.cell}.symmetry.txt"
            text = render_symmetry(reports, args.cell, source, args.schematic)
            table.write_text(text)
    except ExtractError as error:
        print(f"sd2.extract: error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} merged from {source}")
    print("\n".join("  " + row for row in summary(result)))
    print(f"written {out}")
    if reports is not None:
        # the table without its generated-file line
        print()
        print(text.split("\n", 2)[2], end="")
        print(f"written {table}")
    return 0


def parse_pairs(words):
    pairs = []
    for word in words:
        nets = word.split("/")
        if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
            raise ExtractError(f"'{word}' is not a pair of nets P/N")
        pairs.append(tuple(nets))
    return pairs


if __name__ == "__main__":
    sys.exit(main())
