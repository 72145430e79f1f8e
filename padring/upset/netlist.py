# ---------------------------------------------------------------------------
# netlist.py: struck nodes of a cell from its SPICE netlist
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field


class NetlistError(Exception):
    pass


# kit primitives: MOS kind; for a diode, its diffusion terminal, the kind and
# the terminal on the substrate or well; or a device with no junction of its own
MOS = {"sg13_lv_nmos": "n", "sg13_hv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_pmos": "p"}
DIODES = {"dantenna": (1, "n", 0), "dpantenna": (0, "p", 1)}
PASSIVE = {"rppd", "rhigh", "rsil", "cap_cmim"}

SUPPLIES = ("iovdd", "iovss", "vdd", "vss", "sub!")
POLARITY = {"n": "-", "p": "+"}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple

    @property
    def kind(self):
        return MOS.get(self.model)

    def diffusions(self):
        """(net, n or p, body) of every diffusion terminal; body is its substrate or well."""
        if self.model in MOS:
            drain, _, source, body = self.terminals
            return [(drain, MOS[self.model], body), (source, MOS[self.model], body)]
        if self.model in DIODES:
            index, kind, body = DIODES[self.model]
            return [(self.terminals[index], kind, self.terminals[body])]
        return []


@dataclass
class Circuit:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys(device.terminals))
        return list(found)


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def _lines(text):
    """Logical lines, lower case, with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def read_subcircuits(text):
    """Every .subckt of a netlist: name -> (ports, element lines)."""
    found = {}
    current = None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current[0]}")
            if len(words) < 2:
                raise NetlistError("a .subckt with no name")
            current = (words[1], tuple(w for w in words[2:] if "=" not in w), [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt open")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(words)
        elif words[0] in (".end",) or words[0].startswith(".") and words[0] != ".subckt":
            continue
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found


def flatten(text, top, separator="."):
    """The devices of subcircuit top with every level below it expanded.

    Inner nets are named by the instance path and the net, joined by
    separator, as ngspice names them below an instance ("." ) or as a
    schematic path ("/").  Parasitic capacitors and resistors are dropped.
    """
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, _ = subcircuits[top]
    circuit = Circuit(top, ports)
    _expand(subcircuits, top, {port: port for port in ports}, "", circuit.devices,
            separator, depth=0)
    return circuit


def _expand(subcircuits, name, mapping, prefix, devices, separator, depth):
    if depth > 20:
        raise NetlistError(f"subcircuits nest too deep at {prefix}")
    _, body = subcircuits[name]
    for words in body:
        letter = words[0][0]
        if letter in "cr" and not words[0].startswith("x"):
            continue
        if letter != "x":
            raise NetlistError(f"element {words[0]} in {name} is neither a call nor a "
                               "parasitic")
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) < 2:
            raise NetlistError(f"instance {words[0]} in {name} has no model")
        model, terminals = nodes[-1], nodes[:-1]

        def net(local):
            if local in mapping:
                return mapping[local]
            if local in SUPPLIES:
                return local
            return prefix + local

        if model in subcircuits:
            ports, _ = subcircuits[model]
            if len(ports) != len(terminals):
                raise NetlistError(f"instance {words[0]} in {name} has {len(terminals)} "
                                   f"terminals for the {len(ports)} ports of {model}")
            inner = dict(zip(ports, (net(t) for t in terminals)))
            _expand(subcircuits, model, inner, prefix + words[0] + separator, devices,
                    separator, depth + 1)
            continue
        if model in MOS:
            count = 4
        elif model in DIODES:
            count = 2
        elif model in PASSIVE:
            count = len(terminals)
        else:
            raise NetlistError(f"instance {words[0]} in {name} uses unknown model {model}")
        if len(terminals) != count:
            raise NetlistError(f"{model} instance {words[0]} in {name} has "
                               f"{len(terminals)} terminals, not {count}")
        devices.append(Device(prefix + words[0], model, tuple(net(t) for t in terminals)))


# ---------------------------------------------------------------------------
# net correspondence by device signatures
# ---------------------------------------------------------------------------

def _touching(circuit):
    """Devices on each net; a MOS body is left out, since it is a supply or a well."""
    touching = {}
    for device in circuit.devices:
        terminals = device.terminals[:3] if device.kind else device.terminals
        for net in set(terminals):
            touching.setdefault(net, []).append(device)
    return touching


def _signature(net, devices, known):
    """Devices around net, with the other nets by their known names or '?'."""
    def name(other):
        return known.get(other, "?")

    items = set()
    for device in devices:
        if device.kind:
            drain, gate, source, _ = device.terminals
            if gate == net:
                items.add(("g", device.kind, frozenset((name(drain), name(source)))))
            for this, other in ((drain, source), (source, drain)):
                if this == net:
                    items.add(("sd", device.kind, name(gate),
                               "self" if other == net else name(other)))
        else:
            roles = tuple("self" if t == net else name(t) for t in device.terminals)
            items.add((device.model, roles))
    return frozenset(items)


def correspond(layout, schematic, named, mos_only=False):
    """Schematic net of every net of layout that holds a device.

    named maps layout nets to schematic nets where labels name them; the
    rest follow from their devices, one net at a time, as long as exactly one
    schematic net fits.  Every net left over, or fitting two, fails.  With
    mos_only, diodes and resistors are left out on both sides, for a layout
    whose trace extracts MOS devices alone.
    """
    if mos_only:
        layout = Circuit(layout.name, layout.ports, [d for d in layout.devices if d.kind])
        schematic = Circuit(schematic.name, schematic.ports,
                            [d for d in schematic.devices if d.kind])
    around_layout = _touching(layout)
    around_schematic = _touching(schematic)
    for net, target in named.items():
        if net in around_layout and target not in around_schematic:
            raise NetlistError(f"labelled net {net} has no schematic net {target}")
    mapping = {net: target for net, target in named.items() if net in around_layout}
    if len(set(mapping.values())) != len(mapping):
        raise NetlistError("two labelled nets name the same schematic net")
    while True:
        reverse = {target: net for net, target in mapping.items()}
        known_schematic = {target: target for target in reverse}
        open_layout = [net for net in around_layout if net not in mapping]
        if not open_layout:
            return mapping
        open_schematic = [net for net in around_schematic if net not in reverse]
        signatures = {}
        for net in open_schematic:
            signature = _signature(net, around_schematic[net], known_schematic)
            signatures.setdefault(signature, []).append(net)
        progress = False
        for net in open_layout:
            signature = _signature(net, around_layout[net], mapping)
            fits = signatures.get(signature, [])
            if len(fits) == 1 and fits[0] not in mapping.values():
                mapping[net] = fits[0]
                progress = True
        if not progress:
            left = ", ".join(sorted(open_layout))
            raise NetlistError(f"no single schematic net fits {left}")


# ---------------------------------------------------------------------------
# struck nodes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Node:
    net: str          # the net as the netlist names it
    schematic: str    # the schematic's name of it
    copy: str         # a, b or - for one shared by both copies
    function: str     # pu, pd, control, receiver or pad
    kinds: str        # diffusions held: n, p or np
    bodies: tuple = ()  # (kind, substrate or well net) of every junction it holds

    def polarities(self):
        return [POLARITY[kind] for kind in self.kinds]

    def returns(self, polarity):
        """Substrate or well nets that collect the other side of a strike's charge."""
        kind = {sign: kind for kind, sign in POLARITY.items()}[polarity]
        return tuple(sorted({body for which, body in self.bodies if which == kind}))


@dataclass(frozen=True)
class Skipped:
    net: str
    reason: str


def struck_nodes(circuit, schematic_names, classify):
    """Nodes holding diffusion, each with copy and function, and the rest with a reason."""
    kinds, bodies = {}, {}
    for device in circuit.devices:
        for net, kind, body in device.diffusions():
            kinds.setdefault(net, set()).add(kind)
            bodies.setdefault(net, set()).add((kind, body))
    nodes, skipped = [], []
    for net in circuit.nets():
        if net in SUPPLIES:
            skipped.append(Skipped(net, "supply, held by its source"))
            continue
        if net not in kinds:
            skipped.append(Skipped(net, "no diffusion"))
            continue
        if net not in schematic_names:
            raise NetlistError(f"net {net} has no schematic name")
        name = schematic_names[net]
        copy, function = classify(name)
        held = bodies[net]
        if any(body not in SUPPLIES for _, body in held):
            raise NetlistError(f"net {net} has a junction in a well that is no supply")
        nodes.append(Node(net, name, copy, function, "".join(sorted(kinds[net])),
                          tuple(sorted(held))))
    if not nodes:
        raise NetlistError(f"{circuit.name} has no node with diffusion")
    return nodes, skipped


# ---------------------------------------------------------------------------
# copy and function from schematic names
# ---------------------------------------------------------------------------

PU_NETS = {"pu", "pu_c", "pu_cb", "pu_ls", "pu_lsb", "nx", "pu_m", "pu_1"}
PD_NETS = {"pd", "pd_c", "pd_cb", "pd_ls", "pd_lsb", "px", "pd_m", "pd_1", "oen"}
CONTROL_NETS = {"pdn", "pdn_s", "pdn_b"}
GATE_PATH = re.compile(r"xcore_([ab])_(pu|pd)\d+/")


def classify_inout(name):
    """Copy and function of a net of rhio_inout_16ma from its schematic name."""
    if name == "pad":
        return "-", "pad"
    if name == "p2c" or name.startswith(("rx_", "xcore_rx/")):
        return "-", "receiver"
    gate = GATE_PATH.match(name)
    if gate:
        return gate.group(1), gate.group(2)
    base, _, copy = name.rpartition("_")
    if copy in ("a", "b"):
        for nets, function in ((PU_NETS, "pu"), (PD_NETS, "pd"), (CONTROL_NETS, "control")):
            if base in nets:
                return copy, function
    raise NetlistError(f"no copy or function for net {name}")


# the kit's cell has one copy; its gate decoder drives ngate (pd) and pgate (pu)
KIT_FUNCTIONS = (
    ("pad", "pad"), ("p2c", "receiver"), ("xleveldown.", "receiver"),
    ("ngate", "pd"), ("xgatedec.ngate", "pd"), ("xgatedec.xngate", "pd"),
    ("xgatedec.en_n", "pd"),
    ("pgate", "pu"), ("xgatedec.pgate", "pu"), ("xgatedec.xpgate", "pu"),
)


def classify_kit(name):
    """Function of a net of sg13g2_IOPadInOut16mA from its path in the kit's netlist."""
    for prefix, function in KIT_FUNCTIONS:
        if name == prefix or prefix.endswith(".") and name.startswith(prefix) or \
                name.startswith(prefix + "_") or name.startswith(prefix + "."):
            return "-", function
    raise NetlistError(f"no function for net {name} of the kit's cell")
