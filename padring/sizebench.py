# ---------------------------------------------------------------------------
# sizebench.py: DC sizing of the output driver fingers
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

BENCHES = Path(__file__).resolve().parent.parent / "benches"
FINGER_DECK = BENCHES / "sizing_finger.sp"
DRIVER_DECK = BENCHES / "sizing_driver.sp"

KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"

# ---------------------------------------------------------------------------
# targets and limits
# ---------------------------------------------------------------------------
TARGET_CURRENT    = 2e-3      # A per finger, at VOL and at VOH
VOUT_LOW          = 0.4       # V, VOL and vddio - VOH
LENGTH            = 0.45      # um
MARGIN            = 0.03      # added to the solved finger width
FINGER_STEP_NM    = 10        # finger widths are rounded up to this
DEVICE_GRID_NM    = 5
DEVICE_MAX_NM     = 10_000
DRIVER_FINGERS    = 8
DRIVER_PMOS_ROWS  = 3         # rows drawn in the driver deck
DRIVER_TOLERANCE  = 0.05
BISECTION_STEPS   = 30
BISECTION_TOL     = 0.001     # um of finger width
NMOS_BRACKET      = (1.0, 40.0)
PMOS_BRACKET      = (1.0, 160.0)
RUN_TIMEOUT       = 120       # s, a hung ngspice fails the run

FINGER_VALUES = (
    "finger_nmos_current",
    "finger_pmos_current",
    "finger_nmos_gate_cap",
    "finger_pmos_gate_cap",
)
DRIVER_VALUES = ("driver_nmos_current", "driver_pmos_current")


class SizingError(RuntimeError):
    pass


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
# output parsing
# ---------------------------------------------------------------------------
_VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
_ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


def parse_values(output: str, names: tuple[str, ...]) -> dict[str, float]:
    for line in output.splitlines():
        if _ERROR_LINE.search(line):
            raise SizingError(f"ngspice reported an error: {line.strip()}")

    values: dict[str, float] = {}
    for line in output.splitlines():
        match = _VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SizingError(f"unparsed value line: {line.strip()}") from None
        if not math.isfinite(value):
            raise SizingError(f"value is not finite: {line.strip()}")
        if name in values:
            raise SizingError(f"{name} is printed more than once")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"ngspice output lacks {', '.join(missing)}")
    return values


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
class Bench:
    """One run folder holding the kit's .spiceinit, used for every run."""

    def __init__(self, ngspice: str = "ngspice", pdk_root: str | None = None):
        self.ngspice = ngspice
        self.pdk_root = pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
        spiceinit = Path(self.pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SizingError(f"kit .spiceinit not found at {spiceinit}")

        self._folder = tempfile.TemporaryDirectory(prefix="sizebench-", dir="/tmp")
        self.folder = Path(self._folder.name)
        shutil.copy(spiceinit, self.folder / ".spiceinit")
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
        deck_name = f"run{self.runs:03d}_{deck.name}"
        (self.folder / deck_name).write_text(prepare_deck(text, corner, params))

        # The environment may name another kit in PDK, so it is always set here.
        env = dict(os.environ, PDK_ROOT=self.pdk_root, PDK=KIT, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(
                [self.ngspice, "-b", deck_name], cwd=self.folder, env=env,
                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                timeout=RUN_TIMEOUT)
        except FileNotFoundError:
            raise SizingError(f"ngspice not found as '{self.ngspice}'") from None
        except subprocess.TimeoutExpired:
            raise SizingError(f"ngspice timed out on {deck.name}") from None

        output = result.stdout + result.stderr
        if result.returncode != 0:
            tail = "\n".join(output.splitlines()[-5:])
            raise SizingError(f"ngspice exited with {result.returncode} on {deck.name}\n{tail}")
        return parse_values(output, names)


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


def solve(bench: Bench, corner: Corner) -> Sizing:
    reference = sum(PMOS_BRACKET) / 2
    nmos_solved = bisect_least(
        lambda width: measure_finger(bench, corner, width, reference)["finger_nmos_current"],
        TARGET_CURRENT, NMOS_BRACKET)
    pmos_solved = bisect_least(
        lambda width: measure_finger(bench, corner, nmos_solved, width)["finger_pmos_current"],
        TARGET_CURRENT, PMOS_BRACKET)

    if rows_for(nmos_solved * (1 + MARGIN)) > 1:
        raise SizingError("an NMOS stripe exceeds one device, the decks have one NMOS row")
    rows = rows_for(pmos_solved * (1 + MARGIN))
    nmos_finger = round_finger(nmos_solved, 1)
    pmos_finger = round_finger(pmos_solved, rows)
    if rows_for(pmos_finger) != rows:
        raise SizingError("rounding moved the PMOS finger to another row count")

    sizing = Sizing(corner, nmos_solved, pmos_solved, nmos_finger, pmos_finger, rows)

    # confirming run at the rounded widths
    values = measure_finger(bench, corner, nmos_finger, pmos_finger)
    for name in ("finger_nmos_current", "finger_pmos_current"):
        if values[name] < TARGET_CURRENT:
            raise SizingError(f"{name} is {values[name] * 1e3:.4f} mA at the rounded "
                              f"widths, below {TARGET_CURRENT * 1e3:g} mA")
    return sizing


# ---------------------------------------------------------------------------
# whole driver against one finger
# ---------------------------------------------------------------------------
@dataclass
class DriverComparison:
    device: str
    driver_current: float
    finger_current: float

    @property
    def expected(self) -> float:
        return DRIVER_FINGERS * self.finger_current

    @property
    def deviation(self) -> float:
        if self.finger_current <= 0:
            raise SizingError(f"{self.device} finger current is not positive")
        return abs(self.driver_current - self.expected) / self.expected


def worst_deviation(comparisons: list[DriverComparison]) -> DriverComparison:
    if not comparisons:
        raise SizingError("no driver comparison to judge")
    return max(comparisons, key=lambda comparison: comparison.deviation)


def check_driver(comparisons: list[DriverComparison]) -> None:
    worst = worst_deviation(comparisons)
    if worst.deviation > DRIVER_TOLERANCE:
        raise SizingError(
            f"{worst.device} driver gives {worst.driver_current * 1e3:.4f} mA against "
            f"{worst.expected * 1e3:.4f} mA for {DRIVER_FINGERS} fingers "
            f"({worst.deviation * 100:.2f} %, limit {DRIVER_TOLERANCE * 100:g} %)")


def compare_driver(bench: Bench, sizing: Sizing) -> list[DriverComparison]:
    if sizing.pmos_rows != DRIVER_PMOS_ROWS:
        raise SizingError(f"driver deck has {DRIVER_PMOS_ROWS} PMOS rows, "
                          f"sizing needs {sizing.pmos_rows}")
    finger = measure_finger(bench, sizing.corner, sizing.nmos_finger_w, sizing.pmos_finger_w)
    params = finger_params(sizing.nmos_finger_w, sizing.pmos_finger_w)
    del params["pmos_rows"]
    driver = bench.run(DRIVER_DECK, sizing.corner, params, DRIVER_VALUES)
    return [
        DriverComparison("NMOS", driver["driver_nmos_current"], finger["finger_nmos_current"]),
        DriverComparison("PMOS", driver["driver_pmos_current"], finger["finger_pmos_current"]),
    ]


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------
def format_report(sizing: Sizing, corners: dict[str, dict[str, float]],
                  comparisons: list[DriverComparison]) -> str:
    corner = sizing.corner
    lines = [
        "Output driver finger sizing",
        "",
        f"Sizing corner:  {corner.describe()}",
        f"Target:         {TARGET_CURRENT * 1e3:g} mA per finger at VOL = {VOUT_LOW:g} V "
        f"and VOH = vddio - {VOUT_LOW:g} V, L = {LENGTH:g} um",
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
        "",
        f"3 Driver of {DRIVER_FINGERS} fingers",
        "",
        f"The whole driver, simulated as separate devices at {corner.name}, is compared "
        f"with {DRIVER_FINGERS} times",
        f"the finger current. The limit is {DRIVER_TOLERANCE * 100:g} %.",
        "",
        f"{'device':<8}{'driver (mA)':>13}{'8 x finger (mA)':>17}{'deviation':>11}",
    ]
    for comparison in comparisons:
        lines.append(
            f"{comparison.device:<8}{comparison.driver_current * 1e3:>13.4f}"
            f"{comparison.expected * 1e3:>17.4f}{comparison.deviation:>11.3%}")
    return "\n".join(lines) + "\n"


def size_driver(corner: Corner, ngspice: str = "ngspice") -> str:
    with Bench(ngspice) as bench:
        sizing = solve(bench, corner)
        corners = {name: measure_finger(bench, entry, sizing.nmos_finger_w,
                                        sizing.pmos_finger_w)
                   for name, entry in CORNERS.items()}
        comparisons = compare_driver(bench, sizing)
        check_driver(comparisons)
    return format_report(sizing, corners, comparisons)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m padring.sizebench",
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
