"""Supply drops and signal-current paths of the rc-extracted core at its operating point."""

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import ReductionError
from .modelbench import ROOT, TOPS, joined_lines, run_deck, write_amplifier
from .textfile import parse_float

DECKS = ROOT / "benches" / "wiring"
BENCH_NODES = {"rfin": "rfin", "rfout": "rfout", "en": "en", "iref": "iref", "vdd": "vdd", "vss": "0"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN_MODELS = ("npn13g2",)


def net_of(node):
    """Schematic net of an extracted node: vdd__label7xt81 is a piece of vdd."""
    return node.split("__", 1)[0].lower()


def mos(drain, gate, source):
    """A test for MOS devices by their nets; drain and source in either order, as extracted."""
    def select(nodes, model):
        return (model in MOS_MODELS and len(nodes) == 4 and net_of(nodes[1]) == gate
                and sorted([net_of(nodes[0]), net_of(nodes[2])]) == sorted([drain, source]))
    return select


def npn(collector, base, emitter):
    """A test for npn13G2 devices by their collector, base and emitter nets."""
    def select(nodes, model):
        return (model in NPN_MODELS and len(nodes) == 4
                and [net_of(node) for node in nodes[:3]] == [collector, base, emitter])
    return select


@dataclass(frozen=True)
class Core:
    """A drawn core as the wiring bench sees it: its top level, its input device and that device's
    Kelvin replica, the net they share at their source or emitter, the load net from RL1, the net
    on which the input device's terminals carry its current, the DC deck it runs and the notes
    that its printout carries."""

    top: str
    device: object
    replica: object
    shared: str
    load: str
    current: str
    deck: str = "dc"
    notes: tuple = ()


CORES = {
    "lna_core": Core("kitwell_lna", mos("d1", "xcs_g1", "s1"),
                     mos("bias_cs", "bias_cs", "s1"), shared="s1", load="d1", current="s1"),
    "lna_core_hbt": Core(
        "kitwell_lna_hbt", npn("xce_c1", "xce_b1", "e1"),
        npn("bias_cs", "xbias_br", "e1"), shared="e1", load="xce_c1", current="xce_c1", deck="dc_ramp",
        notes=("signoff's extraction puts every npn13G2 terminal on its net's bare node with no wire "
               "resistance: the emitters of Q1 and QR both sit on the e1 pin, and Q1's collectors on the "
               "labelled middle of their strap. So m1_source and s1_path are not printed and d1_drop runs "
               "from RL1's heads to that point; the paths inside the array are tabulated by hand in the layout "
               "description (Drawn cores, The npn13G2 core)",
               "the supplies ramp from zero over 5 ns and the figures are read at 60 ns, because the "
               "npn13G2 self-heating model stalls ngspice's operating point of this core at ss_cold")),
}


def read_core(text, cell="lna_core"):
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


def core_instance(top_text, cell="lna_core"):
    """The core's port nets inside the top level, in port order."""
    found = []
    for line in joined_lines(top_text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == cell:
            found.append([word.lower() for word in words[1:-1]])
    if len(found) != 1:
        raise ReductionError(f"the top level holds {len(found)} instances of {cell}, expected one")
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


def weighted_rise(operating, nodes, reference):
    """Mean rise of terminals above a reference, weighted by the current each delivers."""
    currents = np.array([operating.outflow(node) for node in nodes])
    rises = np.array([operating.voltage(node) for node in nodes]) - reference
    total = currents.sum()
    if not np.all(currents > 0):
        raise ReductionError(f"not every terminal from {nodes[0]} on delivers current")
    return float(np.dot(currents, rises) / total), float(total)


def figures_of(operating, core=CORES["lna_core"]):
    port = operating.voltage
    figures = {}

    # supplies, at every device terminal
    vdd = port("vdd")
    figures["vdd_drop_mv"] = 1e3 * (vdd - min(port(node) for node in operating.terminals("vdd")))
    vss = port("vss")
    figures["vss_rise_mv"] = 1e3 * (max(port(node) for node in operating.terminals("vss")) - vss)

    # the input device's source or emitter against its pin, and against its
    # Kelvin replica, whose unit carries the same current as each of the
    # device's; an offset either way shifts the mirror
    device = operating.terminals(core.shared, core.device)
    replica = operating.terminals(core.shared, core.replica)
    # Both on the pin's own node is where the extraction leaves an npn13G2's
    # emitters. That zero is not a measurement, so neither figure is printed.
    if device != replica or device != [core.shared]:
        figures["s1_path_mv"], _ = weighted_rise(operating, device, port(core.shared))
        figures["s1_path_mv"] *= 1e3
        replica_rise, _ = weighted_rise(operating, replica, port(core.shared))
        figures["m1_source_mv"] = abs(figures["s1_path_mv"] - 1e3 * replica_rise)

    # from RL1 to the input device's drains or collectors
    load = [port(node) for node in operating.terminals(core.load)]
    figures["d1_drop_mv"] = 1e3 * (max(load) - min(load))

    # branch currents; a terminal that takes current in has a negative outflow
    carriers = operating.terminals(core.current, core.device)
    sign = 1.0 if core.current == core.shared else -1.0
    figures["i_m1_ma"] = sign * 1e3 * sum(operating.outflow(node) for node in carriers)
    m2 = operating.terminals("s2", mos("d2", "bias_cg", "s2"))
    figures["i_m2_ma"] = 1e3 * sum(operating.outflow(node) for node in m2)
    sink = operating.terminals("xsf_sb", mos("xsf_sb", "bias_sf_sink", "vss"))
    figures["i_follower_ma"] = -1e3 * sum(operating.outflow(node) for node in sink)
    return figures


def run_wiring_bench(folder, cell="lna_core"):
    if cell not in CORES:
        raise ReductionError(f"no wiring description of the core {cell}")
    core = CORES[cell]
    netlist, top = write_amplifier(folder, top=TOPS[core.top])
    (folder / "dut.spice").write_text(f"Xdut rfin rfout en iref vdd 0 {core.top}\n")
    run_deck(folder, core.deck, DECKS)
    ports, resistors, devices = read_core(netlist.read_text(errors="replace"), cell)
    operating = Operating(resistors, devices, vector_names(ports, core_instance(top.read_text(), cell)),
                          read_raw(folder / "wiring.raw"))
    for note in core.notes:
        print(f"note: {note}")
    return figures_of(operating, core)
