"""Figures computed after a whole-driver bench run."""

import os
import sys
from pathlib import Path

from funistim import decks
from funistim.measure import MeasureError, frame_errors, read_measures, require


def function_figures(values: dict[str, float]) -> list[str]:
    currents = [(step.name, step.expect, require(values, f"i_{step.name}")) for step in decks.FUNCTION_STEPS]
    full_scale = currents[0][2]
    lowest = min(require(values, "vmin_ela"), require(values, "vmin_elb"))
    errors = frame_errors(full_scale, currents[1:], lowest)
    lines = [f"frame error: {error}" for error in errors]
    lines += [f"fs_ua = {full_scale * 1e6:.4f}", f"vmin_v = {lowest:.4f}", f"errors = {len(errors)}"]
    return lines


FIGURES = {"function": function_figures}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: python3 -m funistim.post {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        values = read_measures(log.read_text())
        for line in FIGURES[argv[1]](values):
            print(line)
    except (OSError, MeasureError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
