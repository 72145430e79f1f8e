# ---------------------------------------------------------------------------
# spacing.py: pair spacing of the pre-driver copies' diffusions
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .. import spec
from ..layout.canvas import Box

ROW = "inout_16ma_pair_spacing"
COPIES = ("a", "b")
FUNCTIONS = ("pu", "pd")
TOLERANCE = 1e-6         # um, far under the 5 nm grid


class SpacingError(ValueError):
    """Diffusions of two copies too close, or missing, or no limit to judge them by."""


@dataclass(frozen=True)
class Diffusion:
    copy: str
    function: str
    place: str
    box: Box

    def where(self):
        box = self.box
        return f"{self.place} ({box.x0:.3f}, {box.y0:.3f})-({box.x1:.3f}, {box.y1:.3f})"


@dataclass(frozen=True)
class Nearest:
    function: str
    distance: float
    a: Diffusion
    b: Diffusion


def least_spacing(path=None, row=ROW):
    """The min of the specification row, in um."""
    try:
        bound = spec.bound(row, "min", "um", path=path)
    except spec.SpecError as error:
        raise SpacingError(f"pair spacing: {error}") from None
    if bound <= 0:
        raise SpacingError(f"the row {row} has no positive min in um")
    return bound


def distance(first, second):
    """Nearest distance between two boxes; zero where they touch or overlap."""
    dx = max(0.0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0.0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def nearest(diffusions, function):
    """The closest pair of copy A and copy B diffusions of one function."""
    shapes = {copy: [d for d in diffusions if d.copy == copy and d.function == function]
              for copy in COPIES}
    for copy, found in shapes.items():
        if not found:
            raise SpacingError(f"no {function} diffusion of copy {copy.upper()} found")
    best = None
    for a in shapes["a"]:
        for b in shapes["b"]:
            gap = distance(a.box, b.box)
            if best is None or gap < best.distance:
                best = Nearest(function, gap, a, b)
    return best


def check_spacing(diffusions, least, functions=FUNCTIONS):
    """Nearest pair of every function; raises SpacingError on a pair under least."""
    found = {}
    for function in functions:
        pair = nearest(diffusions, function)
        if pair.distance < least - TOLERANCE:
            raise SpacingError(
                f"{function} diffusions of copies A and B are {pair.distance:.3f} um apart, "
                f"under the {least:g} um pair spacing: {pair.a.where()} and {pair.b.where()}")
        found[function] = pair
    return found


def owned(shapes, owners):
    """Diffusions of the layout attributed to their owners.

    shapes are the boxes of every Activ polygon; owners are (copy, function,
    place, region) with region the device's or gate cell's own area. A shape
    overlapping a region belongs to that owner whole, so a diffusion drawn
    past its device is measured to its far edge.
    """
    found = []
    for copy, function, place, region in owners:
        mine = [box for box in shapes
                if min(box.x1, region.x1) - max(box.x0, region.x0) > TOLERANCE
                and min(box.y1, region.y1) - max(box.y0, region.y0) > TOLERANCE]
        if not mine:
            raise SpacingError(f"no diffusion found in {place} of copy {copy.upper()}")
        found.extend(Diffusion(copy, function, place, box) for box in mine)
    return found
