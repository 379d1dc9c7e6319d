# ----------------------------------------------------------------------------
# bench_log.py    figures printed by signoff's bench runs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise.runner import printed_value

# a simulated current within this factor of its hand value, either way
CURRENT_BAND = 1.25


def bench_figure(spec_folder, bench, corner, name, log_name="run.log"):
    """A 'name = number' line of one bench run at one corner, as signoff
    leaves it in spec_folder/BENCH/CORNER/run.log, or in post.log for the
    figures of the bench's post script."""
    log = Path(spec_folder) / bench / corner / log_name
    if not log.is_file():
        raise ScarpadError(f"{log} not found (signoff has not run this bench)")
    return printed_value(log.read_text(errors="replace"), name, str(log))


def current_agrees(hand, simulated):
    if hand <= 0:
        raise ScarpadError(f"hand current {hand} is not positive")
    return hand / CURRENT_BAND <= simulated <= hand * CURRENT_BAND


def bench_seconds(spec_folder, bench, corner):
    """ngspice's own elapsed time of one bench run; each run has one
    thread, so it is also the run's core time."""
    log = Path(spec_folder) / bench / corner / "run.log"
    if not log.is_file():
        raise ScarpadError(f"{log} not found (run signoff run signoff/scarpad.toml first)")
    found = re.findall(r"^Total elapsed time \(seconds\)\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise ScarpadError(f"{log}: {len(found)} elapsed-time lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise ScarpadError(f"{log}: elapsed time {found[0]} is not a number") from None
