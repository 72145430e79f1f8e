# ---------------------------------------------------------------------------
# study.py: critical charge of every node, and node pairs at the slow corner
# ---------------------------------------------------------------------------

import json
import math
import os
import queue
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..bench.measure import MeasureError, read_table
from ..spice.runner import SpiceError, bench_deck, run
from . import judge
from .judge import CRITERIA, STATES

# ---------------------------------------------------------------------------
# strike and run conditions
# ---------------------------------------------------------------------------

STRIKE_AT      = 0.2e-9      # s; the run starts from its operating point
TAU_RISE       = 20e-12      # s, double exponential of the collected current
TAU_FALL       = 200e-12
MAX_STEP       = 10e-12      # s
STEADY_SPAN    = 5e-9        # s after the strike, steady states
TOGGLE_AFTER   = 1e-9        # s from the strike to the c2p edge
REFERENCE_SPAN = 10e-9       # s after the strike, unstruck toggling runs
EDGE_MARGIN    = 0.5e-9      # s past the latest edge that still holds
C2P_RAMP       = 0.125e-9    # s, full swing; 0.1 ns from 10 % to 90 %
STEP_FACTOR    = 20          # time steps allowed over stop / MAX_STEP

CHARGE         = 2e-12       # C, every node in every state, in CI
RANGE_CHARGE   = 10e-12      # C, the datasheet's range, outside CI
FLOOR          = 0.1e-12     # C, lowest charge of a search
TARGET         = 1e-12       # C, the specification's least critical charge
PRECISION      = 1.1         # a search stops when its bounds lie within this ratio
PAIR_CHARGE    = 1e-12       # C on each node of a pair
NEAR           = 10.0        # um between the diffusions of a pair struck for nearness
FLOOR_VOLTS    = 0.01        # V, least disturbance that counts towards a pair
RUN_LIMIT      = 4000        # runs per cell and corner

# The kit's cell collapses the time step without these: 1e-7 S across every
# SPICE diode junction and 1e12 Ohm from every node carry its dantenna
# diodes through forward bias.  The kit's MOS models take no gmin, so only
# the receiver's dpantenna and the strike's own junction pass up to 0.33 uA
# more at 3.3 V; itl4 bounds the iterations of each time point.
SOLVER_OPTIONS = "gmin=1e-7 rshunt=1e12 itl1=100 itl4=10"

FIGURES = {"mid": "qcrit_min_pc", "level": "qcrit_level_min_pc",
           "edge": "qcrit_edge_min_pc", "p2c": "qcrit_p2c_min_pc"}


class StudyError(Exception):
    pass


# ---------------------------------------------------------------------------
# the cell under study
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Subject:
    deck: str                  # deck template in benches/
    nodes: tuple               # struck Node list
    skipped: tuple             # Skipped list
    ports: tuple               # nets probed by their own name
    watch: tuple               # nets whose disturbance selects pairs
    holder: dict               # n and p: element lines of one 2 mA finger
    diffusion: dict = field(default_factory=dict)   # schematic net -> boxes, um

    def probe(self, net):
        return net if net in self.ports else f"xdut.{net}"


def holder_lines(driver):
    """One 2 mA finger of the drive ladder, NMOS and PMOS, from the sizing's [driver]."""
    nmos_w = driver["nmos_finger_w"] / 2
    pmos_w = driver["pmos_finger_w"] / (2 * driver["pmos_rows"])
    count_p = 2 * driver["pmos_rows"]
    n = [f"Xhold_n{i} pad iovdd iovss iovss sg13_hv_nmos w={nmos_w:.6g}u "
         f"l={driver['nmos_l']:.6g}u" for i in range(2)]
    p = [f"Xhold_p{i} pad iovss iovdd iovdd sg13_hv_pmos w={pmos_w:.6g}u "
         f"l={driver['pmos_l']:.6g}u" for i in range(count_p)]
    return {"n": "\n".join(n), "p": "\n".join(p), "": ""}


# ---------------------------------------------------------------------------
# one run
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Strike:
    net: str
    polarity: str     # - pulls the node down, + pushes it up
    charge: float     # C


@dataclass(frozen=True)
class Run:
    state: str
    strikes: tuple
    stop: float

    def label(self):
        hits = " ".join(f"{s.net}{s.polarity}{s.charge * 1e12:.3g}pC" for s in self.strikes)
        return f"{self.state} {hits or 'unstruck'}"


@dataclass
class Result:
    run: Run
    error: str = ""
    upsets: dict = field(default_factory=dict)
    reach: float = None
    deviations: dict = field(default_factory=dict)
    seconds: float = 0.0
    table: dict = None


def strike_lines(subject, strikes):
    """The collected current of each strike, across the struck junction.

    The current runs between the node and the substrate or well of its
    diffusion, and a diode there stands for the junction's forward bias.  The
    extracted devices' own junctions are far too small to stop the source
    (about 1 uA at 1 V forward on a pre-driver drain), so without it a strike
    drives its node many volts past the rails.
    """
    nodes = {node.net: node for node in subject.nodes}
    lines = []
    for index, strike in enumerate(strikes):
        if strike.polarity not in ("+", "-"):
            raise StudyError(f"polarity {strike.polarity!r} is neither + nor -")
        if not strike.charge > 0:
            raise StudyError(f"strike charge {strike.charge} is not positive")
        if strike.net not in nodes:
            raise StudyError(f"{strike.net} is not a struck node")
        returns = nodes[strike.net].returns(strike.polarity)
        if not returns:
            raise StudyError(f"{strike.net} holds no junction of polarity {strike.polarity}")
        amplitude = strike.charge / (TAU_FALL - TAU_RISE)
        node = subject.probe(strike.net)
        body = subject.probe(returns[0])
        ends = f"{node} {body}" if strike.polarity == "-" else f"{body} {node}"
        lines.append(f"Istrike{index} {ends} exp(0 {amplitude:.6g} {STRIKE_AT:.6g} "
                     f"{TAU_RISE:.6g} {STRIKE_AT:.6g} {TAU_FALL:.6g})")
        for number, well in enumerate(returns):
            well = subject.probe(well)
            ends = f"{well} {node}" if strike.polarity == "-" else f"{node} {well}"
            lines.append(f"Dstrike{index}_{number} {ends} strike_junction")
    return "\n".join(lines)


def c2p_wave(state, vdd):
    start = state.start * vdd
    if not state.toggles:
        return f"0 {start:.6g}"
    edge = STRIKE_AT + TOGGLE_AFTER
    return (f"0 {start:.6g} {edge:.6g} {start:.6g} "
            f"{edge + C2P_RAMP:.6g} {(1 - state.start) * vdd:.6g}")


def deck_for(subject, setting, run_):
    state = STATE_BY_NAME[run_.state]
    probes = " ".join(f"v({subject.probe(net)})" for net in subject.watch)
    values = {"vdd": setting.vdd, "vddio": setting.vddio,
              "enable": state.enable * setting.vdd, "c2p_wave": c2p_wave(state, setting.vdd),
              "holder": subject.holder[state.holder],
              "strikes": strike_lines(subject, run_.strikes),
              "options": SOLVER_OPTIONS, "step_limit": int(STEP_FACTOR * run_.stop / MAX_STEP),
              "max_step": MAX_STEP, "stop": run_.stop, "probes": probes}
    return bench_deck(subject.deck, setting, values)


STATE_BY_NAME = {state.name: state for state in STATES}


def evaluate(subject, setting, run_, table, references):
    """Upsets, edge reach and disturbances of one finished run."""
    state = STATE_BY_NAME[run_.state]
    reference = references.get(run_.state)
    reach = reference.reach if reference is not None else None
    upsets, own_reach = judge.upsets(state, table, setting.vdd, setting.vddio, reach)
    deviations = {}
    if reference is not None:
        columns = {"pad": "v(pad)", "p2c": "v(p2c)"}
        columns.update({net: f"v({subject.probe(net)})" for net in subject.watch})
        for net, column in columns.items():
            deviations[net] = judge.deviation(table, reference.table, column)
    return upsets, own_reach, deviations


class Pool:
    """Runs in parallel, one ngspice thread and one folder a worker."""

    def __init__(self, subject, setting, workers):
        self.subject = subject
        self.setting = setting
        self.workers = workers
        self.folders = queue.Queue()
        for index in range(workers):
            folder = setting.folder / "upset" / f"w{index:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            self.folders.put(folder)
        self.count = 0
        self.seconds = 0.0
        self.failed = []

    def _one(self, run_, references, keep_table):
        folder = self.folders.get()
        began = time.monotonic()
        result = Result(run_)
        try:
            run(deck_for(self.subject, self.setting, run_), folder, "strike")
            columns = ["v(pad)", "v(p2c)"] + [f"v({self.subject.probe(net)})"
                                               for net in self.subject.watch]
            table = read_table(folder / "strike.txt", columns)
            result.upsets, result.reach, result.deviations = evaluate(
                self.subject, self.setting, run_, table, references)
            if keep_table:
                result.table = table
        except (SpiceError, MeasureError, StudyError) as error:
            result.error = str(error)
            kept = self.setting.folder / "upset" / "failed" / f"run{id(result):x}"
            kept.mkdir(parents=True, exist_ok=True)
            for name in ("strike.sp", "strike.log"):
                if (folder / name).is_file():
                    shutil.copy(folder / name, kept / name)
        finally:
            result.seconds = time.monotonic() - began
            self.folders.put(folder)
        return result

    def map(self, runs, references, keep_table=False):
        if self.count + len(runs) > RUN_LIMIT:
            raise StudyError(f"{self.count + len(runs)} runs would pass the limit of "
                             f"{RUN_LIMIT} for one cell and corner")
        with ThreadPoolExecutor(max_workers=self.workers) as executor:
            results = list(executor.map(lambda r: self._one(r, references, keep_table), runs))
        self.count += len(results)
        self.seconds += sum(result.seconds for result in results)
        self.failed += [result for result in results if result.error]
        return results


# ---------------------------------------------------------------------------
# searches and figures
# ---------------------------------------------------------------------------

def next_charge(low, high):
    """The next charge of a search in log charge, or None once its bounds meet."""
    if low is None:
        return FLOOR
    if high / low <= PRECISION:
        return None
    return math.sqrt(low * high)


@dataclass
class Search:
    net: str
    polarity: str
    state: str
    criterion: str
    low: float = None     # highest charge that held
    high: float = CHARGE  # least charge that upset

    def charge(self):
        if self.low is None and self.high <= FLOOR:
            return None
        return next_charge(self.low, self.high)

    def record(self, charge, upset):
        if upset:
            self.high = charge
        else:
            self.low = charge


def least_charges(found, charge=CHARGE):
    """Figure of each criterion: the least critical charge over its entries, in pC.

    found maps (net, polarity, state, criterion) to the least charge that
    upset, or None where the node held at charge; an entry that held counts as
    charge, so the figure is charge when every node held.
    """
    figures = {}
    for criterion, name in FIGURES.items():
        entries = [value if value is not None else charge
                   for (_, _, _, which), value in found.items() if which == criterion]
        if not entries:
            raise StudyError(f"no run was judged by the {criterion} criterion")
        figures[name] = min(entries) * 1e12
    return figures


def write_table(path, found, names, charge=CHARGE):
    """Every node, polarity, state and criterion with its least charge in pC."""
    lines = ["node,net,polarity,state,criterion,charge_pc,bound"]
    for (net, polarity, state, criterion), least in sorted(found.items()):
        if least is None:
            value, bound = charge, "at least"
        elif least <= FLOOR:
            value, bound = least, "at most"
        else:
            value, bound = least, "within 10 %"
        lines.append(f"{names[net]},{net},{polarity},{state},{criterion},"
                     f"{value * 1e12:.4g},{bound}")
    Path(path).write_text("\n".join(lines) + "\n")


def box_distance(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def node_distance(diffusion, first, second):
    """Nearest distance in um between two schematic nets' diffusions."""
    for net in (first, second):
        if not diffusion.get(net):
            raise StudyError(f"the diffusion map holds no diffusion of {net}")
    return min(box_distance(a, b) for a in diffusion[first] for b in diffusion[second])


def pairs_to_strike(nodes, diffusion):
    """(first, second, distance) of every pair near each other or of one function across copies."""
    found = []
    for index, first in enumerate(nodes):
        for second in nodes[index + 1:]:
            distance = node_distance(diffusion, first.schematic, second.schematic)
            across = ({first.copy, second.copy} == {"a", "b"}
                      and first.function == second.function)
            if distance <= NEAR or across:
                found.append((first, second, distance))
    return found


def agrees(first, second):
    """True when two single strikes disturb one watched net the same way."""
    for net, value in first.items():
        other = second.get(net)
        if other is None:
            continue
        if abs(value) >= FLOOR_VOLTS and abs(other) >= FLOOR_VOLTS and value * other > 0:
            return True
    return False


# ---------------------------------------------------------------------------
# the study
# ---------------------------------------------------------------------------

def study(subject, setting, workers, pairs=True, charge=CHARGE, log=print):
    began = time.monotonic()
    pool = Pool(subject, setting, workers)
    log(f"# {len(subject.nodes)} nodes struck, "
        f"{sum(len(node.kinds) for node in subject.nodes)} node polarities")
    for node in subject.nodes:
        log(f"#   {node.net:24s} {node.schematic:22s} copy {node.copy} {node.function:9s} "
            f"diffusion {node.kinds}")
    for skipped in subject.skipped:
        log(f"#   not struck: {skipped.net} ({skipped.reason})")

    # unstruck runs of every state
    runs = []
    for state in STATES:
        stop = STRIKE_AT + (REFERENCE_SPAN if state.toggles else STEADY_SPAN)
        runs.append(Run(state.name, (), stop))
    references = {}
    for result in pool.map(runs, {}, keep_table=True):
        if result.error:
            raise StudyError(f"unstruck run {result.run.label()} failed: {result.error}")
        if any(result.upsets.values()):
            raise StudyError(f"unstruck run {result.run.label()} upsets: {result.upsets}")
        references[result.run.state] = result
    stops = {}
    for state in STATES:
        if state.toggles:
            stops[state.name] = references[state.name].reach + judge.EDGE_LATE + EDGE_MARGIN
            if stops[state.name] > references[state.name].run.stop:
                raise StudyError(f"the unstruck {state.name} edge comes too late to judge")
        else:
            stops[state.name] = STRIKE_AT + STEADY_SPAN
    for state in STATES:
        if state.toggles:
            log(f"# unstruck {state.name}: pad at its new level "
                f"{(references[state.name].reach - STRIKE_AT - TOGGLE_AFTER) * 1e9:.3f} ns "
                "after the c2p edge")

    # every node at the study's charge in every state
    singles = [Run(state.name, (Strike(node.net, polarity, charge),), stops[state.name])
               for node in subject.nodes for polarity in node.polarities() for state in STATES]
    single_results = pool.map(singles, references)
    searches = []
    found = {}
    for result in single_results:
        if result.error:
            continue
        strike = result.run.strikes[0]
        state = STATE_BY_NAME[result.run.state]
        for criterion in state.criteria():
            key = (strike.net, strike.polarity, state.name, criterion)
            found[key] = None
            if result.upsets[criterion]:
                searches.append(Search(*key, high=charge))

    # searches in log charge where a node upset
    cache = {}
    while True:
        wanted = {}
        for search in searches:
            point = search.charge()
            if point is not None and (search.net, search.polarity, search.state, point) \
                    not in cache:
                wanted[(search.net, search.polarity, search.state, point)] = Run(
                    search.state, (Strike(search.net, search.polarity, point),),
                    stops[search.state])
        if not wanted:
            break
        for key, result in zip(wanted, pool.map(list(wanted.values()), references)):
            cache[key] = result
        for search in searches:
            point = search.charge()
            if point is None:
                continue
            result = cache[(search.net, search.polarity, search.state, point)]
            if result.error:
                search.low = search.high = point    # stops the search; the run fails the study
                continue
            search.record(point, result.upsets[search.criterion])
    for search in searches:
        found[(search.net, search.polarity, search.state, search.criterion)] = search.high

    figures = least_charges(found, charge)
    names = {node.net: node.schematic for node in subject.nodes}
    write_table(setting.folder / "upset.csv", found, names, charge)
    misses = sorted((least, net, polarity, state, criterion)
                    for (net, polarity, state, criterion), least in found.items()
                    if least is not None and least < TARGET)
    log(f"# {len(misses)} node, polarity, state and criterion entries under "
        f"{TARGET * 1e12:g} pC")
    log(f"#   {'node':22s} {'pol':3s} {'state':12s} {'criterion':9s} charge")
    for least, net, polarity, state, criterion in misses:
        mark = "<=" if least <= FLOOR else "  "
        log(f"#   {names[net]:22s} {polarity:3s} {state:12s} {criterion:9s} "
            f"{mark}{least * 1e12:.3f} pC")

    # pairs at 1 pC each, in agreeing polarities and states; a criterion that
    # either node upsets alone at that charge says nothing of the pair
    pair_rows = []
    if pairs:
        deviation = {(r.run.strikes[0].net, r.run.strikes[0].polarity, r.run.state):
                     r.deviations for r in single_results if not r.error}

        def alone(net, polarity, state, criterion):
            least = found.get((net, polarity, state, criterion))
            return least is not None and least <= PAIR_CHARGE

        plan, where, covered = [], [], 0
        for first, second, distance in pairs_to_strike(subject.nodes, subject.diffusion):
            for first_polarity in first.polarities():
                for second_polarity in second.polarities():
                    for state in STATES:
                        a = deviation.get((first.net, first_polarity, state.name))
                        b = deviation.get((second.net, second_polarity, state.name))
                        if a is None or b is None or not agrees(a, b):
                            continue
                        open_criteria = [c for c in state.criteria()
                                         if not alone(first.net, first_polarity, state.name, c)
                                         and not alone(second.net, second_polarity,
                                                       state.name, c)]
                        if not open_criteria:
                            covered += 1
                            continue
                        plan.append(Run(state.name, (
                            Strike(first.net, first_polarity, PAIR_CHARGE),
                            Strike(second.net, second_polarity, PAIR_CHARGE)), stops[state.name]))
                        where.append((first, second, distance, open_criteria))
        log(f"# {len(plan)} pair runs; {covered} more left out, since one of their nodes "
            f"upsets alone at {PAIR_CHARGE * 1e12:g} pC under every criterion of the state")
        for (first, second, distance, open_criteria), result in zip(
                where, pool.map(plan, references)):
            if result.error:
                continue
            hit = [criterion for criterion in open_criteria if result.upsets[criterion]]
            if hit:
                pair_rows.append((distance, first.schematic, second.schematic, result.run, hit))
        pair_rows.sort(key=lambda row: row[0])
        log(f"# {len(pair_rows)} pair runs upset where neither node alone does")
        for distance, first, second, run_, hit in pair_rows:
            polarities = "".join(strike.polarity for strike in run_.strikes)
            log(f"#   {distance:7.2f} um  {first:20s} {second:20s} {polarities} "
                f"{run_.state:12s} {','.join(hit)}")
        figures["pair_spacing_min_um"] = pair_rows[0][0] if pair_rows else NEAR

    wall = time.monotonic() - began
    log(f"# {pool.count} runs, {len(pool.failed)} failed, "
        f"{pool.seconds / max(pool.count, 1):.2f} s a run, {wall:.0f} s on {workers} workers")
    for result in pool.failed:
        log(f"# failed: {result.run.label()}: {result.error}")
    if pool.failed:
        raise StudyError(f"{len(pool.failed)} of {pool.count} runs failed")
    figures["runs"] = pool.count
    figures["failed_runs"] = len(pool.failed)
    return figures
