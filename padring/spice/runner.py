# ---------------------------------------------------------------------------
# runner.py: ngspice runs with one failure policy
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[2] / "benches"
KIT = "ihp-sg13g2"

# folders that the kit's own ngspice start-up puts on the source path, so
# that a deck can name a model library or kit netlist without its folder
SOURCE_FOLDERS = (
    ("libs.tech", "ngspice", "models"),
    ("libs.ref", "sg13g2_stdcell", "spice"),
    ("libs.ref", "sg13g2_io", "spice"),
)
PLACEHOLDER = re.compile(r"@([A-Za-z][A-Za-z0-9_]*)@")


class SpiceError(Exception):
    pass


# ---------------------------------------------------------------------------
# the run's setting, from the sign-off command's environment
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    vddio: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_TEMP",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SpiceError("not set: " + ", ".join(missing))
        numbers = {}
        for name in ("SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_TEMP"):
            try:
                numbers[name] = float(environ[name])
            except ValueError:
                raise SpiceError(f"{name} is no number: {environ[name]!r}") from None
            if not math.isfinite(numbers[name]):
                raise SpiceError(f"{name} is not finite")
        paths = {name: Path(environ[name]) for name in
                 ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not paths[name].is_file():
                raise SpiceError(f"{name} names no file: {paths[name]}")
        if not paths["SIGNOFF_DIR"].is_dir():
            raise SpiceError(f"SIGNOFF_DIR names no folder: {paths['SIGNOFF_DIR']}")
        return cls(corner=environ["SIGNOFF_CORNER"], vdd=numbers["SIGNOFF_VDD"],
                   vddio=numbers["SIGNOFF_VDDIO"], temp=numbers["SIGNOFF_TEMP"],
                   header=paths["SIGNOFF_HEADER"], netlist=paths["SIGNOFF_NETLIST"],
                   folder=paths["SIGNOFF_DIR"])


# ---------------------------------------------------------------------------
# deck templates
# ---------------------------------------------------------------------------

def render(template, values):
    """Fill every @name@ of a deck template; a name left over or unused fails."""
    text = Path(template).read_text() if isinstance(template, Path) else template
    wanted = set(PLACEHOLDER.findall(text))
    missing = wanted - set(values)
    if missing:
        raise SpiceError("template needs " + ", ".join(sorted(missing)))
    unused = set(values) - wanted
    if unused:
        raise SpiceError("template has no place for " + ", ".join(sorted(unused)))
    return PLACEHOLDER.sub(lambda match: _spice_value(values[match.group(1)]), text)


def _spice_value(value):
    if isinstance(value, bool):
        raise SpiceError("a flag is no deck value")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise SpiceError(f"deck value {value} is not finite")
        return f"{value:.9g}"
    return str(value)


def bench_deck(name, setting, values):
    """A deck of benches/ with the corner's header and the netlist in front."""
    source = BENCHES / f"{name}.sp"
    if not source.is_file():
        raise SpiceError(f"{source} not found")
    title, _, body = source.read_text().partition("\n")
    head = (f"{title}\n"
            f".include {setting.header}\n"
            f".include {setting.netlist}\n")
    return head + render(body, values)


# ---------------------------------------------------------------------------
# failure policy
# ---------------------------------------------------------------------------

TROUBLE = re.compile(
    r"error|warning|failed|fatal|too small|aborted|singular|no convergence|"
    r"interrupted|pause requested|condition met|not available|cannot|can't",
    re.IGNORECASE,
)
STEPPING = re.compile(
    r"^warning: ((dynamic|true) gmin stepping failed|further gmin increment|"
    r"last gmin step failed|source stepping failed)",
    re.IGNORECASE)
STEP_DONE = re.compile(r"^note: (dynamic gmin|true gmin|source) stepping completed$",
                       re.IGNORECASE)
STEP_RESTART = re.compile(r"^note: starting dynamic gmin stepping$", re.IGNORECASE)


def _recovered(lines, index):
    # ngspice falls back from dynamic gmin stepping to true gmin and then to
    # source stepping; a failed step is harmless once a later method completes
    # the same operating point before anything else goes wrong
    for line in lines[index + 1:]:
        line = line.strip()
        if STEP_DONE.match(line):
            return True
        if STEP_RESTART.match(line) or TROUBLE.search(line) and not STEPPING.match(line):
            return False
    return False


def check_output(text):
    """Raise on the first line that voids a run."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if STEPPING.match(line.strip()) and _recovered(lines, index):
            continue
        if TROUBLE.search(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")
    if "Simulation executed from .control section" not in text:
        raise SpiceError("ngspice did not finish its control section")


# ---------------------------------------------------------------------------
# step bound
# ---------------------------------------------------------------------------

ANALYSIS = re.compile(r"^\s*(tran|dc)\b", re.IGNORECASE)
ANALYSIS_CARD = re.compile(r"^\s*\.(tran|dc|ac|noise|op)\b", re.IGNORECASE)
STOP_AFTER = re.compile(r"^\s*stop\s+after\s+(\S+)\s*$", re.IGNORECASE)


def check_bounded(deck):
    """Every transient and sweep of a deck must follow a 'stop after' count.

    ngspice stops an analysis at that many time or sweep points and prints
    "condition met", which check_output rejects, so a stalled run ends
    as a failure instead of running on.
    """
    inside = bounded = False
    analyses = 0
    for number, line in enumerate(deck.splitlines(), start=1):
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
            continue
        if word.startswith(".endc"):
            inside = False
            continue
        if not inside:
            if ANALYSIS_CARD.match(line):
                raise SpiceError(f"line {number}: analysis card {line.strip()!r} "
                                 "outside the control section")
            continue
        stop = STOP_AFTER.match(line)
        if stop:
            if not stop.group(1).isdigit() or int(stop.group(1)) <= 0:
                raise SpiceError(f"line {number}: step bound {stop.group(1)!r} "
                                 "is no positive count")
            bounded = True
        elif ANALYSIS.match(line):
            analyses += 1
            if not bounded:
                raise SpiceError(f"line {number}: {line.strip()!r} has no "
                                 "'stop after' count before it")
    return analyses


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")


def printed(output, names):
    """Values of 'name = value' lines, each name exactly once and finite."""
    wanted = set(names)
    found = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name in found:
            raise SpiceError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{name} is not finite: {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError("not printed: " + ", ".join(missing))
    return found


# ---------------------------------------------------------------------------
# one run
# ---------------------------------------------------------------------------

def start_up(pdk_root=None):
    """ngspice's start-up lines: one thread and the kit's compiled device models."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    models = sorted((Path(root) / KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not models:
        raise SpiceError(f"no compiled models under {root}/{KIT}")
    folders = [Path(root, KIT, *parts) for parts in SOURCE_FOLDERS]
    missing = [str(folder) for folder in folders if not folder.is_dir()]
    if missing:
        raise SpiceError("kit folders not found: " + ", ".join(missing))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             "setcs sourcepath = ( $sourcepath " + " ".join(map(str, folders)) + " )"]
    lines += [f"osdi {path}" for path in models]
    return "\n".join(lines) + "\n"


def run(deck, folder, name, ngspice="ngspice", pdk_root=None):
    """Run one deck in its own folder, one thread; returns ngspice's output."""
    program = shutil.which(ngspice)
    if program is None:
        raise SpiceError(f"{ngspice} not found")
    check_bounded(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(start_up(pdk_root))
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, stdin=subprocess.DEVNULL)
    try:
        output = result.stdout.decode() + "\n" + result.stderr.decode()
    except UnicodeDecodeError as error:
        (folder / f"{name}.log").write_bytes(result.stdout + b"\n" + result.stderr)
        raise SpiceError(f"ngspice wrote no text on {folder / name}.sp ({error})") from None
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    check_output(output)
    return output
