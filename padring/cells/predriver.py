# ---------------------------------------------------------------------------
# predriver.py: ring-side devices of the bidirectional cell
# ---------------------------------------------------------------------------

from ..layout.matrix import Block

# The ring-side gates are drawn as plain devices with the sizes of the
# c4m-flexcell thick-oxide gates, so that every ring-side device shares one
# routing channel. The devices follow the schematic benches,
# benches/predriver_schematic.sp and benches/receiver_schematic.sp.
GLOBAL = ("iovss", "iovdd", "vdd", "vss")


# gate-line path of each block, for the spacing of same-function paths
PATH = {
    "lspu1": "pu", "lspu2": "pu", "nand": "pu", "pu1": "pu", "pu": "pu", "lspu": "pu",
    "lspd1": "pd", "lspd2": "pd", "nor": "pd", "pd1": "pd", "pd": "pd", "lspd": "pd",
    "sense": "control", "pdninv": "control",
}


def path(block):
    """The gate-line path (pu, pd or control) a pre-driver block belongs to."""
    return PATH[block.name.split("_", 2)[2]]


def net(name, copy):
    """Net of a copy: supplies keep their names, the rest take the copy's suffix."""
    return name if name in GLOBAL else f"{name}_{copy}"


def _tables(p):
    gate_n, gate_p, l = p["gate_nmos_w"], p["gate_pmos_w"], p["gate_l"]
    ls = p["ls_nmos_fingers"]
    nmos = (
        ("lspu1",  ["pu_c"] * ls,   _alternate("pu_lsb", "iovss", ls),  p["ls_nmos_w"], l),
        ("lspu2",  ["pu_cb"] * ls,  _alternate("pu_ls", "iovss", ls),   p["ls_nmos_w"], l),
        ("nand",   ["pu_lsb", "pdn_b"], ["iovss", "nx", "pu_m"],        gate_n, l),
        ("pu1",    ["pu_m"],         ["pu_1", "iovss"],                 p["pu1_nmos_w"], l),
        ("pu",     ["pu_1"] * p["pu_nmos_fingers"],
                   _alternate("pu", "iovss", p["pu_nmos_fingers"]),     p["pu_nmos_w"], l),
        ("sense",  ["vdd"],          ["pdn_s", "iovss"],                p["sense_w"], p["sense_l"]),
        ("pdninv", ["pdn_s", "pdn_b"], ["pdn_b", "iovss", "pdn"],       gate_n, l),
        ("lspd1",  ["pd_c"] * ls,   _alternate("pd_lsb", "iovss", ls),  p["ls_nmos_w"], l),
        ("lspd2",  ["pd_cb"] * ls,  _alternate("pd_ls", "iovss", ls),   p["ls_nmos_w"], l),
        ("nor",    ["pd_lsb", "pdn"], ["iovss", "pd_m", "iovss"],       gate_n, l),
        ("pd1",    ["pd_m"],         ["pd_1", "iovss"],                 p["pd1_nmos_w"], l),
        ("pd",     ["pd_1"],         ["pd", "iovss"],                   p["pd_nmos_w"], l),
    )
    pmos = (
        ("lspu",   ["pu_ls", "pu_lsb"], ["pu_lsb", "iovdd", "pu_ls"],   p["ls_pmos_w"], l),
        ("nand",   ["pu_lsb", "pdn_b"], ["iovdd", "pu_m", "iovdd"],     gate_p, l),
        ("pu1",    ["pu_m"],         ["pu_1", "iovdd"],                 p["pu1_pmos_w"], l),
        ("pu",     ["pu_1"] * p["pu_pmos_fingers"],
                   _alternate("pu", "iovdd", p["pu_pmos_fingers"]),     p["pu_pmos_w"], l),
        ("pdninv", ["pdn_s", "pdn_b"], ["pdn_b", "iovdd", "pdn"],       gate_p, l),
        ("lspd",   ["pd_ls", "pd_lsb"], ["pd_lsb", "iovdd", "pd_ls"],   p["ls_pmos_w"], l),
        ("nor",    ["pd_lsb", "pdn"], ["iovdd", "px", "pd_m"],          gate_p, l),
        ("pd1",    ["pd_m"],         ["pd_1", "iovdd"],                 p["pd1_pmos_w"], l),
        ("pd",     ["pd_1"],         ["pd", "iovdd"],                   p["pd_pmos_w"], l),
    )
    return nmos, pmos


def _alternate(drain, source, fingers):
    """Diffusion stripes of fingers gates: drain, source, drain, ..."""
    return [drain if index % 2 == 0 else source for index in range(fingers + 1)]


def blocks(copy, sizes):
    """The pre-driver blocks of one copy, N first, PU path at the left."""
    result = []
    for kind, table in zip(("n", "p"), _tables(sizes)):
        for name, gates, sd, width, length in table:
            result.append(Block(f"{copy}_{kind}_{name}", kind,
                                [net(g, copy) for g in gates], [net(s, copy) for s in sd],
                                width, length))
    return result


def control_blocks(sizes):
    """Power-down pull-up and MOS capacitor of each copy, long devices kept apart."""
    found = []
    for copy in ("a", "b"):
        node = f"pdn_s_{copy}"
        found.append(Block(f"{copy}_pull", "p", ["vdd"], [node, "iovdd"],
                           sizes["pull_w"], sizes["pull_l"]))
        found.append(Block(f"{copy}_cap", "p", [node], ["iovdd", "iovdd"],
                           sizes["cap_w"], sizes["cap_l"]))
    return found
