# ---------------------------------------------------------------------------
# test_upset_hand.py: one critical charge against its restoring current
# ---------------------------------------------------------------------------

import csv
import math

import pytest

from padring.upset.study import TAU_FALL, TAU_RISE
from padring.upset.judge import P2C_TIME

# The hand figure leaves out the node's own capacitance (a few fF at vdd / 2)
# and takes the restoring current at vdd / 2 for the whole pulse, so it
# comes within a few per cent; 15 % still catches a factor of two.
TOLERANCE = 0.15
BENCH = "inout_16ma_upset"


def study_charge(folder, node, polarity, state, criterion):
    path = folder / "upset.csv"
    if not path.is_file():
        pytest.fail(f"{path} not found: run the sign-off before these tests")
    with path.open() as handle:
        rows = [row for row in csv.DictReader(handle)
                if (row["node"], row["polarity"], row["state"], row["criterion"])
                == (node, polarity, state, criterion)]
    if len(rows) != 1:
        pytest.fail(f"{path}: {len(rows)} rows for {node} {polarity} {state} {criterion}")
    if rows[0]["bound"] != "within 10 %":
        pytest.fail(f"{path}: {node} was not searched ({rows[0]['bound']})")
    return float(rows[0]["charge_pc"]) * 1e-12


def pulse_share(span, steps=200000):
    """Largest fraction of the double exponential's amplitude held for span."""
    def shape(t):
        return math.exp(-t / TAU_FALL) - math.exp(-t / TAU_RISE)

    times = [index * 1e-13 for index in range(steps)]
    low, high = 0.0, max(shape(t) for t in times)
    for _ in range(40):
        middle = (low + high) / 2
        inside = [t for t in times if shape(t) > middle]
        if inside and inside[-1] - inside[0] >= span:
            low = middle
        else:
            high = middle
    return low


def test_p2c_struck_high_against_its_pull_down(bench_run, corner, tmp_path):
    """p2c held low by the output buffer flips once the collected current beats
    the buffer's sink current at vdd / 2 for the criterion's 0.1 ns."""
    bench = bench_run(BENCH, corner)
    body = (f"Vvdd vdd 0 {bench.vdd}\nVvss vss 0 0\nViovdd iovdd 0 {bench.vddio}\n"
            f"Viovss iovss 0 0\nVen c2p_en 0 {bench.vdd}\nVdout c2p 0 0\nCpad pad 0 2p\n"
            "Xdut c2p c2p_en iovdd iovss p2c pad vdd vss rhio_inout_16ma\n"
            f"Vforce p2c 0 {bench.vdd / 2}\n"
            ".control\nop\nprint i(Vforce)\n.endc\n.end\n")
    output = bench.simulate(body, tmp_path, "restore")
    current = -next(float(line.split("=")[1]) for line in output.splitlines()
                    if line.strip().startswith("i(vforce)"))
    assert current > 0
    hand = current / pulse_share(P2C_TIME) * (TAU_FALL - TAU_RISE)
    measured = study_charge(bench.folder, "p2c", "+", "drive_low", "p2c")
    assert measured == pytest.approx(hand, rel=TOLERANCE)
