# ---------------------------------------------------------------------------
# schematic.py: pre-driver and receiver schematic benches
# ---------------------------------------------------------------------------

import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..spec import SpecError, bound
from ..spice.runner import SpiceError, check_output, printed, run

BENCHES = Path(__file__).resolve().parents[2] / "benches"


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

# design limits where the specification has no row, (low, high) in SI
# units and None where the figure is open on that side
STATIC_MAX = 1e-6          # A of supply current in any static state
LINE_SLACK = 0.05          # V a gate line may sit off its rail
RAMP_SLACK = 0.3           # V a gate line may rise while iovdd ramps up

LIMITS = {
    "rise_break":        (0,            None),
    "fall_break":        (0,            None),
    "static_on_a":       (0,            STATIC_MAX),
    "static_on_b":       (0,            STATIC_MAX),
    "static_off_a":      (0,            STATIC_MAX),
    "static_off_b":      (0,            STATIC_MAX),
    "off_pu_gap_a":      (-LINE_SLACK,  LINE_SLACK),
    "off_pu_gap_b":      (-LINE_SLACK,  LINE_SLACK),
    "off_pd_a":          (-LINE_SLACK,  LINE_SLACK),
    "off_pd_b":          (-LINE_SLACK,  LINE_SLACK),
    # level shifter left in the state that would turn a driver on
    "drop_high_pu_ls_a": (-0.5,         1.0),
    "drop_low_pd_lsb_a": (-0.5,         1.0),
    **{f"{case}_{line}_{copy}": (-LINE_SLACK, LINE_SLACK)
       for case in ("drop_high", "drop_low")
       for line in ("pu_gap", "pd") for copy in "ab"},
    "ramp_pu_gap_a":     (-LINE_SLACK,  RAMP_SLACK),
    "ramp_pu_gap_b":     (-LINE_SLACK,  RAMP_SLACK),
    "ramp_pd_a":         (-LINE_SLACK,  RAMP_SLACK),
    "ramp_pd_b":         (-LINE_SLACK,  RAMP_SLACK),
    "dn_over_up":        (-LINE_SLACK,  LINE_SLACK),
    "dn_over_down":      (-LINE_SLACK,  LINE_SLACK),
    "p2c_low":           (-LINE_SLACK,  LINE_SLACK),
    "p2c_high_gap":      (-LINE_SLACK,  LINE_SLACK),
    "static_iovdd_low":  (0,            STATIC_MAX),
    "static_iovdd_high": (0,            STATIC_MAX),
    "static_vdd_low":    (0,            STATIC_MAX),
    "static_vdd_high":   (0,            STATIC_MAX),
    **{f"{edge}_{stage}": (0, None)
       for edge in ("rise", "fall") for stage in STAGES},
}

# Share of a delay row the schematic may take. At tt the rest is left for
# the layout's wiring, as the earlier 1.7 ns and 1.5 ns budgets did.
DELAY_SHARE = {"tt": 0.79, "ss": 1.0}

# The power-down threshold must lie under vdd_low, where the truth table is
# run again with the control released.
PDN_TRIP_LOW = 0.5


def spec_limits(corner):
    """Limits taken from rows of the locked specification, in SI units."""
    truth_rows = 4
    wrong = bound("inout_16ma_truth", "max", "rows")
    powerdown = bound("inout_16ma_powerdown", "max", "uA") * 1e-6
    trip_low = bound("inout_16ma_trip_fall", "min", "V")
    trip_high = bound("inout_16ma_trip_rise", "max", "V")
    table = {
        # each Schmitt trigger threshold lies between the input's low and
        # high levels
        "trip_rise":      (trip_low, trip_high),
        "trip_fall":      (trip_low, trip_high),
        "off_pad_i_low":  (0, powerdown),
        "off_pad_i_high": (0, powerdown),
        "ramp_pad_i":     (0, powerdown),
    }
    for name in ("truth_rows", "truth_rows_low", "truth_rows_trip"):
        table[name] = (truth_rows - wrong, truth_rows)
    for edge in ("rise", "fall"):
        row = f"inout_16ma_delay_{edge}_{corner}"
        share = DELAY_SHARE[corner]
        table[f"delay_{edge}"] = (0, share * bound(row, "max", "ns", corner=corner) * 1e-9)
    return table


def limits(corner: str) -> dict:
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    try:
        table = spec_limits(corner)
    except SpecError as error:
        raise BenchError(f"specification: {error}") from None
    vdd_low = CORNERS[corner].vdd_low
    table.update({"pdn_trip_a": (PDN_TRIP_LOW, vdd_low), "pdn_trip_b": (PDN_TRIP_LOW, vdd_low)})
    return {**LIMITS, **table}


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
# run one deck at one corner
# ---------------------------------------------------------------------------

def parse_output(text: str, names) -> dict:
    check_output(text)
    return printed(text, names)


def run_deck(deck: str, corner: str, workdir=None, ngspice: str = "ngspice",
             pdk_root=None) -> dict:
    if deck not in FIGURES:
        raise BenchError(f"unknown deck {deck}")
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    source = BENCHES / f"{deck}_schematic.sp"
    if not source.is_file():
        raise BenchError(f"{source} not found")

    base = Path(workdir) if workdir else Path(tempfile.gettempdir())
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"schematic_{deck}_{corner}_", dir=base))
    (folder / "corner.inc").write_text(corner_include(corner))
    output = run(source.read_text(), folder, source.stem, ngspice=ngspice, pdk_root=pdk_root)
    return printed(output, FIGURES[deck])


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
        except (BenchError, SpiceError) as error:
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
