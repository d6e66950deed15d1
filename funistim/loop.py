"""Phase margins of the V-I loops."""

import cmath
import math
import os
import sys
from pathlib import Path

from funistim.measure import MeasureError, read_measures, require
from funistim.post import read_columns

CODES = (16, 64, 128, 256, 512, 1023)
TRIMS = (0, 32, 63)
LOOPS = {"sense": "pm_deg", "att": "att_pm_deg"}

# The attenuator loop at the middle trim, and at every trim at half scale
ATT_TRIM = 32
ATT_CODE = 512

# A closed bridge carries at least half of full scale at code 1023
BRIDGE_MIN_UA = 100.0


def points(loop: str) -> list[tuple[int, int]]:
    """Codes and trims at which a loop is run."""
    return [(code, trim) for code in CODES for trim in TRIMS
            if loop == "sense" or trim == ATT_TRIM or code == ATT_CODE]


def read_spectrum(path: Path, count: int) -> tuple[list[float], list[list[complex]]]:
    """Frequencies and complex vectors of an ngspice wrdata file written with wr_singlescale."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    columns = read_columns(path, 1 + 2 * count)
    frequencies = columns[0]
    if not all(math.isfinite(value) for column in columns for value in column):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    for number, (low, high) in enumerate(zip(frequencies, frequencies[1:]), 2):
        if high <= low:
            raise MeasureError(f"{path.name} row {number}: frequency does not rise")
    if len(frequencies) < 2:
        raise MeasureError(f"{path.name} holds no sweep")
    vectors = [[complex(real, imaginary) for real, imaginary in zip(columns[1 + 2 * index], columns[2 + 2 * index])]
               for index in range(count)]
    return frequencies, vectors


def loop_gain(returned: complex, forward: complex, into_input: complex) -> complex:
    """Loop gain after Middlebrook from a voltage and a current injection at one break.

    returned and forward are the voltages on either side of the injected voltage
    (the node that closes the loop, and the amplifier input). into_input is the
    share of an injected unit current that flows into the amplifier input, so
    1 - into_input flows back into the node that closes the loop.
    """
    if forward == 0 or into_input == 0:
        raise MeasureError("an injection run left the break without signal")
    voltage_gain = -returned / forward
    current_gain = (1 - into_input) / into_input
    denominator = voltage_gain + current_gain + 2
    if denominator == 0:
        raise MeasureError("the injection ratios cancel")
    return (voltage_gain * current_gain - 1) / denominator


def crossover(frequencies: list[float], gains: list[complex]) -> tuple[float, float]:
    """Unity-gain frequency and phase margin in degrees at the first falling crossing."""
    if abs(gains[0]) <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    phase = math.degrees(cmath.phase(gains[0]))
    if not -135 < phase < 45:
        raise MeasureError(f"the loop gain starts at {phase:.1f} deg, not as negative feedback")
    phases = [phase]
    for previous, gain in zip(gains, gains[1:]):
        step = math.degrees(cmath.phase(gain / previous))
        phases.append(phases[-1] + step)
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            log_f = math.log(frequencies[index - 1]) + share * (
                math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            crossing_phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return math.exp(log_f), 180 + crossing_phase
    raise MeasureError("the loop gain never falls through 1")


def point_margin(folder: Path, name: str) -> tuple[float, float]:
    """Crossover and margin of one code and trim from its two injection runs."""
    frequencies, (returned, forward) = read_spectrum(folder / f"{name}_v.dat", 2)
    current_frequencies, (into_input,) = read_spectrum(folder / f"{name}_i.dat", 1)
    if current_frequencies != frequencies:
        raise MeasureError(f"{name}: the two injection runs have different sweeps")
    gains = [loop_gain(r, f, i) for r, f, i in zip(returned, forward, into_input)]
    try:
        return crossover(frequencies, gains)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error


def worst_margin(margins: dict[str, tuple[float, float]]) -> tuple[str, float]:
    """Name and margin of the point with the least phase margin."""
    if not margins:
        raise MeasureError("no loop point to judge")
    name = min(margins, key=lambda key: margins[key][1])
    return name, margins[name][1]


def figures(folder: Path, values: dict[str, float]) -> list[str]:
    current = require(values, "iel_ua")
    if current < BRIDGE_MIN_UA:
        raise MeasureError(f"the bridge carries {current:.1f} uA at full scale, so it is not closed")
    lines = []
    crossovers = {}
    for loop, figure in LOOPS.items():
        margins = {}
        for code, trim in points(loop):
            name = f"{loop}_c{code}_t{trim}"
            margins[name] = point_margin(folder, name)
            frequency, margin = margins[name]
            lines.append(f"{loop} loop code {code} trim {trim}: crossover {frequency / 1e6:.3f} MHz, margin {margin:.2f} deg")
        crossovers.update(margins)
        name, margin = worst_margin(margins)
        lines.append(f"{loop} loop worst at {name}")
        lines.append(f"{figure} = {margin:.3f}")
    lines.append(f"ugf_mhz = {crossovers['sense_c1023_t32'][0] / 1e6:.4f}")
    return lines


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_measures((folder / "run.log").read_text())
        for line in figures(folder, values):
            print(line)
    except (OSError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
