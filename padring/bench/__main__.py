# ---------------------------------------------------------------------------
# __main__.py: one bench on the netlist the sign-off command hands over
# ---------------------------------------------------------------------------

import sys

from ..spice.runner import Setting, SpiceError
from .inout import BENCHES
from .measure import MeasureError


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python -m padring.bench BENCH, one of " + ", ".join(BENCHES),
              file=sys.stderr)
        return 2
    try:
        setting = Setting.from_environment()
        figures = BENCHES[argv[0]](setting)
    except (SpiceError, MeasureError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
