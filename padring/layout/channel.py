# ---------------------------------------------------------------------------
# channel.py: two-layer channel beside a row of gates
# ---------------------------------------------------------------------------

from .canvas import Box

TRACK = 0.26             # Metal1 track width
TRACK_PITCH = 0.50
TRACK_END = 0.20         # track beyond its outer stubs
TRACK_SPACE = 0.40       # between two nets sharing a track


class StubOrderError(ValueError):
    """No order of the tracks lets every stub reach its own without a crossing."""


class Channel:
    """Metal1 tracks reached by vertical Metal2 stubs.

    The edge is the channel side nearest the row; direction is -1 for a channel
    below the row and +1 above it. Nets whose spans do not overlap share a
    track, and the tracks are assigned when the channel is drawn.
    """

    def __init__(self, edge, direction, rules):
        self.edge = edge
        self.direction = direction
        self.rules = rules
        self.stub = rules["Mn.a"]
        self.stub_pitch = rules["Mn.a"] + rules["Mn.b"]
        self.stubs = {}
        self.passes = []
        self.tracks = None

    def add(self, net, x, y, via=True):
        """A stub from (x, y) to the net's track; via drops to Metal1 at (x, y)."""
        if self.tracks is not None:
            raise ValueError(f"channel already drawn, no stub for {net}")
        self.stubs.setdefault(net, []).append((x, y, via))

    def passing(self, net, x, y0, y1):
        """Metal2 of net drawn elsewhere that crosses the channel, kept clear of its stubs."""
        self.passes.append((x, min(y0, y1), max(y0, y1), net))

    def span(self, net):
        xs = [x for x, _, _ in self.stubs[net]]
        return min(xs) - TRACK_END, max(xs) + TRACK_END

    def _below(self):
        """Pairs (a, b): a must lie on a track nearer the edge than b.

        A stub that enters from the edge side and one that enters from the far
        side at nearly the same x overlap unless the first one's track comes
        first.
        """
        pairs = set()
        entries = []
        for net, stubs in self.stubs.items():
            for x, y, _ in stubs:
                near = (y - self.edge) * self.direction <= 0
                entries.append((x, net, near))
        for x, net, near in entries:
            for other_x, other, other_near in entries:
                if other == net or abs(x - other_x) >= self.stub_pitch:
                    continue
                if near and not other_near:
                    pairs.add((net, other))
        return pairs

    def assign(self):
        """Left-edge packing onto tracks, nearest track first, keeping stub order."""
        below = self._below()
        self.tracks = {}
        left_nets = sorted(self.stubs, key=lambda net: (self.span(net)[0], net))
        index = 0
        while left_nets:
            ready = [net for net in left_nets
                     if not any(b == net and a in left_nets for a, b in below)]
            if not ready:
                raise StubOrderError(f"stub order has a cycle among {', '.join(left_nets[:6])}")
            end = None
            for net in ready:
                start, stop = self.span(net)
                if end is None or end + TRACK_SPACE <= start + 1e-6:
                    self.tracks[net] = index
                    left_nets.remove(net)
                    end = stop
            index += 1
        return index

    def track_y(self, net):
        return self.edge + self.direction * (TRACK / 2 + self.tracks[net] * TRACK_PITCH)

    def check(self):
        spans = []
        for net, stubs in self.stubs.items():
            for x, y, _ in stubs:
                spans.append((x, min(y, self.track_y(net)), max(y, self.track_y(net)), net))
        spans.extend(self.passes)
        for index, (x, low, high, net) in enumerate(spans):
            for other_x, other_low, other_high, other in spans[index + 1:]:
                if other == net:
                    continue
                if abs(x - other_x) < self.stub_pitch and low < other_high and other_low < high:
                    raise ValueError(f"stubs of {net} and {other} collide at x {x:.3f}")

    def draw(self, canvas):
        if self.tracks is None:
            self.assign()
        self.check()
        end = self.rules["V1.a"] / 2 + self.rules["M2.c1"]
        for net, stubs in self.stubs.items():
            y_track = self.track_y(net)
            left, right = self.span(net)
            canvas.wire(net, "Metal1", Box(left, y_track - TRACK / 2, right, y_track + TRACK / 2))
            for x, y, via in stubs:
                canvas.wire(net, "Metal2", Box(x - self.stub / 2, min(y, y_track) - end,
                                               x + self.stub / 2, max(y, y_track) + end))
                if via:
                    canvas.via_at(net, "Metal1", x, y)

            # stubs of one net closer than a pitch share one track via and a
            # Metal2 plate over their common run, which leaves no notch
            for cluster in _clusters(stubs, self.stub_pitch):
                x = cluster[0][0]
                canvas.via_at(net, "Metal1", x, y_track)
                if len(cluster) < 2:
                    continue
                low = max(min(y, y_track) for _, y, _ in cluster)
                high = min(max(y, y_track) for _, y, _ in cluster)
                xs = [x for x, _, _ in cluster]
                canvas.wire(net, "Metal2", Box(min(xs) - self.stub / 2, low - end,
                                               max(xs) + self.stub / 2, high + end))

    def extent(self):
        if self.tracks is None:
            self.assign()
        count = max(self.tracks.values(), default=-1) + 1
        return self.edge + self.direction * (TRACK / 2 + count * TRACK_PITCH)


def _clusters(stubs, pitch):
    """Stubs of one net grouped where neighbours lie closer than a pitch."""
    ordered = sorted(stubs, key=lambda stub: stub[0])
    groups = [[ordered[0]]]
    for stub in ordered[1:]:
        if stub[0] - groups[-1][-1][0] < pitch:
            groups[-1].append(stub)
        else:
            groups.append([stub])
    return groups
