# ==============================================================================
# assembly_check.py : devices and wiring of schematic against extraction
# ==============================================================================
"""Compare a flattened schematic with a flat extracted netlist as device graphs.

Kit devices are the leaves, named by their model. Both netlists become
bipartite graphs of devices and nets, and the nets and devices are coloured
by refinement from model, terminal and neighbours, with the ports keeping
their names. Equal colour counts are then confirmed by building the
one-to-one map of devices and nets and checking every terminal through it.
Sizes are not compared."""

import argparse
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

KIT_DEVICES = {
    "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa",
    "rhigh", "rppd", "rsil",
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "cap_cmim", "cap_rfcmim", "sg13_hv_svaricap",
    "dantenna", "dpantenna", "schottky_nbl1", "ddnwpsub",
    "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv",
    "nmoscl_2", "nmoscl_4", "scr1",
}

# terminal names; terminals that share a name may be exchanged
TERMINALS = {
    "npn13g2":      ("c", "b", "e", "bn"),
    "npn13g2l":     ("c", "b", "e", "bn"),
    "npn13g2v":     ("c", "b", "e", "bn"),
    "rhigh":        ("end", "end", "bn"),
    "rppd":         ("end", "end", "bn"),
    "rsil":         ("end", "end", "bn"),
    "sg13_lv_nmos": ("sd", "g", "sd", "b"),
    "sg13_lv_pmos": ("sd", "g", "sd", "b"),
    "sg13_hv_nmos": ("sd", "g", "sd", "b"),
    "sg13_hv_pmos": ("sd", "g", "sd", "b"),
    "ddnwpsub":     ("nwell", "bn"),
    "diodevdd_2kv": ("vdd", "pad", "vss"),
    "diodevss_2kv": ("vdd", "pad", "vss"),
    "diodevdd_4kv": ("vdd", "pad", "vss"),
    "diodevss_4kv": ("vdd", "pad", "vss"),
}

# element letters of the extraction's parasitics
PARASITICS = {"c": "capacitors", "r": "resistors"}
CARDS = {".subckt", ".ends", ".end", ".global", ".param"}
GROUND = "0"
MOST_LINES = 12


class CheckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)     # (source, words)


@dataclass
class Library:
    subcircuits: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)
    parasitics: Counter = field(default_factory=Counter)


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no file {path}")
    data = path.read_bytes()
    if not data.strip():
        raise CheckError(f"{path} is empty")
    if b"\0" in data:
        raise CheckError(f"{path} is not a text netlist")
    try:
        return data.decode()
    except UnicodeDecodeError as error:
        raise CheckError(f"{path} is not a text netlist ({error.reason})") from None


def logical_lines(text, source):
    """(source:line, words) of every card, continuations joined and comments dropped."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(" $ ")[0].split("\t$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise CheckError(f"{source}:{number}: a continuation with no card before it")
            cards[-1][1].extend(line[1:].split())
            continue
        cards.append((f"{source}:{number}", line.split()))
    return cards


def read(library, text, source, parasitics=False):
    """Add the subcircuits of one file to library.

    With parasitics, primitive capacitors and resistors are counted and left
    out; any other primitive element is refused."""
    current = None
    for where, words in logical_lines(text, source):
        keyword = words[0].lower()
        if keyword.startswith("."):
            if keyword not in CARDS:
                raise CheckError(f"{where}: {words[0]} is no card that the check reads")
            if keyword == ".subckt":
                if current is not None:
                    raise CheckError(f"{where}: .subckt inside {current.name}")
                if len(words) < 2:
                    raise CheckError(f"{where}: .subckt with no name")
                name = words[1].lower()
                if name in library.subcircuits:
                    raise CheckError(f"{where}: subcircuit {words[1]} is defined twice")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subcircuit(name, ports)
                library.subcircuits[name] = current
            elif keyword == ".ends":
                if current is None:
                    raise CheckError(f"{where}: .ends with no .subckt")
                current = None
            elif keyword == ".global":
                library.globals.update(word.lower() for word in words[1:])
            continue
        if current is None:
            raise CheckError(f"{where}: element {words[0]} outside a subcircuit")
        letter = keyword[0]
        if letter == "x":
            current.elements.append((where, words))
        elif parasitics and letter in PARASITICS:
            if len(words) < 4:
                raise CheckError(f"{where}: {words[0]} has too few fields")
            library.parasitics[PARASITICS[letter]] += 1
        else:
            raise CheckError(f"{where}: {words[0]} is no subcircuit instance, which the check cannot compare")
    if current is not None:
        raise CheckError(f"{source}: subcircuit {current.name} has no .ends")


def split_instance(where, words):
    """Nodes and model of an instance line; parameters are dropped."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    model_index = plain[-1]
    if model_index < 2 or plain != list(range(model_index + 1)):
        raise CheckError(f"{where}: {words[0]} is no instance of the form 'x nodes model parameters'")
    return words[1:model_index], words[model_index].lower()


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    model: str
    nets: tuple


@dataclass
class Netlist:
    ports: list
    devices: list
    display: dict                                   # net key: name as written
    shorted: Counter = field(default_factory=Counter)
    parasitics: Counter = field(default_factory=Counter)


def flatten(library, top):
    """Every kit device under top, on nets named by path, with the ports' own names."""
    top_key = top.lower()
    if top_key not in library.subcircuits:
        raise CheckError(f"no subcircuit {top}")
    subcircuit = library.subcircuits[top_key]
    if not subcircuit.ports:
        raise CheckError(f"subcircuit {top} has no ports")
    display, devices = {}, []

    def net(key, written):
        display.setdefault(key, written)
        return key

    def expand(cell, mapping, prefix, chain):
        for where, words in cell.elements:
            nodes, model = split_instance(where, words)
            path = prefix + words[0].lower()
            keys = []
            for node in nodes:
                lower = node.lower()
                if lower in mapping:
                    keys.append(mapping[lower])
                elif lower in library.globals or lower == GROUND:
                    keys.append(net(lower, node))
                else:
                    keys.append(net(f"{prefix}{lower}", f"{prefix}{node}"))
            if model in KIT_DEVICES:
                expected = TERMINALS.get(model)
                if expected and len(keys) != len(expected):
                    raise CheckError(f"{where}: {words[0]} has {len(keys)} terminals, {model} has {len(expected)}")
                devices.append(Device(path, model, tuple(keys)))
            elif model in library.subcircuits:
                inner = library.subcircuits[model]
                if model in chain:
                    raise CheckError(f"{where}: {model} places itself")
                if len(inner.ports) != len(keys):
                    raise CheckError(f"{where}: {words[0]} has {len(keys)} nodes, {model} has {len(inner.ports)} ports")
                expand(inner, {port.lower(): key for port, key in zip(inner.ports, keys)}, path + "/", chain + (model,))
            else:
                raise CheckError(f"{where}: no subcircuit {model}, which {words[0]} uses, and it is no kit device")

    ports = [net(port.lower(), port) for port in subcircuit.ports]
    if len(set(ports)) != len(ports):
        raise CheckError(f"subcircuit {top} names a port twice")
    expand(subcircuit, {port: port for port in ports}, "", (top_key,))
    if not devices:
        raise CheckError(f"subcircuit {top} holds no device")

    # shorted dummies: every terminal on one net
    kept, shorted = [], Counter()
    for device in devices:
        if len(set(device.nets)) == 1:
            shorted[device.model, display[device.nets[0]]] += 1
        else:
            kept.append(device)
    return Netlist(ports, kept, display, shorted, library.parasitics)


def load(paths, top, parasitics=False):
    library = Library()
    for path in paths:
        read(library, text_of(path), str(path), parasitics)
    return flatten(library, top)


# ------------------------------------------------------------------------------
# Graphs
# ------------------------------------------------------------------------------
def terminal_names(model, count):
    names = TERMINALS.get(model)
    return names if names and len(names) == count else tuple(f"pin{index + 1}" for index in range(count))


class Graph:
    """Devices and nets of one netlist, each with a colour."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.net_keys = list(dict.fromkeys(list(netlist.ports) + [key for device in netlist.devices for key in device.nets]))
        index = {key: number for number, key in enumerate(self.net_keys)}
        self.ports = set(netlist.ports)
        self.devices = []                               # (model, {terminal: [net indices]})
        self.edges = [[] for _ in self.net_keys]        # per net: (device index, terminal)
        for number, device in enumerate(netlist.devices):
            groups = defaultdict(list)
            for terminal, key in zip(terminal_names(device.model, len(device.nets)), device.nets):
                groups[terminal].append(index[key])
                self.edges[index[key]].append((number, terminal))
            self.devices.append((device.model, dict(groups)))
        self.device_colour = [None] * len(self.devices)
        self.net_colour = [None] * len(self.net_keys)

    def start(self, palette):
        for number, (model, groups) in enumerate(self.devices):
            self.device_colour[number] = palette(("device", model, tuple((terminal, len(nets)) for terminal, nets in sorted(groups.items()))))
        for number, key in enumerate(self.net_keys):
            self.net_colour[number] = palette(("port", key) if key in self.ports else ("net",))

    def device_signature(self, number):
        _, groups = self.devices[number]
        return (self.device_colour[number],
                tuple((terminal, tuple(sorted(self.net_colour[net] for net in nets))) for terminal, nets in sorted(groups.items())))

    def net_signature(self, number):
        return (self.net_colour[number], tuple(sorted((self.device_colour[device], terminal) for device, terminal in self.edges[number])))

    def describe_net(self, number):
        key = self.net_keys[number]
        links = Counter(f"{self.devices[device][0]}.{terminal}" for device, terminal in self.edges[number])
        wiring = ", ".join(f"{link} x{count}" if count > 1 else link for link, count in sorted(links.items())) or "nothing"
        kind = "port" if key in self.ports else "net"
        return f"{kind} {self.netlist.display[key]} ({wiring})"

    def describe_device(self, number):
        device = self.netlist.devices[number]
        terminals = terminal_names(device.model, len(device.nets))
        wiring = ", ".join(f"{terminal} {self.netlist.display[key]}" for terminal, key in zip(terminals, device.nets))
        return f"device {device.name} ({device.model}: {wiring})"


class Palette:
    """One numbering of signatures shared by both graphs."""

    def __init__(self):
        self.colours = {}

    def __call__(self, signature):
        return self.colours.setdefault(signature, len(self.colours))


def refine_once(graphs):
    palette = Palette()
    devices = [[palette(("d",) + graph.device_signature(number)) for number in range(len(graph.devices))] for graph in graphs]
    for graph, colours in zip(graphs, devices):
        graph.device_colour = colours
    nets = [[palette(("n",) + graph.net_signature(number)) for number in range(len(graph.net_keys))] for graph in graphs]
    for graph, colours in zip(graphs, nets):
        graph.net_colour = colours


def distinct(graphs):
    return len({colour for graph in graphs for colour in graph.device_colour}) + \
        len({colour for graph in graphs for colour in graph.net_colour})


def histograms_equal(first, second):
    return Counter(first.device_colour) == Counter(second.device_colour) and \
        Counter(first.net_colour) == Counter(second.net_colour)


def refine(graphs, stop_at_difference=False):
    """Refine to a stable colouring; with stop_at_difference, stop at the first round where the graphs part."""
    count = distinct(graphs)
    while True:
        if stop_at_difference and not histograms_equal(*graphs):
            return
        refine_once(graphs)
        now = distinct(graphs)
        if now == count:
            return
        count = now


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------
def snapshot(graph):
    return list(graph.device_colour), list(graph.net_colour)


def restore(graph, saved):
    graph.device_colour, graph.net_colour = list(saved[0]), list(saved[1])


def individualise(first, second):
    """A one-to-one map of devices and nets that keeps every colour, or None.

    A member of the smallest tied class of the schematic is pinned to each
    candidate of the extraction in turn, and the colouring refined again."""
    marker = 0
    while True:
        classes = defaultdict(list)
        for number, colour in enumerate(first.net_colour):
            classes["n", colour].append(number)
        for number, colour in enumerate(first.device_colour):
            classes["d", colour].append(number)
        tied = [(len(members), key) for key, members in classes.items() if len(members) > 1]
        if not tied:
            return ({colour: number for number, colour in enumerate(second.device_colour)},
                    {colour: number for number, colour in enumerate(second.net_colour)})
        _, (kind, colour) = min(tied)
        pick = classes[kind, colour][0]
        candidates = [number for number, found in enumerate(second.net_colour if kind == "n" else second.device_colour)
                      if found == colour]
        saved = snapshot(first), snapshot(second)
        for candidate in candidates:
            marker += 1
            for graph, number in ((first, pick), (second, candidate)):
                colours = graph.net_colour if kind == "n" else graph.device_colour
                colours[number] = -marker
            refine([first, second])
            if histograms_equal(first, second):
                break
            restore(first, saved[0])
            restore(second, saved[1])
        else:
            return None


def confirm(first, second, device_map, net_map):
    """Device and net pairs that the map does not carry across, as findings."""
    findings = []
    nets = {number: net_map[colour] for number, colour in enumerate(first.net_colour)}
    for number, colour in enumerate(first.device_colour):
        other = device_map[colour]
        model, groups = first.devices[number]
        other_model, other_groups = second.devices[other]
        mapped = {terminal: sorted(nets[net] for net in members) for terminal, members in groups.items()}
        wanted = {terminal: sorted(members) for terminal, members in other_groups.items()}
        if model != other_model or mapped != wanted:
            findings.append(f"wiring: {first.describe_device(number)} maps to {second.describe_device(other)}, wired otherwise")
    for number, key in enumerate(first.net_keys):
        if key in first.ports and second.net_keys[nets[number]] != key:
            findings.append(f"wiring: port {first.netlist.display[key]} maps to {second.netlist.display[second.net_keys[nets[number]]]}")
    return findings


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
SIDES = ("schematic", "extracted")


def counts(schematic, extracted):
    """A line a model, and the findings among them."""
    lines, findings = [], []
    models = [Counter(device.model for device in netlist.devices) for netlist in (schematic, extracted)]
    for model in sorted(set(models[0]) | set(models[1])):
        line = f"count: {model:<14} {models[0][model]:>4} schematic {models[1][model]:>4} extracted"
        if models[0][model] != models[1][model]:
            findings.append(line + ", differ")
        else:
            lines.append(line)
    return lines, findings


def ports(schematic, extracted):
    findings = []
    for key in sorted(set(schematic.ports) ^ set(extracted.ports)):
        side = "schematic" if key in schematic.ports else "extracted"
        netlist = schematic if side == "schematic" else extracted
        findings.append(f"port: {netlist.display[key]} only in the {side} netlist")
    return findings


def wiring(first, second):
    """Classes of nets and devices whose counts part at the first round where any do."""
    graphs = [first, second]
    palette = Palette()
    for graph in graphs:
        graph.start(palette)
    refine(graphs, stop_at_difference=True)
    if not histograms_equal(first, second):
        findings = []
        for colours_of, describe in (("net_colour", "describe_net"), ("device_colour", "describe_device")):
            members = [defaultdict(list), defaultdict(list)]
            for side, graph in enumerate(graphs):
                for number, colour in enumerate(getattr(graph, colours_of)):
                    members[side][colour].append(number)
            for colour in sorted(set(members[0]) | set(members[1]), key=str):
                have = [len(members[0][colour]), len(members[1][colour])]
                if have[0] == have[1]:
                    continue
                side = 0 if have[0] > have[1] else 1
                example = getattr(graphs[side], describe)(members[side][colour][0])
                findings.append(f"wiring: {SIDES[side]} {example}: {have[0]} like it in the schematic, {have[1]} extracted")
        return findings
    refine(graphs)
    found = individualise(first, second)
    if found is None:
        return ["wiring: the colour counts agree, but no one-to-one map of devices and nets keeps them"]
    return confirm(first, second, *found)


def compare(schematic, extracted):
    """Lines to print and the findings among them."""
    lines = []
    for side, netlist in zip(SIDES, (schematic, extracted)):
        for (model, net), count in sorted(netlist.shorted.items()):
            lines.append(f"ignored ({side}): {count} {model} with every terminal on {net}")
        for kind, count in sorted(netlist.parasitics.items()):
            lines.append(f"ignored ({side}): {count} parasitic {kind}")
    lines.append("note: sizes are not compared; each leaf's sizes are matched by signoff in its own configuration")
    plain, findings = counts(schematic, extracted)
    lines += plain
    findings += ports(schematic, extracted)
    if not findings:
        findings += wiring(Graph(schematic), Graph(extracted))
    return lines, findings


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the devices and wiring of a schematic with its extraction.")
    parser.add_argument("schematic", nargs="+", type=Path, help="files of the top cell and its subcircuits")
    parser.add_argument("--top", required=True, help="top subcircuit, in both netlists")
    parser.add_argument("--extracted", required=True, type=Path, help="flat extracted netlist of the top cell")
    arguments = parser.parse_args(argv)

    try:
        schematic = load(arguments.schematic, arguments.top)
        extracted = load([arguments.extracted], arguments.top, parasitics=True)
        lines, findings = compare(schematic, extracted)
    except CheckError as error:
        print(f"assembly check: ERROR, {error}")
        return 2
    for line in lines:
        print(line)
    for line in findings[:MOST_LINES]:
        print(line)
    if len(findings) > MOST_LINES:
        print(f"... and {len(findings) - MOST_LINES} more findings")
    devices = len(schematic.devices)
    nets = len({key for device in schematic.devices for key in device.nets} | set(schematic.ports))
    if findings:
        noun = "finding" if len(findings) == 1 else "findings"
        print(f"assembly check: DIFFER, {len(findings)} {noun} between {arguments.top}'s schematic and extraction")
        return 1
    print(f"assembly check: MATCH, {devices} devices on {nets} nets of {arguments.top} wired alike")
    return 0


if __name__ == "__main__":
    sys.exit(main())
