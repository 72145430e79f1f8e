# ---------------------------------------------------------------------------
# test_channel.py: track packing and stub order of a routing channel
# ---------------------------------------------------------------------------

import pytest

from padring.cells import inout
from padring.kit.rules import read_rules
from padring.layout.channel import Channel, StubOrderError

RULES = read_rules()
STUB_PITCH = RULES["Mn.a"] + RULES["Mn.b"]


def _channel(stubs):
    channel = Channel(10.0, +1, RULES)
    for net, x, y in stubs:
        channel.add(net, x, y)
    return channel


def test_disjoint_nets_share_a_track():
    channel = _channel([("a", 0.0, 9.0), ("a", 2.0, 9.0), ("b", 2.8, 9.0), ("b", 4.0, 9.0)])
    assert channel.assign() == 1


def test_nets_closer_than_the_track_space_take_two_tracks():
    channel = _channel([("a", 0.0, 9.0), ("a", 2.0, 9.0), ("b", 2.7, 9.0), ("b", 4.0, 9.0)])
    assert channel.assign() == 2


@pytest.mark.parametrize("near_x, far_x", [(1.0, 1.2), (1.2, 1.0)])
def test_a_near_stub_takes_the_track_below_a_far_one(near_x, far_x):
    # the net entering from the edge side must lie nearer the edge, in either x order
    channel = _channel([("far", far_x, 20.0), ("far", 5.0, 20.0),
                        ("near", near_x, 9.0), ("near", 6.0, 9.0)])
    channel.assign()
    assert channel.tracks["near"] < channel.tracks["far"]
    channel.check()


def test_stubs_one_pitch_apart_pass_and_just_closer_collide():
    apart = _channel([("a", 0.0, 9.0), ("b", STUB_PITCH, 9.0)])
    apart.assign()
    apart.check()
    close = _channel([("a", 0.0, 9.0), ("b", STUB_PITCH - 0.01, 9.0)])
    close.assign()
    with pytest.raises(ValueError, match="collide") as error:
        close.check()
    assert not isinstance(error.value, StubOrderError)


def test_a_crossing_that_cannot_be_ordered_fails():
    channel = _channel([("a", 1.0, 9.0), ("b", 1.1, 20.0),
                        ("b", 5.0, 9.0), ("a", 5.1, 20.0)])
    with pytest.raises(StubOrderError, match="cycle"):
        channel.assign()


def test_a_passing_wire_of_another_net_collides_with_a_stub():
    channel = _channel([("a", 1.0, 9.0), ("a", 3.0, 9.0)])
    channel.passing("b", 1.2, 0.0, 30.0)
    channel.assign()
    with pytest.raises(ValueError, match="collide"):
        channel.check()


def test_no_stub_after_the_tracks_are_fixed():
    channel = _channel([("a", 1.0, 9.0)])
    channel.assign()
    with pytest.raises(ValueError, match="already drawn"):
        channel.add("b", 2.0, 9.0)


# ---------------------------------------------------------------------------
# nudge loop of the pre-driver matrix
# ---------------------------------------------------------------------------

class _Matrix:
    """A matrix without blocks whose channel fails a given number of times."""

    name = "pre"
    blocks = []

    def __init__(self, failures, fault):
        self.failures = failures
        self.fault = fault
        self.calls = 0

    def tracks(self, canvas, places, extra):
        self.calls += 1
        if self.calls <= self.failures:
            self.fault()
        return 1


def _cycle():
    _channel([("a", 1.0, 9.0), ("b", 1.1, 20.0), ("b", 5.0, 9.0), ("a", 5.1, 20.0)]).assign()


def _collision():
    channel = _channel([("a", 0.0, 9.0), ("b", 0.2, 9.0)])
    channel.assign()
    channel.check()


def _too_late():
    channel = _channel([("a", 1.0, 9.0)])
    channel.assign()
    channel.add("b", 2.0, 9.0)


def test_the_loop_moves_on_from_an_unordered_channel():
    matrix = _Matrix(3, _cycle)
    places, risers, extra = inout._order(None, matrix, 1.0, 69.6, [("pu_a", 70.0, 100.0, False)],
                                         143.3, 131.0)
    assert matrix.calls == 4
    assert (places, risers, extra) == ({}, [], [("pu_a", 70.0, 100.0, False)])


def test_the_loop_gives_up_after_every_nudge():
    matrix = _Matrix(inout.NUDGES, _cycle)
    with pytest.raises(StubOrderError, match="no order"):
        inout._order(None, matrix, 1.0, 69.6, [], 143.3, 131.0)
    assert matrix.calls == inout.NUDGES


@pytest.mark.parametrize("fault, message", [(_collision, "collide"), (_too_late, "already drawn")])
def test_the_loop_passes_other_channel_errors_on(fault, message):
    matrix = _Matrix(1, fault)
    with pytest.raises(ValueError, match=message) as error:
        inout._order(None, matrix, 1.0, 69.6, [], 143.3, 131.0)
    assert not isinstance(error.value, StubOrderError)
    assert matrix.calls == 1
