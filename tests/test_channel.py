# ---------------------------------------------------------------------------
# test_channel.py: track packing and stub order of a routing channel
# ---------------------------------------------------------------------------

import pytest

from padring.channel import STUB_PITCH, Channel


def _channel(stubs):
    channel = Channel(10.0, +1)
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
    with pytest.raises(ValueError, match="collide"):
        close.check()


def test_a_crossing_that_cannot_be_ordered_fails():
    channel = _channel([("a", 1.0, 9.0), ("b", 1.1, 20.0),
                        ("b", 5.0, 9.0), ("a", 5.1, 20.0)])
    with pytest.raises(ValueError, match="cycle"):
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
