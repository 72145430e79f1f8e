# ---------------------------------------------------------------------------
# finger.py: DC sizing of the output driver fingers
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..spec import SpecError, bound
from ..spice.runner import SpiceError, printed, run

BENCHES = Path(__file__).resolve().parents[2] / "benches"
FINGER_DECK = BENCHES / "sizing_finger.sp"

# ---------------------------------------------------------------------------
# targets and limits
# ---------------------------------------------------------------------------
VOUT_LOW          = 0.4       # V, VOL and vddio - VOH
LENGTH            = 0.45      # um
MARGIN            = 0.03      # added to the solved finger width
FINGER_STEP_NM    = 10        # finger widths are rounded up to this
DEVICE_GRID_NM    = 5
DEVICE_MAX_NM     = 10_000
DRIVER_FINGERS    = 8
BISECTION_STEPS   = 30
BISECTION_TOL     = 0.001     # um of finger width
NMOS_BRACKET      = (1.0, 40.0)
PMOS_BRACKET      = (1.0, 160.0)

FINGER_VALUES = (
    "finger_nmos_current",
    "finger_pmos_current",
    "finger_nmos_gate_cap",
    "finger_pmos_gate_cap",
)


class SizingError(RuntimeError):
    pass


def target_currents(fingers=DRIVER_FINGERS):
    """Sink and source current of one finger, the specification's IOL and IOH
    shared by the fingers, in A."""
    try:
        sink = bound("inout_16ma_iol", "min", "mA")
        source = bound("inout_16ma_ioh", "min", "mA")
    except SpecError as error:
        raise SizingError(f"specification: {error}") from None
    return {"finger_nmos_current": sink * 1e-3 / fingers,
            "finger_pmos_current": source * 1e-3 / fingers}


# ---------------------------------------------------------------------------
# corners
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temperature: float
    vddio: float

    def describe(self) -> str:
        return (f"{self.name} ({self.section}, {self.temperature:g} C, "
                f"vddio {self.vddio:.1f} V)")


CORNERS = {
    "ss": Corner("ss", "mos_ss", 125.0, 3.0),
    "tt": Corner("tt", "mos_tt", 25.0, 3.3),
}


# ---------------------------------------------------------------------------
# deck preparation
# ---------------------------------------------------------------------------
def _replace_once(text: str, pattern: str, line: str, what: str) -> str:
    result, count = re.subn(pattern, line, text, flags=re.MULTILINE)
    if count != 1:
        raise SizingError(f"deck has {count} {what} lines, expected exactly one")
    return result


def prepare_deck(text: str, corner: Corner, params: dict[str, str]) -> str:
    text = _replace_once(text, r"^\.lib\s+cornerMOShv\.lib\s+\S+[ \t]*$",
                         f".lib cornerMOShv.lib {corner.section}", ".lib cornerMOShv.lib")
    text = _replace_once(text, r"^\.temp\s+\S+[ \t]*$",
                         f".temp {corner.temperature:g}", ".temp")
    values = {"vddio": f"{corner.vddio:g}", **params}
    for name, value in values.items():
        text = _replace_once(text, rf"^\.param\s+{name}\s*=.*$",
                             f".param {name} = {value}", f".param {name}")
    return text


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
class Bench:
    """One run folder for every run of a sizing, each run in a folder of its own."""

    def __init__(self, ngspice: str = "ngspice", pdk_root: str | None = None,
                 base: Path | None = None):
        self.ngspice = ngspice
        self.pdk_root = pdk_root
        self._folder = tempfile.TemporaryDirectory(prefix="sizebench-", dir=base)
        self.folder = Path(self._folder.name)
        self.runs = 0

    def close(self) -> None:
        self._folder.cleanup()

    def __enter__(self) -> Bench:
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def run(self, deck: Path, corner: Corner, params: dict[str, str],
            names: tuple[str, ...]) -> dict[str, float]:
        try:
            text = deck.read_text()
        except OSError as error:
            raise SizingError(f"cannot read deck {deck}: {error}") from None
        self.runs += 1
        name = f"run{self.runs:03d}"
        try:
            output = run(prepare_deck(text, corner, params), self.folder / name, deck.stem,
                         ngspice=self.ngspice, pdk_root=self.pdk_root)
            return printed(output, names)
        except SpiceError as error:
            raise SizingError(f"{deck.name}: {error}") from None


# ---------------------------------------------------------------------------
# widths
# ---------------------------------------------------------------------------
def rows_for(finger_w: float) -> int:
    """Least number of rows that keeps every device of a stripe within 10 um."""
    return max(1, math.ceil(round(finger_w / 2 * 1000 / DEVICE_MAX_NM, 9)))


def round_finger(solved_w: float, rows: int) -> float:
    # A finger holds 2*rows devices on the 5 nm grid, so its width is a
    # multiple of rows*10 nm as well as of the 10 nm finger step.
    step = math.lcm(FINGER_STEP_NM, 2 * rows * DEVICE_GRID_NM)
    target = solved_w * (1 + MARGIN) * 1000
    return math.ceil(round(target / step, 6)) * step / 1000


def finger_params(nmos_finger_w: float, pmos_finger_w: float) -> dict[str, str]:
    rows = rows_for(pmos_finger_w)
    return {
        "vout_low":  f"{VOUT_LOW:g}",
        "length":    f"{LENGTH:g}u",
        "nmos_w":    f"{nmos_finger_w / 2:.6f}u",
        "pmos_w":    f"{pmos_finger_w / (2 * rows):.6f}u",
        "pmos_rows": str(rows),
    }


def bisect_least(current: Callable[[float], float], target: float,
                 bracket: tuple[float, float], steps: int = BISECTION_STEPS,
                 tolerance: float = BISECTION_TOL) -> float:
    """Least width, within tolerance, whose current reaches the target."""
    low, high = sorted(bracket)
    if current(low) >= target:
        raise SizingError(f"current at {low:g} um already reaches the target")
    if current(high) < target:
        raise SizingError(f"current at {high:g} um stays below the target")

    for _ in range(steps):
        if high - low <= tolerance:
            break
        middle = (low + high) / 2
        if current(middle) >= target:
            high = middle
        else:
            low = middle

    if high - low > tolerance:
        raise SizingError(f"bisection undecided after {steps} steps "
                          f"({low:.4f} to {high:.4f} um)")
    return high


# ---------------------------------------------------------------------------
# sizing
# ---------------------------------------------------------------------------
@dataclass
class Sizing:
    corner: Corner
    nmos_solved_w: float
    pmos_solved_w: float
    nmos_finger_w: float
    pmos_finger_w: float
    pmos_rows: int

    @property
    def nmos_device_w(self) -> float:
        return self.nmos_finger_w / 2

    @property
    def pmos_device_w(self) -> float:
        return self.pmos_finger_w / (2 * self.pmos_rows)


def measure_finger(bench: Bench, corner: Corner, nmos_finger_w: float,
                   pmos_finger_w: float) -> dict[str, float]:
    return bench.run(FINGER_DECK, corner, finger_params(nmos_finger_w, pmos_finger_w),
                     FINGER_VALUES)


def check_finger(values: dict[str, float], targets: dict[str, float]) -> None:
    """Fail when either device of a finger misses its share of IOL or IOH."""
    for name, target in targets.items():
        if name not in values:
            raise SizingError(f"no {name} to judge")
        if values[name] < target:
            raise SizingError(f"{name} is {values[name] * 1e3:.4f} mA, "
                              f"below {target * 1e3:g} mA")


def solve(bench: Bench, corner: Corner) -> Sizing:
    targets = target_currents()
    reference = sum(PMOS_BRACKET) / 2
    nmos_solved = bisect_least(
        lambda width: measure_finger(bench, corner, width, reference)["finger_nmos_current"],
        targets["finger_nmos_current"], NMOS_BRACKET)
    pmos_solved = bisect_least(
        lambda width: measure_finger(bench, corner, nmos_solved, width)["finger_pmos_current"],
        targets["finger_pmos_current"], PMOS_BRACKET)

    if rows_for(nmos_solved * (1 + MARGIN)) > 1:
        raise SizingError("an NMOS stripe exceeds one device, the decks have one NMOS row")
    rows = rows_for(pmos_solved * (1 + MARGIN))
    nmos_finger = round_finger(nmos_solved, 1)
    pmos_finger = round_finger(pmos_solved, rows)
    if rows_for(pmos_finger) != rows:
        raise SizingError("rounding moved the PMOS finger to another row count")

    # confirming run at the rounded widths
    check_finger(measure_finger(bench, corner, nmos_finger, pmos_finger), targets)
    return Sizing(corner, nmos_solved, pmos_solved, nmos_finger, pmos_finger, rows)


def check_drawn(bench: Bench, driver: dict, corner: Corner = CORNERS["ss"]) -> dict[str, float]:
    """Finger currents at the widths of a sizing file's [driver] section."""
    if rows_for(driver["pmos_finger_w"]) != driver["pmos_rows"]:
        raise SizingError(f"a PMOS finger of {driver['pmos_finger_w']:g} um needs "
                          f"{rows_for(driver['pmos_finger_w'])} rows, drawn in "
                          f"{driver['pmos_rows']}")
    if driver["nmos_fingers"] != driver["pmos_fingers"]:
        raise SizingError("the NMOS and PMOS drivers have different finger counts")
    values = measure_finger(bench, corner, driver["nmos_finger_w"], driver["pmos_finger_w"])
    check_finger(values, target_currents(driver["nmos_fingers"]))
    return values


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------
def format_report(sizing: Sizing, corners: dict[str, dict[str, float]]) -> str:
    corner = sizing.corner
    targets = target_currents()
    lines = [
        "Output driver finger sizing",
        "",
        f"Sizing corner:  {corner.describe()}",
        f"Target:         {targets['finger_nmos_current'] * 1e3:g} mA per NMOS finger at "
        f"VOL = {VOUT_LOW:g} V and {targets['finger_pmos_current'] * 1e3:g} mA per PMOS "
        f"finger at VOH = vddio - {VOUT_LOW:g} V, L = {LENGTH:g} um",
        f"Margin:         {MARGIN * 100:g} % on the solved width, finger width rounded up "
        f"to {FINGER_STEP_NM / 1000:g} um with every device on the "
        f"{DEVICE_GRID_NM / 1000:g} um grid",
        "",
        "1 Finger widths",
        "",
        "The widths below are those of one finger (one drain stripe between two",
        "gate stripes) and of one device of it.",
        "",
        f"{'quantity':<16}{'NMOS':>10}{'PMOS':>10}",
        f"{'solved (um)':<16}{sizing.nmos_solved_w:>10.3f}{sizing.pmos_solved_w:>10.3f}",
        f"{'finger_w (um)':<16}{sizing.nmos_finger_w:>10.2f}{sizing.pmos_finger_w:>10.2f}",
        f"{'rows':<16}{1:>10d}{sizing.pmos_rows:>10d}",
        f"{'devices':<16}{2:>10d}{2 * sizing.pmos_rows:>10d}",
        f"{'device w (um)':<16}{sizing.nmos_device_w:>10.3f}{sizing.pmos_device_w:>10.3f}",
        "",
        f"PMOS/NMOS width ratio: {sizing.pmos_finger_w / sizing.nmos_finger_w:.3f}",
        "",
        "2 Finger currents and gate capacitance",
        "",
        "Each corner is simulated at the chosen widths. The gate capacitance is the",
        "charge of a 0 to vddio gate ramp divided by vddio, with drain, source and",
        "bulk on the rail of the driver.",
        "",
        f"{'corner':<8}{'temp (C)':>10}{'vddio (V)':>11}{'IOL (mA)':>10}{'IOH (mA)':>10}"
        f"{'Cg n (fF)':>11}{'Cg p (fF)':>11}",
    ]
    for name, values in corners.items():
        entry = CORNERS[name]
        lines.append(
            f"{name:<8}{entry.temperature:>10g}{entry.vddio:>11.1f}"
            f"{values['finger_nmos_current'] * 1e3:>10.4f}"
            f"{values['finger_pmos_current'] * 1e3:>10.4f}"
            f"{values['finger_nmos_gate_cap'] * 1e15:>11.2f}"
            f"{values['finger_pmos_gate_cap'] * 1e15:>11.2f}")
    lines += [
        "",
        "One gate stripe carries half of the finger capacitance, and each pre-driver",
        f"copy drives one stripe of each of the {DRIVER_FINGERS} fingers.",
    ]
    return "\n".join(lines) + "\n"


def size_driver(corner: Corner, ngspice: str = "ngspice") -> str:
    with Bench(ngspice) as bench:
        sizing = solve(bench, corner)
        corners = {name: measure_finger(bench, entry, sizing.nmos_finger_w,
                                        sizing.pmos_finger_w)
                   for name, entry in CORNERS.items()}
    return format_report(sizing, corners)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m padring.bench.finger",
                                     description="Size the output driver fingers.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss")
    parser.add_argument("--out", type=Path, default=Path("build/sizing/report.txt"))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        report = size_driver(CORNERS[args.corner], args.ngspice)
    except SizingError as error:
        print(f"sizebench: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report)
    sys.stdout.write(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
