# ---------------------------------------------------------------------------
# test_second_runs.py: bench figures against second simulations
# ---------------------------------------------------------------------------

import pytest

from padring.bench.inout import LATCH_NETS, LATCH_STARTS, VOUT_DROP, slew_ramp
from padring.bench.measure import crossings, first_crossing, read_table, value_at
from padring.spice.runner import printed

from .conftest import devices


# ---------------------------------------------------------------------------
# drive: the driver devices alone
# ---------------------------------------------------------------------------

def driver_deck(netlist, kind, gate, rail, vpad):
    """The extracted driver devices of one kind between pad and rail, gates held."""
    lines = [f"Vgate gate 0 {gate}", f"Vrail rail 0 {rail}", f"Vpad pad 0 {vpad}"]
    count = 0
    for name, (drain, _, source, _), params in devices(netlist, kind):
        if {drain, source} != {"pad", rail_net(kind)}:
            continue
        count += 1
        ends = ["pad" if net == "pad" else "rail" for net in (drain, source)]
        words = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"{name} {ends[0]} gate {ends[1]} rail {kind} {words}")
    return count, "\n".join(lines)


def rail_net(kind):
    return "iovss" if kind == "sg13_hv_nmos" else "iovdd"


@pytest.mark.parametrize(("figure", "kind"), [("iol_ma", "sg13_hv_nmos"), ("ioh_ma", "sg13_hv_pmos")])
def test_drive_against_driver_alone(bench_run, corner, tmp_path, figure, kind):
    bench = bench_run("inout_16ma_drive", corner)
    if kind == "sg13_hv_nmos":
        gate, rail, vpad = bench.vddio, 0.0, VOUT_DROP
    else:
        gate, rail, vpad = 0.0, bench.vddio, bench.vddio - VOUT_DROP
    count, body = driver_deck(bench.netlist, kind, gate, rail, vpad)
    assert count == 16 if kind == "sg13_hv_nmos" else count == 48
    output = bench.simulate(body + "\n.control\nop\nlet current = abs(i(vpad))\nprint current\n"
                            ".endc\n.end\n", tmp_path, "driver")
    alone = [float(line.split("=")[1]) for line in output.splitlines()
             if line.strip().startswith("current =")]
    assert len(alone) == 1
    print(f"{corner} {figure}: bench {bench.figure(figure):.3f} mA, "
          f"driver alone {alone[0] * 1e3:.3f} mA")
    assert bench.figure(figure) == pytest.approx(alone[0] * 1e3, rel=0.03)


# ---------------------------------------------------------------------------
# receiver: DC transfer curve in each direction
# ---------------------------------------------------------------------------

TRANSFER = """Vvdd   vdd   0 {vdd}
Vvss   vss   0 0
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Ven    c2p_en 0 0
Vdout  c2p    0 0
Vpad   pad    0 0
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma
.control
set wr_singlescale
set wr_vecnames
stop after 5000
dc vpad 0 {vddio} 0.002
wrdata up.txt v(p2c)
dc vpad {vddio} 0 -0.002
wrdata down.txt v(p2c)
.endc
.end
"""


def test_trip_points_against_dc_transfer(bench_run, corner, tmp_path):
    bench = bench_run("inout_16ma_receiver", corner)
    bench.simulate(TRANSFER.format(vdd=bench.vdd, vddio=bench.vddio), tmp_path, "transfer")
    found = {}
    for name, direction in (("up", 1), ("down", -1)):
        table = read_table(tmp_path / f"{name}.txt", ("v(p2c)",))
        sweep = table["v-sweep"]
        points = crossings(sweep, table["v(p2c)"], bench.vdd / 2, direction)
        assert len(points) == 1, f"p2c crosses {len(points)} times sweeping {name}"
        found[name] = points[0]
    print(f"{corner}: transient {bench.figure('trip_rise_v'):.3f} / {bench.figure('trip_fall_v'):.3f} V,"
          f" DC {found['up']:.3f} / {found['down']:.3f} V")
    assert bench.figure("trip_rise_v") == pytest.approx(found["up"], abs=0.03)
    assert bench.figure("trip_fall_v") == pytest.approx(found["down"], abs=0.03)
    print(f"{corner}: hysteresis {bench.figure('hysteresis_v'):.3f} V, "
          f"DC {found['up'] - found['down']:.3f} V")
    assert bench.figure("hysteresis_v") == pytest.approx(found["up"] - found["down"], abs=0.05)


# ---------------------------------------------------------------------------
# toggle: single edges into the same load
# ---------------------------------------------------------------------------

EDGES = """Vvdd   vdd   0 {vdd}
Vvss   vss   0 0
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Ven    c2p_en 0 {vdd}
Vdout  c2p    0 pwl(0 0 2n 0 {edge_end} {vdd} 22n {vdd} {fall_end} 0)
Cpad   pad    0 {load}
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma
.control
set wr_singlescale
set wr_vecnames
stop after 20000
tran 20p 42n 0 20p
wrdata edges.txt v(c2p) v(pad)
.endc
.end
"""


# With c2p toggling at the highest rate the pad rises from 10 % to 90 %
# between the rise's own 10 % and 90 % times and is pulled down once the
# fall's 90 % time comes, so half a period must cover the larger of
# rise_90 - fall_90 and fall_10 - rise_10, each counted from its c2p edge.
# Single edges leave out how the pre-driver shortens a short pulse, so the
# rate reckoned from them is an upper bound; a bench reading above it, or
# under half of it, is wrong.
def single_edges(bench, folder, load):
    """Time, c2p and pad of one rising and one falling c2p edge into load."""
    ramp = slew_ramp()
    bench.simulate(EDGES.format(vdd=bench.vdd, vddio=bench.vddio, edge_end=2e-9 + ramp,
                                fall_end=22e-9 + ramp, load=load), folder, "edges")
    table = read_table(folder / "edges.txt", ("v(c2p)", "v(pad)"))
    return table["time"], table["v(c2p)"], table["v(pad)"]


def test_toggle_against_single_edges(bench_run, corner, tmp_path):
    toggle = bench_run("inout_16ma_toggle", corner)
    vdd, vddio = toggle.vdd, toggle.vddio
    time, c2p, pad = single_edges(toggle, tmp_path, "10p")
    rise_at = first_crossing(time, c2p, vdd / 2, 1)
    fall_at = first_crossing(time, c2p, vdd / 2, -1)
    rise_10 = first_crossing(time, pad, 0.1 * vddio, 1, after=rise_at) - rise_at
    rise_90 = first_crossing(time, pad, 0.9 * vddio, 1, after=rise_at) - rise_at
    fall_90 = first_crossing(time, pad, 0.9 * vddio, -1, after=fall_at) - fall_at
    fall_10 = first_crossing(time, pad, 0.1 * vddio, -1, after=fall_at) - fall_at
    half = max(rise_90 - fall_90, fall_10 - rise_10)
    reckoned = 1 / (2 * half) / 1e6
    print(f"{corner}: toggle {toggle.figure('rate_mhz'):.1f} MHz, from single edges "
          f"{reckoned:.1f} MHz (rise 10/90 % {rise_10 * 1e9:.2f}/{rise_90 * 1e9:.2f} ns, "
          f"fall 90/10 % {fall_90 * 1e9:.2f}/{fall_10 * 1e9:.2f} ns)")
    assert 0.5 * reckoned < toggle.figure("rate_mhz") <= reckoned


# ---------------------------------------------------------------------------
# delay: the same edges into 2 pF, read in the test
# ---------------------------------------------------------------------------

def test_delay_against_single_edges(bench_run, corner, tmp_path):
    bench = bench_run("inout_16ma_delay", corner)
    vdd, vddio = bench.vdd, bench.vddio
    time, c2p, pad = single_edges(bench, tmp_path, "2p")
    c2p_up = crossings(time, c2p, vdd / 2, 1)
    c2p_down = crossings(time, c2p, vdd / 2, -1)
    pad_up = crossings(time, pad, vddio / 2, 1)
    pad_down = crossings(time, pad, vddio / 2, -1)
    assert [len(c2p_up), len(c2p_down), len(pad_up), len(pad_down)] == [1, 1, 1, 1]
    rise, fall = (pad_up[0] - c2p_up[0]) * 1e9, (pad_down[0] - c2p_down[0]) * 1e9
    print(f"{corner}: bench rise {bench.figure('rise_ns'):.3f} fall {bench.figure('fall_ns'):.3f} ns, "
          f"single edges {rise:.3f} / {fall:.3f} ns")
    assert bench.figure("rise_ns") == pytest.approx(rise, rel=0.02)
    assert bench.figure("fall_ns") == pytest.approx(fall, rel=0.02)


# ---------------------------------------------------------------------------
# loopback: p2c read in a transient of its own
# ---------------------------------------------------------------------------

LOOPBACK = """Vvdd   vdd   0 {vdd}
Vvss   vss   0 0
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Ven    c2p_en 0 {vdd}
Vdout  c2p    0 pwl({dout})
Cpad   pad    0 5p
Cp2c   p2c    0 10f
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma
.control
set wr_singlescale
set wr_vecnames
stop after 40000
tran 0.1n {stop} 0 0.1n
wrdata loopback.txt v(c2p) v(p2c)
.endc
.end
"""
LOOPBACK_LEVELS = (1, 0, 1, 0)
LOOPBACK_HOLD = 100e-9


# OE stays high while Dout changes every 100 ns into 5 pF, another load and
# order than the truth bench's, and p2c is read 1 ns before each change
def test_loopback_against_own_transient(bench_run, corner, tmp_path):
    bench = bench_run("inout_16ma_truth", corner)
    points = [(0.0, 0.0)]
    for index, high in enumerate(LOOPBACK_LEVELS):
        start = (index + 1) * LOOPBACK_HOLD
        points += [(start, points[-1][1]), (start + slew_ramp(), high * bench.vdd)]
    stop = (len(LOOPBACK_LEVELS) + 1) * LOOPBACK_HOLD
    dout = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    bench.simulate(LOOPBACK.format(vdd=bench.vdd, vddio=bench.vddio, dout=dout, stop=stop),
                   tmp_path, "loopback")
    table = read_table(tmp_path / "loopback.txt", ("v(c2p)", "v(p2c)"))
    wrong = []
    for index, high in enumerate((0,) + LOOPBACK_LEVELS):
        sample = (index + 1) * LOOPBACK_HOLD - 1e-9
        p2c = value_at(table["time"], table["v(p2c)"], sample)
        expected = high * bench.vdd
        if abs(p2c - expected) > 0.1 * bench.vdd:
            wrong.append((index, high, p2c))
    # a row is a Dout level, wrong when any of its holds is
    rows = {high for _, high, _ in wrong}
    print(f"{corner}: loopback bench {bench.figure('loopback_wrong_rows'):.0f} wrong rows, "
          f"own transient {len(rows)} (wrong holds {wrong})")
    assert bench.figure("loopback_wrong_rows") == len(rows)


# ---------------------------------------------------------------------------
# leakage: supply currents settled after a power-up transient
# ---------------------------------------------------------------------------

POWER_UP = """Vvdd   vdd   0 pwl(0 0 {ramp} {vdd})
Vvss   vss   0 0
Viovdd iovdd 0 pwl(0 0 {ramp} {vddio})
Viovss iovss 0 0
Ven    c2p_en 0 pwl(0 0 {ramp} {oe})
Vdout  c2p    0 pwl(0 0 {ramp} {dout})
{pad}
Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma
.options method=gear
.control
set wr_singlescale
set wr_vecnames
stop after 20000
tran 5n {stop} 0 5n
let i_vdd = -i(vvdd)
let i_iovdd = -i(viovdd)
wrdata settled.txt i_vdd i_iovdd
.endc
.end
"""
POWER_UP_RAMP = 100e-9
POWER_UP_STOP = 20e-6


def power_up_deck(state, vdd, vddio):
    """A power-up deck of one leakage state: on_dD, or off_pP_dD with the pad held."""
    words = state.split("_")
    oe = words[0] == "on"
    dout = int(words[-1][1])
    if oe:
        pad = "* pad unloaded"
    else:
        pad = f"Vpad pad 0 pwl(0 0 {POWER_UP_RAMP} {int(words[1][1]) * vddio})"
    return POWER_UP.format(ramp=POWER_UP_RAMP, vdd=vdd, vddio=vddio, oe=oe * vdd,
                           dout=dout * vdd, pad=pad, stop=POWER_UP_STOP)


# The operating points of the bench start from nothing; here every supply and
# input ramps up from 0 V and the currents are read 20 us later. The largest
# state of each supply is run again.
@pytest.mark.parametrize("supply", ["vdd", "iovdd"])
def test_leakage_against_power_up(bench_run, corner, tmp_path, supply):
    bench = bench_run("inout_16ma_leakage", corner)
    states = {name[:-len(f"_{supply}_ua")]: value for name, value in bench.figures.items()
              if name.endswith(f"_{supply}_ua") and name != f"{supply}_ua"}
    assert len(states) == 6
    state = max(states, key=lambda name: abs(states[name]))
    bench.simulate(power_up_deck(state, bench.vdd, bench.vddio), tmp_path, "power_up")
    table = read_table(tmp_path / "settled.txt", ("i_vdd", "i_iovdd"))
    settled = abs(table[f"i_{supply}"][-1]) * 1e6
    print(f"{corner}: {supply} leakage {bench.figure(f'{supply}_ua'):.6g} uA in state {state}, "
          f"after power-up {settled:.6g} uA")
    assert bench.figure(f"{supply}_ua") == pytest.approx(settled, rel=0.10)


# ---------------------------------------------------------------------------
# settled power-down current: operating point from the unsafe latch state
# ---------------------------------------------------------------------------

POWERED_DOWN = """Vvdd   vdd   0 0
Vvss   vss   0 0
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vlow   pad_low  0 0
Vhigh  pad_high 0 {vddio}
Xlow  vss vss iovdd iovss p2c_low  pad_low  vdd vss rhio_inout_16ma
Xhigh vss vss iovdd iovss p2c_high pad_high vdd vss rhio_inout_16ma
{nodeset}
.control
op
let i_low = abs(i(vlow))
let i_high = abs(i(vhigh))
print i_low i_high
.endc
.end
"""


# The bench holds the level-shifter outputs for its operating point and lets
# them go in a transient; here the operating point alone is solved from a
# nodeset, which only starts the solver there.
def test_settled_powerdown_against_operating_point(bench_run, corner, tmp_path):
    bench = bench_run("inout_16ma_powerdown", corner)
    shares = dict(zip(LATCH_NETS, LATCH_STARTS["unsafe"]))
    nodes = [f"v(x{cell}.{net}_{copy})={shares[net] * bench.vddio}"
             for cell in ("low", "high") for copy in ("a", "b") for net in LATCH_NETS]
    deck = POWERED_DOWN.format(vddio=bench.vddio, nodeset=".nodeset " + " ".join(nodes))
    output = bench.simulate(deck, tmp_path, "powered_down")
    found = printed(output, ("i_low", "i_high"))
    for name in ("i_low", "i_high"):
        figure = bench.figure(f"{name}_unsafe_ua")
        print(f"{corner}: {name} settled from the unsafe start {figure:.6g} uA, "
              f"operating point {found[name] * 1e6:.6g} uA")
        assert figure == pytest.approx(found[name] * 1e6, rel=0.10)
