"""Supply drops and signal-current paths of the rc-extracted core at its operating point."""

import re
from collections import defaultdict
from pathlib import Path

import numpy as np

from .errors import ReductionError
from .modelbench import CORE, ROOT, TOP, joined_lines, run_deck, write_amplifier
from .textfile import parse_float

DECKS = ROOT / "benches" / "wiring"
BENCH_NODES = {"rfin": "rfin", "rfout": "rfout", "en": "en", "iref": "iref", "vdd": "vdd", "vss": "0"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def net_of(node):
    """Schematic net of an extracted node: vdd__label7xt81 is a piece of vdd."""
    return node.split("__", 1)[0].lower()


def read_core(text, cell=CORE):
    """Ports, resistors and devices of the flat extracted subcircuit."""
    ports, resistors, devices = None, [], []
    inside = False
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports = [word.lower() for word in words[2:]]
            inside = True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("r"):
            if len(words) < 4:
                raise ReductionError(f"resistor line '{line}' has no value")
            ohm = parse_float(words[3], "netlist", 0)
            if ohm <= 0:
                raise ReductionError(f"resistor {words[0]} has {ohm} ohm")
            resistors.append((words[1].lower(), words[2].lower(), ohm))
        elif inside and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            devices.append((words[0].lower(), nodes[:-1], nodes[-1]))
    if ports is None:
        raise ReductionError(f"no subcircuit {cell} in the extracted netlist")
    if not resistors:
        raise ReductionError(f"{cell} holds no resistors: the netlist is not an rc extraction")
    return ports, resistors, devices


def core_instance(top_text):
    """The core's port nets inside the top level, in port order."""
    found = []
    for line in joined_lines(top_text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == CORE:
            found.append([word.lower() for word in words[1:-1]])
    if len(found) != 1:
        raise ReductionError(f"{TOP} holds {len(found)} instances of {CORE}, expected one")
    return found[0]


def vector_names(ports, top_nets):
    """ngspice vector of each core port, as the bench connects it."""
    names = {}
    for port, net in zip(ports, top_nets):
        names[port] = BENCH_NODES.get(net, f"xdut.{net}")
    return names


def read_raw(path):
    """Last point of every vector of an ASCII rawfile."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise ReductionError(f"{path}: file not found") from None
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ReductionError(f"{path}: not an ASCII rawfile") from None
    if points < 1:
        raise ReductionError(f"{path}: holds no points")
    # node voltages are named v(node); currents keep their i(...) names
    names = [re.sub(r"^v\((.*)\)$", r"\1", lines[start + index].split()[1].lower())
             for index in range(count)]

    # each point is its index followed by one value for every vector
    tokens = "\n".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise ReductionError(f"{path}: {len(tokens)} numbers for {points} points of {count} vectors")
    values = tokens[-count:]
    return {name: parse_float(value, path, 0) for name, value in zip(names, values)}


class Operating:
    """Node voltages of the extracted network, and currents by Kirchhoff's law at its nodes."""

    def __init__(self, resistors, devices, vectors, raw):
        self.devices = devices
        self.vectors = vectors
        self.raw = raw
        self.links = defaultdict(list)
        for a, b, ohm in resistors:
            self.links[a].append((b, ohm))
            self.links[b].append((a, ohm))

    def voltage(self, node):
        name = self.vectors.get(node, f"xdut.xcore.{node}")
        if name == "0":
            return 0.0
        if name not in self.raw:
            raise ReductionError(f"no voltage for node {node} ({name}) in the run")
        return self.raw[name]

    def outflow(self, node):
        """Current from a node into the wiring, so the current its devices deliver there."""
        if node not in self.links:
            raise ReductionError(f"node {node} has no extracted wiring, so its current is unknown")
        here = self.voltage(node)
        return sum((here - self.voltage(other)) / ohm for other, ohm in self.links[node])

    def terminals(self, net, select=None):
        """Device terminal nodes on a net, optionally of devices that a test picks."""
        found = set()
        for name, nodes, model in self.devices:
            if select is not None and not select(nodes, model):
                continue
            found.update(node for node in nodes if net_of(node) == net)
        if not found:
            raise ReductionError(f"no device terminal on {net}")
        return sorted(found)


def mos(drain, gate, source):
    """A test for MOS devices by their nets; drain and source in either order, as extracted."""
    def select(nodes, model):
        return (model in MOS_MODELS and len(nodes) == 4 and net_of(nodes[1]) == gate
                and sorted([net_of(nodes[0]), net_of(nodes[2])]) == sorted([drain, source]))
    return select


def weighted_rise(operating, nodes, reference):
    """Mean rise of terminals above a reference, weighted by the current each delivers."""
    currents = np.array([operating.outflow(node) for node in nodes])
    rises = np.array([operating.voltage(node) for node in nodes]) - reference
    total = currents.sum()
    if not np.all(currents > 0):
        raise ReductionError(f"not every terminal from {nodes[0]} on delivers current")
    return float(np.dot(currents, rises) / total), float(total)


def figures_of(operating):
    port = operating.voltage
    figures = {}

    # supplies, at every device terminal
    vdd = port("vdd")
    figures["vdd_drop_mv"] = 1e3 * (vdd - min(port(node) for node in operating.terminals("vdd")))
    vss = port("vss")
    figures["vss_rise_mv"] = 1e3 * (max(port(node) for node in operating.terminals("vss")) - vss)

    # M1's source against the s1 pin, and against its Kelvin replica, whose
    # one source stripe carries the same current as each of M1's; an offset
    # either way shifts the mirror
    m1 = operating.terminals("s1", mos("d1", "xcs_g1", "s1"))
    replica = operating.terminals("s1", mos("bias_cs", "bias_cs", "s1"))
    figures["s1_path_mv"], i_m1 = weighted_rise(operating, m1, port("s1"))
    figures["s1_path_mv"] *= 1e3
    replica_rise, _ = weighted_rise(operating, replica, port("s1"))
    figures["m1_source_mv"] = abs(figures["s1_path_mv"] - 1e3 * replica_rise)

    # d1 from RL1 to M1's drains
    d1 = [port(node) for node in operating.terminals("d1")]
    figures["d1_drop_mv"] = 1e3 * (max(d1) - min(d1))

    # branch currents
    figures["i_m1_ma"] = 1e3 * i_m1
    m2 = operating.terminals("s2", mos("d2", "bias_cg", "s2"))
    figures["i_m2_ma"] = 1e3 * sum(operating.outflow(node) for node in m2)
    sink = operating.terminals("xsf_sb", mos("xsf_sb", "bias_sf_sink", "vss"))
    figures["i_follower_ma"] = -1e3 * sum(operating.outflow(node) for node in sink)
    return figures


def run_wiring_bench(folder):
    netlist, top = write_amplifier(folder)
    run_deck(folder, "dc", DECKS)
    ports, resistors, devices = read_core(netlist.read_text(errors="replace"))
    operating = Operating(resistors, devices, vector_names(ports, core_instance(top.read_text())),
                          read_raw(folder / "wiring.raw"))
    return figures_of(operating)
