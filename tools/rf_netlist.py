#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rf_netlist.py    RF model and route resistance of the extracted core
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from collections import namedtuple
from pathlib import Path

# The BLAS is held to one thread before numpy loads, as in the route check
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import scipy.sparse as sparse  # noqa: E402
from scipy.sparse.csgraph import connected_components  # noqa: E402
from scipy.sparse.linalg import splu  # noqa: E402

# ----------------------------------------------------------------------------
# Devices and routes of lna_core
# ----------------------------------------------------------------------------

# Node counts of the kit's subcircuits as Magic writes them
MODELS = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "cap_cmim":     2,
    "rppd":         3,
}

# RF transistors by the nets of their gate and of one diffusion. Each is
# extracted finger by finger, so the counts are fingers.
Transistor = namedtuple("Transistor", "gate diffusion fingers")

TRANSISTORS = {
    #       gate          diffusion      fingers
    "M1":  Transistor("xinput_g1",  "d1",           80),
    "M2":  Transistor("g2",         "d2",          120),
    "M4":  Transistor("xbuffer_g4", "xbuffer_s4",   48),
    "M5":  Transistor("ibuf",       "xbuffer_s4",   28),
}

# Passives by the nets of their two ends
PASSIVES = {
    "Cg1":   ("cap_cmim", {"xinput_g1", "xinput_g1_return"}),
    "Cc1":   ("cap_cmim", {"d1", "cc1_out"}),
    "C1":    ("cap_cmim", {"x", "vss"}),
    "Cc2":   ("cap_cmim", {"cc2_in", "xbuffer_g4"}),
    "Cout":  ("cap_cmim", {"xbuffer_s4", "rf_out"}),
    "R2":    ("rppd",     {"d2", "r2_top"}),
}

# Each end lists the devices whose terminals on the route's net, and the
# port of that net, share a unit current.
Route = namedtuple("Route", "net start end")

ROUTES = {
    #          net           start                   end
    "g1":    Route("xinput_g1",  ["M1"],                ["Cg1"]),
    "g2":    Route("g2",         ["port"],              ["M2"]),
    "g4":    Route("xbuffer_g4", ["Cc2"],               ["M4"]),
    "d1":    Route("d1",         ["M1"],                ["Cc1", "port"]),
    "x":     Route("x",          ["M2"],                ["C1", "port"]),
    "rf_in": Route("rf_in",      ["M1"],                ["port"]),
    "s4":    Route("xbuffer_s4", ["M4", "M5"],          ["Cout"]),
    "d2":    Route("d2",         ["M2"],                ["R2", "port"]),
}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

Instance = namedtuple("Instance", "line name nodes model")
Resistor = namedtuple("Resistor", "line name nodes value")


def net_of(node):
    """Net of an extracted node, the part of its name before '__'."""
    return node.split("__", 1)[0]


class Netlist:
    """A flat extracted netlist of one subcircuit."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.lines = self.path.read_text().splitlines()
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from None
        self.ports = None
        self.instances = []
        self.resistors = []
        for number, line in enumerate(self.lines, 1):
            self.read_line(number, line)
        if self.ports is None:
            raise NetlistError(f"{path}: no .subckt line")

    def fail(self, number, message):
        raise NetlistError(f"{self.path}:{number}: {message}: "
                           f"{self.lines[number - 1].strip()!r}")

    def read_line(self, number, line):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            return
        head = fields[0].lower()

        if head == ".subckt":
            if self.ports is not None or len(fields) < 3:
                self.fail(number, "a second or empty .subckt")
            self.ports = set(fields[2:])
        elif head == ".ends":
            if self.ports is None:
                self.fail(number, ".ends before .subckt")
        elif head.startswith("x"):
            self.read_instance(number, fields)
        elif head.startswith("r"):
            if len(fields) != 4:
                self.fail(number, "a resistor takes two nodes and a value")
            try:
                value = float(fields[3])
            except ValueError:
                self.fail(number, "unreadable resistance")
            if not value > 0:
                self.fail(number, "resistance must be above zero")
            self.resistors.append(Resistor(number, fields[0], fields[1:3], value))
        elif head.startswith("c"):
            if len(fields) != 4:
                self.fail(number, "a capacitor takes two nodes and a value")
        else:
            self.fail(number, "unparsed line")

    def read_instance(self, number, fields):
        models = [k for k, field in enumerate(fields)
                  if k > 0 and field in MODELS]
        if len(models) != 1:
            self.fail(number, "no known subcircuit")
        position = models[0]
        model = fields[position]
        if position - 1 != MODELS[model]:
            self.fail(number, f"{model} takes {MODELS[model]} nodes")
        if any("=" not in field for field in fields[position + 1:]):
            self.fail(number, "parameters must be name=value")
        self.instances.append(Instance(number, fields[0], fields[1:position],
                                       model))


# ----------------------------------------------------------------------------
# Device roles
# ----------------------------------------------------------------------------

def transistor_fingers(netlist, fingers=None):
    """Instances of each RF transistor, checked against its finger count."""
    expected = fingers or {role: device.fingers
                           for role, device in TRANSISTORS.items()}
    found = {}
    for role, count in expected.items():
        device = TRANSISTORS[role]
        members = [item for item in netlist.instances
                   if item.model == "sg13_lv_nmos"
                   and net_of(item.nodes[1]) == device.gate
                   and device.diffusion in {net_of(item.nodes[0]),
                                            net_of(item.nodes[2])}]
        if len(members) != count:
            raise NetlistError(
                f"{netlist.path}: {role} (gate {device.gate}, diffusion "
                f"{device.diffusion}) has {len(members)} fingers, not {count}")
        found[role] = members
    return found


def passive_units(netlist, role):
    model, nets = PASSIVES[role]
    units = [item for item in netlist.instances if item.model == model
             and {net_of(node) for node in item.nodes[:2]} == nets]
    if not units:
        raise NetlistError(f"{netlist.path}: no {role} ({model} between "
                           f"{' and '.join(sorted(nets))})")
    return units


def end_terminals(netlist, net, members, transistors):
    """Nodes of one end of a route, a node once for each terminal on it."""
    nodes = []
    for member in members:
        if member == "port":
            if net not in netlist.ports:
                raise NetlistError(f"{netlist.path}: {net} is no port")
            nodes.append(net)
            continue
        units = (transistors[member] if member in TRANSISTORS
                 else passive_units(netlist, member))
        for unit in units:
            touching = [node for node in unit.nodes if net_of(node) == net]
            if len(touching) != 1:
                raise NetlistError(
                    f"{netlist.path}:{unit.line}: {member} unit {unit.name} "
                    f"has {len(touching)} terminals on {net}, not 1")
            nodes.extend(touching)
    return nodes


# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------

def with_rfmode(netlist, transistors):
    """Lines of the netlist with rfmode=1 on every RF transistor finger."""
    lines = list(netlist.lines)
    for members in transistors.values():
        for item in members:
            fields = [field for field in lines[item.line - 1].split()
                      if not field.lower().startswith("rfmode=")]
            lines[item.line - 1] = " ".join(fields + ["rfmode=1"])
    return lines


def route_net(name):
    return ROUTES[name].net if name in ROUTES else name


def scaled(netlist, lines, factors):
    """Lines with each route resistor of the named nets scaled.

    factors maps a net or route name to a factor, and "all" stands for every
    resistor whose two nodes are on one net.
    """
    factors = {route_net(name): factor for name, factor in factors.items()}
    lines = list(lines)
    counts = dict.fromkeys(factors, 0)
    for resistor in netlist.resistors:
        nets = {net_of(node) for node in resistor.nodes}
        if len(nets) != 1:
            continue
        net = nets.pop()
        factor = factors.get(net, factors.get("all"))
        if factor is None:
            continue
        counts[net if net in factors else "all"] += 1
        a, b = resistor.nodes
        lines[resistor.line - 1] = (f"{resistor.name} {a} {b} "
                                    f"{resistor.value * factor:.6g}")
    empty = [net for net, count in counts.items() if not count]
    if empty:
        raise NetlistError(f"{netlist.path}: no resistor on {', '.join(empty)}")
    return lines


# ----------------------------------------------------------------------------
# Route resistance
# ----------------------------------------------------------------------------

def resistance(netlist, net, start, end):
    """Resistance of net between two node lists, each sharing a unit current."""
    resistors = [item for item in netlist.resistors
                 if all(net_of(node) == net for node in item.nodes)]
    names = sorted({node for item in resistors for node in item.nodes}
                   | set(start) | set(end))
    index = {node: k for k, node in enumerate(names)}

    low = np.array([index[item.nodes[0]] for item in resistors], dtype=int)
    high = np.array([index[item.nodes[1]] for item in resistors], dtype=int)
    conductance = np.array([1.0 / item.value for item in resistors])
    size = len(names)
    matrix = sparse.coo_matrix(
        (np.concatenate([conductance, conductance, -conductance, -conductance]),
         (np.concatenate([low, high, low, high]),
          np.concatenate([low, high, high, low]))),
        shape=(size, size)).tocsr()

    injected = np.zeros(size)
    np.add.at(injected, [index[node] for node in start], 1.0 / len(start))
    np.add.at(injected, [index[node] for node in end], -1.0 / len(end))

    # Every terminal must sit on one piece of the net
    _, part = connected_components(matrix, directed=False)
    pieces = set(part[[index[node] for node in start + end]])
    if len(pieces) != 1:
        raise NetlistError(f"{netlist.path}: {net} is open, its terminals lie "
                           f"on {len(pieces)} unconnected pieces")
    kept = np.nonzero(part == pieces.pop())[0]
    if len(kept) < 2:
        return 0.0

    # One node of the piece is held at 0 V, so the rest is regular
    reduced = matrix[kept[:-1]][:, kept[:-1]].tocsc()
    potential = np.zeros(size)
    potential[kept[:-1]] = splu(reduced, permc_spec="MMD_ATA").solve(
        injected[kept[:-1]])
    return float(injected @ potential)


def route_resistance(netlist, name, transistors):
    route = ROUTES[name]
    start = end_terminals(netlist, route.net, route.start, transistors)
    end = end_terminals(netlist, route.net, route.end, transistors)
    return resistance(netlist, route.net, start, end)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def factor_entry(text):
    name, _, value = text.partition("=")
    try:
        factor = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET=FACTOR") from None
    if not name or not factor > 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET=FACTOR")
    return name, factor


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="RF model and route resistance of the extracted lna_core")
    parser.add_argument("netlist", help="extracted netlist of lna_core")
    parser.add_argument("--rfmode", metavar="OUT",
                        help="write a copy with rfmode=1 on M1, M2, M4 and M5")
    parser.add_argument("--scale", metavar="NET=FACTOR", type=factor_entry,
                        action="append", default=[],
                        help="scale the net's resistors in the copy "
                             "(a route name, a net or all)")
    parser.add_argument("--report", action="store_true",
                        help="print the resistance of each RF route")
    options = parser.parse_args(argv)
    if options.scale and not options.rfmode:
        parser.error("--scale needs --rfmode")

    try:
        netlist = Netlist(options.netlist)
        transistors = transistor_fingers(netlist)
        if options.rfmode:
            lines = with_rfmode(netlist, transistors)
            if options.scale:
                lines = scaled(netlist, lines, dict(options.scale))
            Path(options.rfmode).write_text("\n".join(lines) + "\n")
        if options.report:
            print(f"{'route':<8}{'net':<13}{'start':>7}{'end':>7}{'ohm':>9}")
            for name, route in ROUTES.items():
                start = end_terminals(netlist, route.net, route.start,
                                      transistors)
                end = end_terminals(netlist, route.net, route.end, transistors)
                value = resistance(netlist, route.net, start, end)
                print(f"{name:<8}{route.net:<13}{len(start):>7}{len(end):>7}"
                      f"{value:>9.3f}")
    except NetlistError as error:
        print(f"rf_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
