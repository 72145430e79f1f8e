# ---------------------------------------------------------------------------
# predriver.py: ring-side devices of one pre-driver copy
# ---------------------------------------------------------------------------

from .matrix import Block

# The ring-side gates are drawn as plain devices with the sizes of the
# c4m-flexcell thick-oxide gates (NMOS 1.12 um, PMOS 1.19 um), so that every
# ring-side device shares one routing channel. Names follow the schematic
# bench, benches/predriver_schematic.sp; widths are one finger each.
GLOBAL = ("iovss", "iovdd", "vdd")

NMOS = (
    ("lspu1",  ["pu_c", "pu_c"],      ["pu_lsb", "iovss", "pu_lsb"], 10.0, 0.45),
    ("lspu2",  ["pu_cb", "pu_cb"],    ["pu_ls", "iovss", "pu_ls"],   10.0, 0.45),
    ("nand",   ["pu_lsb", "pdn_b"],   ["iovss", "nx", "pu_m"],        1.12, 0.45),
    ("pu1",    ["pu_m"],              ["pu_1", "iovss"],              3.0, 0.45),
    ("pu",     ["pu_1", "pu_1"],      ["pu", "iovss", "pu"],          7.5, 0.45),
    ("sense",  ["vdd"],               ["pdn_s", "iovss"],             0.4, 3.0),
    ("pdninv", ["pdn_s", "pdn_b"],    ["pdn_b", "iovss", "pdn"],      1.12, 0.45),
    ("lspd1",  ["pd_c", "pd_c"],      ["pd_lsb", "iovss", "pd_lsb"], 10.0, 0.45),
    ("lspd2",  ["pd_cb", "pd_cb"],    ["pd_ls", "iovss", "pd_ls"],   10.0, 0.45),
    ("nor",    ["pd_lsb", "pdn"],     ["iovss", "pd_m", "iovss"],     1.12, 0.45),
    ("pd1",    ["pd_m"],              ["pd_1", "iovss"],              2.0, 0.45),
    ("pd",     ["pd_1"],              ["pd", "iovss"],               10.0, 0.45),
)

PMOS = (
    ("lspu",   ["pu_ls", "pu_lsb"],   ["pu_lsb", "iovdd", "pu_ls"],   0.5, 0.45),
    ("nand",   ["pu_lsb", "pdn_b"],   ["iovdd", "pu_m", "iovdd"],     1.19, 0.45),
    ("pu1",    ["pu_m"],              ["pu_1", "iovdd"],              6.0, 0.45),
    ("pu",     ["pu_1"] * 3,          ["pu", "iovdd", "pu", "iovdd"], 10.0, 0.45),
    ("pdninv", ["pdn_s", "pdn_b"],    ["pdn_b", "iovdd", "pdn"],      1.19, 0.45),
    ("lspd",   ["pd_ls", "pd_lsb"],   ["pd_lsb", "iovdd", "pd_ls"],   0.5, 0.45),
    ("nor",    ["pd_lsb", "pdn"],     ["iovdd", "px", "pd_m"],        1.19, 0.45),
    ("pd1",    ["pd_m"],              ["pd_1", "iovdd"],              4.0, 0.45),
    ("pd",     ["pd_1"],              ["pd", "iovdd"],               10.0, 0.45),
)


def net(name, copy):
    """Net of a copy: shared supplies keep their names, the rest take the copy's suffix."""
    return name if name in GLOBAL else f"{name}_{copy}"


def blocks(copy, order=1):
    """The blocks of one copy, N first; order -1 reverses them left to right."""
    result = []
    for kind, table in (("n", NMOS), ("p", PMOS)):
        rows = table if order > 0 else tuple(reversed(table))
        for name, gates, sd, width, length in rows:
            result.append(Block(f"{copy}_{kind}_{name}", kind,
                                [net(g, copy) for g in gates], [net(s, copy) for s in sd],
                                width, length))
    return result


# receiver: Schmitt trigger on iovdd and the down-shift inverter on vdd,
# as in benches/receiver_schematic.sp
def schmitt_blocks():
    return [
        Block("rx_p",  "p", ["rx_in", "rx_in"], ["iovdd", "rx_px", "rx_st"], 4.0),
        Block("rx_pf", "p", ["rx_st"],          ["rx_px", "iovss"],          3.0),
        Block("rx_n",  "n", ["rx_in", "rx_in"], ["rx_st", "rx_nx", "iovss"], 2.0),
        Block("rx_nf", "n", ["rx_st"],          ["rx_nx", "iovdd"],          0.8),
    ]


def down_shift_blocks():
    return [
        Block("dn_p", "p", ["rx_st"], ["rx_dn", "vdd"], 3.0),
        Block("dn_n", "n", ["rx_st"], ["rx_dn", "vss"], 1.0),
    ]
