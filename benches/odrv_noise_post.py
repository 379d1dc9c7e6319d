# ----------------------------------------------------------------------------
# odrv_noise_post.py    odrv_noise clamp levels against the hand model
# ----------------------------------------------------------------------------
# signoff runs this after each run of benches/odrv_noise.sp, in the
# project's root, with the run folder in SIGNOFF_DIR.

import os
import sys
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.studies.kit_odrv import deck_parameter
from scarpad.studies.noise_hand import clamp_models, compare, read_bench_log, worst


def run_corner():
    """The corner that signoff names, checked against its supply and
    temperature."""
    name = os.environ.get("SIGNOFF_CORNER")
    corner = next((corner for corner in load_corners() if corner.name == name), None)
    if corner is None:
        raise ScarpadError(f"SIGNOFF_CORNER {name!r} is not a locked corner")
    for key, value in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
        text = os.environ.get(key)
        try:
            given = float(text)
        except (TypeError, ValueError):
            raise ScarpadError(f"{key} {text!r} is not a number") from None
        if abs(given - value) > 1e-9:
            raise ScarpadError(f"{key} {given:g} is not corner {name}'s {value:g}")
    return corner


def report(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise ScarpadError(f"{log} not found")
    corner = run_corner()
    points = read_bench_log(log.read_text(errors="replace"), corner.vdd)
    source_ohm = deck_parameter(folder / "run.sp", "rsource")
    clamps = clamp_models(folder / "cells.spice", corner, folder / "noise_hand", source_ohm)
    comparisons = compare(points, clamps)

    lines = []
    for comparison in comparisons:
        bench, hand = comparison.bench, comparison.hand
        if bench.copy != "a0":
            continue
        tag = f"{bench.polarity}_{bench.height_v:g}".replace(".", "p")
        lines += [f"hand_{tag}_v = {hand.level_v:.5f}",
                  f"hand_{tag}_ma = {1000 * hand.current_a:.5f}",
                  f"hand_{tag}_junction_pct = {100 * hand.junction_share:.2f}"]
    found = worst(comparisons)
    lines += [f"worst_current_error_pct = {100 * found.current_error:.3f}",
              f"worst_level_error_v = {found.level_error_v:.5f}",
              f"conducting_points = {found.conducting}"]
    return lines


def main():
    try:
        lines = report(os.environ.get("SIGNOFF_DIR", ""))
    except ScarpadError as error:
        print(f"odrv_noise_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
