# ---------------------------------------------------------------------------
# schematic_bench.py: pre-driver and receiver schematic benches
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PDK = "ihp-sg13g2"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# corners
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    mos: str
    res: str
    dio: str
    temp: float
    vdd: float
    vdd_low: float
    vddio: float


# vdd_low is 0.9 V at ss and the same fraction of nominal at tt. The level
# shifters are checked there with the power-down control released.
CORNERS = {
    "tt": Corner(mos="mos_tt", res="res_typ", dio="dio_tt", temp=25,
                 vdd=1.20, vdd_low=1.00, vddio=3.30),
    "ss": Corner(mos="mos_ss", res="res_wcs", dio="dio_ss", temp=125,
                 vdd=1.08, vdd_low=0.90, vddio=3.00),
}


def corner_include(name: str) -> str:
    corner = CORNERS[name]
    return (
        f"* corner {name}\n"
        f".lib cornerMOSlv.lib {corner.mos}\n"
        f".lib cornerMOShv.lib {corner.mos}\n"
        f".lib cornerRES.lib {corner.res}\n"
        f".lib cornerDIO.lib {corner.dio}\n"
        f".temp {corner.temp}\n"
        f".param vdd_nom={corner.vdd} vdd_low={corner.vdd_low}"
        f" vddio={corner.vddio}\n"
    )


# ---------------------------------------------------------------------------
# figures and limits
# ---------------------------------------------------------------------------

STAGES = (
    "pu_core", "pu_shift", "pu_override", "pu_buffer", "pu_driver",
    "pd_core", "pd_shift", "pd_override", "pd_buffer",
)

FIGURES = {
    "predriver": (
        "static_on_a", "static_on_b", "pdn_trip_a", "pdn_trip_b",
        "truth_rows", "truth_rows_low", "truth_rows_trip",
        "delay_rise", "delay_fall", "rise_break", "fall_break",
        *(f"{edge}_{stage}" for edge in ("rise", "fall") for stage in STAGES),
        "off_pu_gap_a", "off_pu_gap_b", "off_pd_a", "off_pd_b",
        "static_off_a", "static_off_b", "off_pad_i_low", "off_pad_i_high",
        "drop_high_pu_ls_a", "drop_low_pd_lsb_a",
        *(f"{case}_{line}_{copy}" for case in ("drop_high", "drop_low")
          for line in ("pu_gap", "pd") for copy in "ab"),
        "ramp_pu_gap_a", "ramp_pu_gap_b", "ramp_pd_a", "ramp_pd_b",
        "ramp_pad_i",
    ),
    "receiver": (
        "trip_rise", "trip_fall", "dn_over_up", "dn_over_down",
        "p2c_low", "p2c_high_gap",
        "static_iovdd_low", "static_iovdd_high",
        "static_vdd_low", "static_vdd_high",
    ),
}

# (low, high) in SI units, None where the figure is open on that side
LIMITS = {
    "truth_rows":        (4,       4),
    "truth_rows_low":    (4,       4),
    "truth_rows_trip":   (4,       4),
    "rise_break":        (0,       None),
    "fall_break":        (0,       None),
    "static_on_a":       (0,       1e-6),
    "static_on_b":       (0,       1e-6),
    "static_off_a":      (0,       1e-6),
    "static_off_b":      (0,       1e-6),
    "off_pu_gap_a":      (-0.05,   0.05),
    "off_pu_gap_b":      (-0.05,   0.05),
    "off_pd_a":          (-0.05,   0.05),
    "off_pd_b":          (-0.05,   0.05),
    "off_pad_i_low":     (0,       1e-6),
    "off_pad_i_high":    (0,       1e-6),
    # level shifter left in the state that would turn a driver on
    "drop_high_pu_ls_a": (-0.5,    1.0),
    "drop_low_pd_lsb_a": (-0.5,    1.0),
    **{f"{case}_{line}_{copy}": (-0.05, 0.05)
       for case in ("drop_high", "drop_low")
       for line in ("pu_gap", "pd") for copy in "ab"},
    "ramp_pu_gap_a":     (-0.05,   0.3),
    "ramp_pu_gap_b":     (-0.05,   0.3),
    "ramp_pd_a":         (-0.05,   0.3),
    "ramp_pd_b":         (-0.05,   0.3),
    "ramp_pad_i":        (0,       1e-6),
    "trip_rise":         (0.8,     2.0),
    "trip_fall":         (0.8,     2.0),
    "dn_over_up":        (-0.05,   0.05),
    "dn_over_down":      (-0.05,   0.05),
    "p2c_low":           (-0.05,   0.05),
    "p2c_high_gap":      (-0.05,   0.05),
    "static_iovdd_low":  (0,       1e-6),
    "static_iovdd_high": (0,       1e-6),
    "static_vdd_low":    (0,       1e-6),
    "static_vdd_high":   (0,       1e-6),
    **{f"{edge}_{stage}": (0, None)
       for edge in ("rise", "fall") for stage in STAGES},
}

# The tt delays hold margin under the cell budget for layout parasitics.
# The power-down threshold must lie under vdd_low, where the truth table is
# run again with the control released.
CORNER_LIMITS = {
    "tt": {
        "delay_rise":    (0,       1.7e-9),
        "delay_fall":    (0,       1.5e-9),
        "pdn_trip_a":    (0.5,     1.00),
        "pdn_trip_b":    (0.5,     1.00),
    },
    "ss": {
        "delay_rise":    (0,       3.64e-9),
        "delay_fall":    (0,       3.61e-9),
        "pdn_trip_a":    (0.5,     0.90),
        "pdn_trip_b":    (0.5,     0.90),
    },
}


def limits(corner: str) -> dict:
    return {**LIMITS, **CORNER_LIMITS[corner]}


def judge(deck: str, corner: str, figures: dict) -> list:
    table = limits(corner)
    failures = []
    for name in FIGURES[deck]:
        if name not in figures:
            failures.append(f"{deck} {corner}: {name} missing")
            continue
        value = figures[name]
        low, high = table[name]
        if low is not None and value < low:
            failures.append(f"{deck} {corner}: {name} = {value:.4g} under {low:.4g}")
        if high is not None and value > high:
            failures.append(f"{deck} {corner}: {name} = {value:.4g} over {high:.4g}")
    return failures


# ---------------------------------------------------------------------------
# output parser
# ---------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
TROUBLE = re.compile(
    r"error|warning|failed|too small|aborted|singular|no convergence",
    re.IGNORECASE,
)
STEP_FAILED = re.compile(r"^Warning: (dynamic|true) gmin stepping failed$", re.IGNORECASE)
STEP_DONE = re.compile(r"^Note: (true gmin|source) stepping completed$", re.IGNORECASE)
STEP_START = re.compile(r"^Note: Starting dynamic gmin stepping$", re.IGNORECASE)


def recovered(lines, index) -> bool:
    for line in lines[index + 1:]:
        line = line.strip()
        if STEP_DONE.match(line):
            return True
        if STEP_START.match(line) or (TROUBLE.search(line) and not STEP_FAILED.match(line)):
            return False
    return False


def parse_output(text: str, names) -> dict:
    # ngspice falls back from dynamic gmin stepping to true gmin and then
    # source stepping, so a failed step passes once a later method completes
    # the same operating point.
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if STEP_FAILED.match(line.strip()) and recovered(lines, index):
            continue
        if TROUBLE.search(line):
            raise BenchError(f"ngspice reported: {line.strip()}")

    wanted = set(names)
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, raw = match.group(1), match.group(2).strip()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise BenchError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {raw}")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("figures missing: " + ", ".join(missing))
    return figures


# ---------------------------------------------------------------------------
# run one deck at one corner
# ---------------------------------------------------------------------------

def run_deck(deck: str, corner: str, workdir=None, ngspice: str = "ngspice",
             pdk_root=None) -> dict:
    if deck not in FIGURES:
        raise BenchError(f"unknown deck {deck}")
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")

    program = shutil.which(ngspice)
    if program is None:
        raise BenchError(f"{ngspice} not found")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    spiceinit = Path(root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"{spiceinit} not found")
    source = BENCHES / f"{deck}_schematic.sp"
    if not source.is_file():
        raise BenchError(f"{source} not found")

    base = Path(workdir) if workdir else Path(tempfile.gettempdir())
    base.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix=f"schematic_{deck}_{corner}_", dir=base))
    shutil.copy(spiceinit, run / ".spiceinit")
    shutil.copy(source, run / source.name)
    (run / "corner.inc").write_text(corner_include(corner))

    env = dict(os.environ, PDK_ROOT=str(root), PDK=PDK, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [program, "-b", source.name], cwd=run, env=env,
        capture_output=True, text=True,
    )
    (run / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} in {run}")
    return parse_output(result.stdout + "\n" + result.stderr, FIGURES[deck])


# ---------------------------------------------------------------------------
# all decks at both corners
# ---------------------------------------------------------------------------

def run_all(workdir=None, corners=("tt", "ss")) -> tuple:
    jobs = [(deck, corner) for deck in FIGURES for corner in corners]
    workers = max(1, min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(run_deck, *job, workdir) for job in jobs}

    results, failures = {}, []
    for (deck, corner), future in futures.items():
        try:
            results[deck, corner] = future.result()
        except BenchError as error:
            failures.append(f"{deck} {corner}: {error}")
            continue
        failures += judge(deck, corner, results[deck, corner])
    return results, failures


def main(argv=None) -> int:
    results, failures = run_all()
    for deck in FIGURES:
        print(f"{deck:<22}" + "".join(f"{corner:>14}" for corner in CORNERS))
        for name in FIGURES[deck]:
            cells = [results.get((deck, corner), {}).get(name)
                     for corner in CORNERS]
            print(f"  {name:<20}" + "".join(
                f"{'-':>14}" if value is None else f"{value:>14.4g}"
                for value in cells))
    for failure in failures:
        print("FAIL", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
