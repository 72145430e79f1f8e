# ---------------------------------------------------------------------------
# test_spice_runner.py: ngspice setting, decks, failure policy and runs
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from padring.spice.runner import (SOURCE_FOLDERS, Setting, SpiceError, check_bounded,
                                  check_output, printed, render, run, start_up)

CASES = Path(__file__).resolve().parents[1] / "cases"
CONTROL_DONE = "Note: Simulation executed from .control section"


def case(name):
    return (CASES / name).read_text()


def with_line(line):
    """The clean log with one line added ahead of the control-section note."""
    return case("bench_log_ok.txt").replace(CONTROL_DONE, line + "\n" + CONTROL_DONE)


# ---------------------------------------------------------------------------
# setting from the environment
# ---------------------------------------------------------------------------
@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cell.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    return {
        "SIGNOFF_CORNER":  "ss",
        "SIGNOFF_VDD":     "1.08",
        "SIGNOFF_VDDIO":   "3.0",
        "SIGNOFF_TEMP":    "125",
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR":     str(tmp_path),
    }


def test_setting_reads_every_variable(environ, tmp_path):
    setting = Setting.from_environment(environ)
    assert setting.corner == "ss"
    assert (setting.vdd, setting.vddio, setting.temp) == (1.08, 3.0, 125.0)
    assert setting.netlist == tmp_path / "cell.spice"
    assert setting.folder == tmp_path


@pytest.mark.parametrize("name", [
    "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_TEMP",
    "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
])
def test_setting_fails_on_missing_variable(environ, name):
    del environ[name]
    with pytest.raises(SpiceError, match=name):
        Setting.from_environment(environ)


def test_setting_counts_empty_variable_as_missing(environ):
    environ["SIGNOFF_VDDIO"] = ""
    with pytest.raises(SpiceError, match="not set: SIGNOFF_VDDIO"):
        Setting.from_environment(environ)


@pytest.mark.parametrize("name", ["SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_TEMP"])
@pytest.mark.parametrize("text", ["3V3", "1.2.0", "nan", "inf", "-inf", "1e400"])
def test_setting_fails_on_bad_number(environ, name, text):
    environ[name] = text
    with pytest.raises(SpiceError, match=name):
        Setting.from_environment(environ)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_setting_fails_on_missing_path(environ, tmp_path, name):
    environ[name] = str(tmp_path / "absent")
    with pytest.raises(SpiceError, match=name):
        Setting.from_environment(environ)


def test_setting_fails_on_folder_given_as_netlist(environ, tmp_path):
    environ["SIGNOFF_NETLIST"] = str(tmp_path)
    with pytest.raises(SpiceError, match="SIGNOFF_NETLIST"):
        Setting.from_environment(environ)


# ---------------------------------------------------------------------------
# deck templates
# ---------------------------------------------------------------------------
TEMPLATE = "Vvdd vdd 0 @vdd@\nViovdd iovdd 0 @vddio@\nstop after @step_limit@\n"
VALUES   = {"vdd": 1.2, "vddio": 3.3, "step_limit": 48000}


def test_render_fills_every_placeholder():
    deck = render(TEMPLATE, VALUES)
    assert deck == "Vvdd vdd 0 1.2\nViovdd iovdd 0 3.3\nstop after 48000\n"


def test_render_fills_a_repeated_placeholder():
    assert render("@edge@ @edge@ @wave@", {"edge": 1.25e-10, "wave": "0 0 1n 1.2"}) == \
        "1.25e-10 1.25e-10 0 0 1n 1.2"


def test_render_keeps_nine_digits():
    assert render("@period@", {"period": 1 / 3e8}) == "3.33333333e-09"


def test_render_reads_a_template_file(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text(TEMPLATE)
    assert "stop after 48000" in render(template, VALUES)


def test_render_fails_on_missing_value():
    values = dict(VALUES)
    del values["vddio"]
    with pytest.raises(SpiceError, match="needs vddio"):
        render(TEMPLATE, values)


def test_render_fails_on_unused_value():
    with pytest.raises(SpiceError, match="no place for mid"):
        render(TEMPLATE, {**VALUES, "mid": 1.65})


@pytest.mark.parametrize("value", [True, float("nan"), float("inf"), -float("inf")])
def test_render_fails_on_bad_value(value):
    with pytest.raises(SpiceError):
        render(TEMPLATE, {**VALUES, "vdd": value})


# ---------------------------------------------------------------------------
# failure policy
# ---------------------------------------------------------------------------
def test_check_accepts_a_clean_log():
    check_output(case("bench_log_ok.txt"))


def test_check_accepts_gmin_recovered_by_true_gmin():
    check_output(case("bench_log_gmin_recovered.txt"))


def test_check_accepts_gmin_fallback_as_ngspice_prints_it():
    check_output(case("bench_log_gmin_fallback.txt"))


@pytest.mark.parametrize("name", [
    "bench_log_timestep.txt",
    "bench_log_gmin_failed.txt",
])
def test_check_rejects_bad_log(name):
    with pytest.raises(SpiceError, match="ngspice reported"):
        check_output(case(name))


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1.25e-22",
    "tran simulation interrupted",
    "1 : condition met: stop after 500",
    "Error: unknown subckt: xdut pad rhio_inout_16ma",
    "Warning: singular matrix:  check node pad",
    "Warning: Dynamic gmin stepping failed",
    "Fatal: out of memory",
])
def test_check_rejects_trouble_line(line):
    with pytest.raises(SpiceError, match="ngspice reported"):
        check_output(with_line(line))


def test_check_accepts_stepping_warnings_of_a_recovery():
    text = with_line("Warning: Dynamic gmin stepping failed\n"
                     "Warning: Last gmin step failed\n"
                     "Note: True gmin stepping completed")
    assert check_output(text) is None


def test_check_rejects_gmin_failure_before_other_trouble():
    text = with_line("Warning: Dynamic gmin stepping failed\n"
                     "Warning: singular matrix:  check node pad\n"
                     "Note: True gmin stepping completed")
    with pytest.raises(SpiceError, match="Dynamic gmin stepping failed"):
        check_output(text)


def test_check_rejects_gmin_failure_before_restart():
    text = with_line("Warning: Dynamic gmin stepping failed\n"
                     "Note: Starting dynamic gmin stepping\n"
                     "Note: True gmin stepping completed")
    with pytest.raises(SpiceError, match="Dynamic gmin stepping failed"):
        check_output(text)


@pytest.mark.parametrize("text", ["", case("bench_log_truncated.txt")])
def test_check_rejects_log_without_control_section(text):
    with pytest.raises(SpiceError, match="control section"):
        check_output(text)


# ---------------------------------------------------------------------------
# start-up file
# ---------------------------------------------------------------------------
def kit(root, names, sources=SOURCE_FOLDERS):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_bytes(b"")
    for parts in sources:
        (root / "ihp-sg13g2").joinpath(*parts).mkdir(parents=True, exist_ok=True)
    return folder


def test_start_up_loads_every_model_in_order(tmp_path):
    folder = kit(tmp_path, ["psp103.osdi", "mosvar.osdi", "readme.txt"])
    lines = start_up(tmp_path).splitlines()
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("osdi")] == [
        f"osdi {folder / 'mosvar.osdi'}", f"osdi {folder / 'psp103.osdi'}"]


def test_start_up_takes_pdk_root_from_environment(tmp_path, monkeypatch):
    folder = kit(tmp_path, ["r3_cmc.osdi"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert f"osdi {folder / 'r3_cmc.osdi'}" in start_up()


def test_start_up_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        start_up()


def test_start_up_fails_without_models(tmp_path):
    kit(tmp_path, ["readme.txt"])
    with pytest.raises(SpiceError, match="no compiled models"):
        start_up(tmp_path)


def test_start_up_puts_the_kit_folders_on_the_source_path(tmp_path):
    kit(tmp_path, ["psp103.osdi"])
    paths = [line for line in start_up(tmp_path).splitlines() if "sourcepath" in line]
    assert len(paths) == 1
    for parts in SOURCE_FOLDERS:
        assert str((tmp_path / "ihp-sg13g2").joinpath(*parts)) in paths[0]


def test_start_up_fails_without_a_kit_folder(tmp_path):
    kit(tmp_path, ["psp103.osdi"], sources=SOURCE_FOLDERS[:-1])
    with pytest.raises(SpiceError, match="kit folders not found"):
        start_up(tmp_path)


# ---------------------------------------------------------------------------
# step bound
# ---------------------------------------------------------------------------
def control(*lines):
    return "* deck\nr1 a 0 1k\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"


@pytest.mark.parametrize("deck, count", [
    (control("op", "print v(a)"), 0),
    (control("stop after 100", "tran 1n 10n"), 1),
    (control("stop after 100", "foreach k 1 2", "  tran 1n 10n", "end", "dc v1 0 1 0.1"), 2),
    (control("STOP AFTER 5", "op", "Dc v1 0 1 0.5"), 1),
])
def test_bounded_deck_passes(deck, count):
    assert check_bounded(deck) == count


@pytest.mark.parametrize("deck, message", [
    (control("tran 1n 10n"), "no 'stop after'"),
    (control("dc v1 0 1 0.1", "stop after 100"), "no 'stop after'"),
    (control("op", "  tran 1n 10n", "stop after 100", "tran 1n 10n"), "line 5"),
    (control("stop after 0", "tran 1n 10n"), "no positive count"),
    (control("stop after ten", "tran 1n 10n"), "no positive count"),
    (control("stop after -5", "tran 1n 10n"), "no positive count"),
    (".tran 1n 10n\n" + control("stop after 100", "run"), "outside the control"),
    (".op\n" + control("op"), "outside the control"),
])
def test_unbounded_deck_fails(deck, message):
    with pytest.raises(SpiceError, match=message):
        check_bounded(deck)


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
RC_DECK = """* rc step
v1 in 0 pulse(0 1 1n 0.1n 0.1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
stop after 2000
tran 0.1n 20n
wrdata rc.txt v(out)
.endc
.end
"""

STALL_DECK = """* stalled rc step
v1 in 0 pulse(0 1 1n 0.1n 0.1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
stop after 50
tran 1p 1u 0 1p
.endc
.end
"""

# the operating point of a discontinuous source: every gmin and source step
# fails, and ngspice goes on to print a value
NO_CONVERGENCE_DECK = """* no operating point
b1 0 a i = v(a) > 0.5 ? 1e-3*(1 + v(a)) : -1e-3*(1 + abs(v(a)))
r1 a 0 1k
.control
op
print v(a)
.endc
.end
"""


def test_run_fails_on_unknown_program(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        run(RC_DECK, tmp_path, "rc", ngspice="ngspice-absent-9")


def test_run_fails_on_exit_status(tmp_path):
    kit(tmp_path, ["psp103.osdi"])
    with pytest.raises(SpiceError, match="exited with 1"):
        run(RC_DECK, tmp_path / "run", "rc", ngspice="false", pdk_root=tmp_path)


def test_run_fails_on_silent_program(tmp_path):
    kit(tmp_path, ["psp103.osdi"])
    with pytest.raises(SpiceError, match="control section"):
        run(RC_DECK, tmp_path / "run", "rc", ngspice="true", pdk_root=tmp_path)
    assert (tmp_path / "run" / "rc.log").is_file()


def test_run_fails_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        run(RC_DECK, tmp_path, "rc", ngspice="true")


def test_run_returns_output_of_rc_deck(tmp_path):
    output = run(RC_DECK, tmp_path, "rc")
    assert CONTROL_DONE in output
    assert (tmp_path / "rc.log").read_text() == output
    assert (tmp_path / "rc.txt").read_text().split()[:2] == ["time", "v(out)"]


def test_run_fails_on_step_bound(tmp_path):
    with pytest.raises(SpiceError, match="condition met"):
        run(STALL_DECK, tmp_path, "stall")


def test_run_fails_on_no_convergence(tmp_path):
    with pytest.raises(SpiceError, match="ngspice reported"):
        run(NO_CONVERGENCE_DECK, tmp_path, "stuck")


def test_run_fails_on_unbounded_deck_before_starting(tmp_path):
    with pytest.raises(SpiceError, match="no 'stop after'"):
        run(RC_DECK.replace("stop after 2000\n", ""), tmp_path / "run", "rc")
    assert not (tmp_path / "run").exists()


def fake_ngspice(folder, text):
    """A program that prints text and exits 0, standing in for ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.txt").write_bytes(text)
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat {folder / 'output.txt'}\n")
    program.chmod(0o755)
    return str(program)


@pytest.mark.parametrize("text", [
    b"\x00\x17\xfe garbled \x9c\n" * 20,
    case("bench_log_truncated.txt").encode(),
    case("bench_log_gmin_failed.txt").encode(),
    case("bench_log_timestep.txt").encode(),
], ids=["garbled", "truncated", "no_convergence", "timestep"])
def test_run_fails_on_bad_output(tmp_path, text):
    program = fake_ngspice(tmp_path / "bin", text)
    with pytest.raises(SpiceError):
        run(RC_DECK, tmp_path / "run", "rc", ngspice=program)


# ---------------------------------------------------------------------------
# printed values
# ---------------------------------------------------------------------------
DRIVE_LOG = "\nNo. of Data Rows : 1\niol = 1.812345e-02\n  ioh   =  -2.0e-02  \nvout = 0.4\n"


def test_printed_reads_each_name():
    assert printed(DRIVE_LOG, ("iol", "ioh")) == {"iol": 1.812345e-02, "ioh": -2.0e-02}


def test_printed_ignores_other_names():
    assert printed(DRIVE_LOG + "vout = 0.5\n", ("ioh",)) == {"ioh": -2.0e-02}


def test_printed_fails_on_name_twice():
    with pytest.raises(SpiceError, match="iol printed twice"):
        printed(DRIVE_LOG + "iol = 1.9e-02\n", ("iol", "ioh"))


@pytest.mark.parametrize("output", ["", DRIVE_LOG.replace("iol", "iol_max")])
def test_printed_fails_on_missing_name(output):
    with pytest.raises(SpiceError, match="not printed: iol"):
        printed(output, ("iol", "ioh"))


def test_printed_fails_on_garbled_number():
    with pytest.raises(SpiceError, match="ioh has no number"):
        printed(DRIVE_LOG.replace("-2.0e-02", "-2.0e-02A"), ("iol", "ioh"))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_printed_fails_on_non_finite(word):
    with pytest.raises(SpiceError):
        printed(DRIVE_LOG.replace("1.812345e-02", word), ("iol", "ioh"))
