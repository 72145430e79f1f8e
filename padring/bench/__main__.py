# ---------------------------------------------------------------------------
# __main__.py: one bench on the netlist the sign-off command hands over
# ---------------------------------------------------------------------------

import sys

from ..spice.runner import Setting, SpiceError
from ..upset.benches import inout_upset, inout_upset_range, kit_upset
from ..upset.netlist import NetlistError
from ..upset.study import StudyError
from .inout import BENCHES as INOUT_BENCHES
from .measure import MeasureError

BENCHES = dict(INOUT_BENCHES, inout_16ma_upset=inout_upset,
               inout_16ma_upset_range=inout_upset_range, kit_upset=kit_upset)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python -m padring.bench BENCH, one of " + ", ".join(BENCHES),
              file=sys.stderr)
        return 2
    try:
        setting = Setting.from_environment()
        figures = BENCHES[argv[0]](setting)
    except (SpiceError, MeasureError, StudyError, NetlistError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
