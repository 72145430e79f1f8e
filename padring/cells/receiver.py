# ---------------------------------------------------------------------------
# receiver.py: secondary resistor, clamps, Schmitt trigger and down-shift
# ---------------------------------------------------------------------------

from ..layout.canvas import Box, contacts, prims, snap
from ..layout.matrix import Block, thick_well_reach

# Schmitt trigger beside the NMOS driver under the lower iovss rail, the
# down-shift inverter on vdd in the corridor right of the pre-driver
RX_Y = 24.0
RX_X = 46.0
RX_LINE = 75.6           # rx_st up the right corridor
RES_X = 66.0             # rppd under the PMOS drain strap nearest this x
RES_Y = 49.0
DIODE_LIFT = 0.31        # p+ diode above the Schmitt trigger's PMOS diffusion edge
DIODE_WELL = 0.60        # NWell past the p+ diode, over NW.c
DN_Y = 117.4
DN_X = 72.6
DN_VDD = 74.4
DN_OUT = 76.6
DN_VSS = 77.2


# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------

def schmitt_blocks(r):
    """Schmitt trigger on iovdd, and the gate-grounded NMOS that clamps rx_in to iovss."""
    fingers = r["clamp_nmos_fingers"]
    return [
        Block("rx_p",  "p", ["rx_in", "rx_in"], ["iovdd", "rx_px", "rx_st"], r["st_pmos_w"], r["st_l"]),
        Block("rx_pf", "p", ["rx_st"],          ["rx_px", "iovss"],          r["st_fb_pmos_w"], r["st_l"]),
        Block("rx_n",  "n", ["rx_in", "rx_in"], ["rx_st", "rx_nx", "iovss"], r["st_nmos_w"], r["st_l"]),
        Block("rx_nf", "n", ["rx_st"],          ["rx_nx", "iovdd"],          r["st_fb_nmos_w"], r["st_l"]),
        Block("rx_cn", "n", ["iovss"] * fingers,
              [("iovss" if index % 2 == 0 else "rx_in") for index in range(fingers + 1)],
              r["clamp_nmos_w"], r["st_l"]),
    ]


def down_shift_blocks(r):
    """Down-shift inverter on vdd; its NMOS body is the common substrate."""
    return [
        Block("dn_p", "p", ["rx_st"], ["rx_dn", "vdd"], r["down_pmos_w"], r["st_l"]),
        Block("dn_n", "n", ["rx_st"], ["rx_dn", "vss"], r["down_nmos_w"], r["st_l"]),
    ]


# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------

def draw_receiver(canvas, rx, down, core, pmos, nmos, rec, vss_tap):
    """Secondary resistor, clamp diodes and Schmitt trigger low; the down-shift high."""
    # Schmitt trigger with the diodes at its right, in its own matrix
    x_diode = snap(RX_X + 6.0)
    places = {"rx_p": RX_X, "rx_pf": snap(RX_X + 2.4), "rx_n": RX_X, "rx_nf": snap(RX_X + 2.4),
              "rx_cn": x_diode}
    for block in rx.blocks:
        block.row.x0 = places[block.name]
    pad_strap = min(pmos.drain_boxes, key=lambda box: abs(box.cx - RES_X))
    x_res = snap(pad_strap.cx)
    y_res = RES_Y

    def stubs(geometry):
        y_p, p_top, _, _, y_n, _, y_ptap = geometry
        return [
            ("iovdd", snap(RX_X + 4.0), RX_Y + 0.5, True),
            ("iovss", snap(RX_X - 0.5), y_ptap + 0.5, True),
            ("rx_in", x_diode + 0.6, y_p + DIODE_LIFT + rec["dp_l"] / 2, True),
            ("rx_in", x_res, y_res - 1.53, True),
            ("rx_st", RX_LINE, DN_Y - 0.4, False),
        ]

    guess = stubs((RX_Y + 1, RX_Y + 2, 0, 0, RX_Y + 40, 0, RX_Y + 45))
    geometry = rx.geometry(RX_Y, rx.tracks(canvas, places, guess))
    y_p, p_top, _, _, y_n, _, y_ptap = geometry
    channel = rx.draw(canvas, RX_Y, places, stubs(geometry))
    channel.draw(canvas)

    # p+ diode in the Schmitt trigger's well; the NMOS clamp sits below it
    reach = thick_well_reach(canvas.rules)
    y_dp = y_p + DIODE_LIFT + rec["dp_l"] / 2
    canvas.place("rx_dp_diode", x_diode + rec["dp_w"] / 2, y_dp)
    canvas.layouter.add_wire(net=canvas.nets["iovdd"], wire=prims["NWell"],
                             shape=Box(rx.ntap.x0 - reach, RX_Y - reach,
                                       x_diode + rec["dp_w"] + DIODE_WELL, p_top + reach).rect())
    box = Box(x_diode, y_dp - rec["dp_l"] / 2, x_diode + rec["dp_w"], y_dp + rec["dp_l"] / 2)
    _diode_contacts(canvas, "rx_in", box, True)

    # secondary resistor: pad strap down to its upper head, rx_in from the lower one
    canvas.place("rx_r", x_res, y_res)
    canvas.wire("pad", "Metal2", Box(pad_strap.x0, y_res + 1.3, pad_strap.x1, pad_strap.y0 + 0.1))
    canvas.via("pad", "Metal1", Box(x_res - 0.6, y_res + 1.385, x_res + 0.6, y_res + 1.675))

    # taps: ntap down to the NMOS driver's outer ring, ptap up to the iovss rail
    ring = nmos.outer_ring
    canvas.wire("iovdd", "Metal1", Box(RX_X - 0.4, ring.y1 - 0.5, RX_X + 0.4, RX_Y + 0.5))
    piece = rx.ptap.grown(-0.3, -0.1)
    piece = Box(piece.x0 + 1.0, piece.y0, piece.x1, piece.y1)
    canvas.wire("iovss", "Metal2", piece)
    canvas.via("iovss", "Metal1", piece)
    canvas.via("iovss", "Metal2", piece)

    # down-shift inverter on vdd
    places = {"dn_p": DN_X, "dn_n": DN_X}
    for block in down.blocks:
        block.row.x0 = places[block.name]
    extra = [
        ("rx_st", RX_LINE, DN_Y - 0.4, False),
        ("vdd", DN_VDD, DN_Y + 0.5, True),
        ("vdd", DN_VDD, core.handover, False),
        ("rx_dn", DN_OUT, core.handover, False),
        ("vss", DN_VSS, vss_tap, False),
    ]
    channel = down.draw(canvas, DN_Y, places, extra)
    channel.draw(canvas)
    core.riser("vdd", DN_VDD)
    core.riser("rx_dn", DN_OUT)
    vss = Box(DN_VSS - 0.1, vss_tap - 0.4, DN_VSS + 0.1, vss_tap + 0.4)
    canvas.wire("vss", "Metal2", vss)
    canvas.via("vss", "Metal2", Box(vss.x0 - 0.005, vss_tap - 0.3, vss.x1 + 0.005, vss_tap + 0.3))
    piece = down.ptap.grown(-0.3, -0.1)
    piece = Box(piece.x0, piece.y0, min(piece.x1, DN_VDD - 0.55), piece.y1)
    canvas.wire("iovss", "Metal2", piece)
    canvas.via("iovss", "Metal1", piece)
    canvas.via("iovss", "Metal2", piece)


def _diode_contacts(canvas, net, box, ptap):
    """Contacts and Metal1 on a clamp diode; the Metal1 overlaps it by M1.c1."""
    contacts(canvas, net, box, ptap)
    canvas.wire(net, "Metal1", box.grown(canvas.rules["M1.c1"]))
