# ----------------------------------------------------------------------------
# bench_log.py    figures printed by signoff's bench runs
# ----------------------------------------------------------------------------

from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise.runner import printed_value

# a simulated current within this factor of its hand value, either way
CURRENT_BAND = 1.25


def bench_figure(spec_folder, bench, corner, name):
    """A 'name = number' line of one bench run at one corner, as signoff
    leaves it in spec_folder/BENCH/CORNER/run.log."""
    log = Path(spec_folder) / bench / corner / "run.log"
    if not log.is_file():
        raise ScarpadError(f"{log} not found (run signoff run signoff/scarpad.toml first)")
    return printed_value(log.read_text(errors="replace"), name, str(log))


def current_agrees(hand, simulated):
    if hand <= 0:
        raise ScarpadError(f"hand current {hand} is not positive")
    return hand / CURRENT_BAND <= simulated <= hand * CURRENT_BAND
