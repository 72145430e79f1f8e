# ---------------------------------------------------------------------------
# channel.py: two-layer channel beside a row of gates
# ---------------------------------------------------------------------------

from .draw import Box

STUB = 0.20              # Metal2 stub width
TRACK = 0.26             # Metal1 track width
TRACK_PITCH = 0.50
STUB_PITCH = 0.41        # Mn.a plus Mn.b


class Channel:
    """Metal1 tracks, one a net, reached by vertical Metal2 stubs.

    The edge is the channel side nearest the row; direction is -1 for a channel
    below the row and +1 above it.
    """

    def __init__(self, edge, direction):
        self.edge = edge
        self.direction = direction
        self.order = []
        self.stubs = {}

    def track_y(self, net):
        if net not in self.order:
            self.order.append(net)
        index = self.order.index(net)
        return self.edge + self.direction * (TRACK / 2 + index * TRACK_PITCH)

    def add(self, net, x, y, via=True):
        """A stub from (x, y) to the net's track; via drops to Metal1 at (x, y)."""
        self.stubs.setdefault(net, []).append((x, y, via))
        self.track_y(net)

    def check(self):
        spans = []
        for net, stubs in self.stubs.items():
            for x, y, _ in stubs:
                spans.append((x, min(y, self.track_y(net)), max(y, self.track_y(net)), net))
        for index, (x, low, high, net) in enumerate(spans):
            for other_x, other_low, other_high, other in spans[index + 1:]:
                if other == net:
                    continue
                if abs(x - other_x) < STUB_PITCH and low < other_high and other_low < high:
                    raise ValueError(f"stubs of {net} and {other} collide at x {x:.3f}")

    def draw(self, canvas):
        self.check()
        for net, stubs in self.stubs.items():
            y_track = self.track_y(net)
            xs = [x for x, _, _ in stubs]
            canvas.wire(net, "Metal1", Box(min(xs) - 0.2, y_track - TRACK / 2,
                                           max(xs) + 0.2, y_track + TRACK / 2))
            for x, y, via in stubs:
                canvas.wire(net, "Metal2", Box(x - STUB / 2, min(y, y_track) - 0.15,
                                               x + STUB / 2, max(y, y_track) + 0.15))
                canvas.via(net, "Metal1", Box(x - 0.105, y_track - 0.145, x + 0.105, y_track + 0.145))
                if via:
                    canvas.via(net, "Metal1", Box(x - 0.105, y - 0.145, x + 0.105, y + 0.145))

    def extent(self):
        return self.edge + self.direction * (TRACK / 2 + len(self.order) * TRACK_PITCH)
