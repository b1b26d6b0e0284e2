"""The clock logic under d_cosim for decks written by the command benches."""

import re
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build/cosim/pawl_chop_clock.vvp"


def clock_logic(folder):
    """Return the cosim definition of pawl_chop_clock, with its VVP linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the VVP is named from the run folder.
    """
    if not VVP.is_file():
        raise MeasurementError(f"{VVP} is not built; run make first")
    link = Path(folder) / "pawl_chop_clock.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    text = (ROOT / "spice/pawl_chop_clock_cosim.spice").read_text()
    named = re.sub(r'sim_args=\["\$ROOT/build/cosim/pawl_chop_clock\.vvp"\]', 'sim_args=["./pawl_chop_clock.vvp"]', text)
    if named == text:
        raise MeasurementError("spice/pawl_chop_clock_cosim.spice no longer names its VVP from $ROOT")
    return named
