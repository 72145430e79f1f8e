# ---------------------------------------------------------------------------
# test_review.py: review decks against the design review table
# ---------------------------------------------------------------------------

import pytest

from padring.bench import review


def run(name, tmp_path):
    return review.run_deck(review.DECKS / f"{name}.sp", folder=tmp_path)


def assert_quoted(figures, quoted):
    for name, value in quoted.items():
        assert name in figures, f"{name} missing"
        assert review.within(figures[name], value), f"{name} = {figures[name]}, quoted {value}"


# ---------------------------------------------------------------------------
# one test per deck, figures as quoted in doc/design_review.rst
# ---------------------------------------------------------------------------

def test_case1_copy_pair_ss(tmp_path):
    figures = run("case1_copy_pair_ss", tmp_path)
    assert_quoted(figures, {"balance_from_low_v": 1.87,
                            "balance_from_high_v": 1.87, "cross_ns": 0.34})
    assert figures["balance_from_low_v"] > figures["mid_v"]


def test_case1_copy_pair_tt(tmp_path):
    figures = run("case1_copy_pair_tt", tmp_path)
    assert_quoted(figures, {"balance_from_low_v": 2.24,
                            "balance_from_high_v": 2.24, "cross_ns": 0.080})
    assert figures["balance_from_low_v"] > figures["mid_v"]


def test_case2_disabled_ss(tmp_path):
    figures = run("case2_disabled_ss", tmp_path)
    assert_quoted(figures, {"pad_v": 0.26, "pullup_ma": 1.99,
                            "pullup_sat_ma": 5.6, "half_sink_ma": 7.96,
                            "line_max_v": 1.11, "line_pad_min_v": 2.95,
                            "input_pad_min_v": 0.32, "input_below_mid_ns": 1.05})
    assert figures["pad_v"] < 1.5
    assert figures["line_pad_min_v"] > 1.5


def test_case3_receiver_ss(tmp_path):
    figures = run("case3_receiver_ss", tmp_path)
    assert_quoted(figures, {"peak_ma": 3.87,
                            "flip_high_ns": 0.93, "flip_low_ns": 0.66,
                            "next_flip_ns": 0.89,
                            "struck_high_min_v": -6.3, "struck_low_max_v": 8.6,
                            "wide_high_min_v": 1.78, "wide_low_max_v": 0.26})
    assert figures["wide_high_min_v"] > 1.5
    assert figures["wide_low_max_v"] < 1.5


def test_case4_kit_powerup_ss(tmp_path):
    figures = run("case4_kit_powerup_ss", tmp_path)
    assert_quoted(figures, {"pad_ma": 9.4, "iovdd_ma": 9.4})
    assert abs(figures["pu_v"]) < 0.05
    assert abs(figures["pd_v"]) < 0.05


def test_case5_pad_low_ss(tmp_path):
    figures = run("case5_pad_low_ss", tmp_path)
    assert_quoted(figures, {"pad_low_v": 0.60, "pad_high_v": 2.55})
    assert figures["pad_low_v"] < 0.8
    assert figures["pad_high_v"] > 2.0


def test_case5_pad_low_tt(tmp_path):
    figures = run("case5_pad_low_tt", tmp_path)
    assert_quoted(figures, {"pad_low_v": 0.69, "pad_high_v": 2.87})
    assert figures["pad_low_v"] < 0.8
    assert figures["pad_high_v"] > 2.0


# ---------------------------------------------------------------------------
# tolerance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, expected", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False),
])
def test_within_limits(value, expected):
    assert review.within(value, 1.0) is expected


@pytest.mark.parametrize("value, expected", [
    (-1.0999, True), (-1.1001, False), (-0.9001, True), (-0.8999, False),
])
def test_within_negative(value, expected):
    assert review.within(value, -1.0) is expected


def test_within_zero_quote():
    with pytest.raises(ValueError):
        review.within(0.0, 0.0)


# ---------------------------------------------------------------------------
# parser
# ---------------------------------------------------------------------------

DONE = "Note: Simulation executed from .control section\n"
GOOD = "Circuit: x\nbegin figures\npad_v = 0.26\npeak_ma = 3.9E+00\nend figures\n" + DONE


def test_parser_reads_block():
    assert review.parse_figures(GOOD) == {"pad_v": 0.26, "peak_ma": 3.9}


@pytest.mark.parametrize("text", [
    "",
    "Circuit: x\nNo. of Data Rows : 1\n",
    "begin figures\npad_v = 0.26\n",
    "pad_v = 0.26\nend figures\n",
    "end figures\npad_v = 0.26\nbegin figures\n",
    "begin figures\nend figures\n",
    "begin figures\npad_v 0.26\nend figures\n",
    "begin figures\npad_v = 0.26 at= 1e-9\nend figures\n",
    "begin figures\npad_v = \nend figures\n",
    "begin figures\npad_v = 0.2.6\nend figures\n",
    "begin figures\npad_v = nan\nend figures\n",
    "begin figures\npad_v = inf\nend figures\n",
    "begin figures\npad_v = 0.26\npad_v = 0.27\nend figures\n",
    GOOD + GOOD,
    "Error: measure  cross  when(WHEN) : out of interval\n" + GOOD,
    "doAnalyses: TRAN:  Timestep too small; time = 2.7e-10\n" + GOOD,
])
def test_parser_rejects(text):
    with pytest.raises(review.FigureError):
        review.parse_figures(text)
    with pytest.raises(review.FigureError):
        review.parse_figures(text + DONE)


# ---------------------------------------------------------------------------
# runner failures
# ---------------------------------------------------------------------------

def test_missing_deck(tmp_path):
    with pytest.raises(review.FigureError):
        review.run_deck(tmp_path / "absent.sp", folder=tmp_path / "run")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(review.FigureError):
        run("case2_disabled_ss", tmp_path / "run")


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(review.FigureError):
        run("case2_disabled_ss", tmp_path / "run")


@pytest.mark.parametrize("body", [
    # model library not found, ngspice exits
    ".lib cornerMOShv.lib mos_none\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
    "echo \"begin figures\"\necho \"a_v = 1\"\necho \"end figures\"\n.endc\n.end\n",
    # runs but prints no figures
    "v1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n",
    # a measurement that cannot be made
    "v1 a 0 1\nr1 a 0 1k\n.control\nstop after 1000\ntran 1n 10n\nmeas tran t1 when v(a)=2 rise=1\n"
    "echo \"begin figures\"\necho \"t1 = $&t1\"\necho \"end figures\"\n.endc\n.end\n",
])
def test_broken_deck(tmp_path, body):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken.sp: deck that must fail\n" + body)
    with pytest.raises(review.FigureError):
        review.run_deck(deck, folder=tmp_path / "run")
