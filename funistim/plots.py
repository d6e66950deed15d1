"""Datasheet plots."""

import argparse
import csv
import re
import sys
from pathlib import Path

from funistim.measure import MeasureError
from funistim.model_measure import inl_profile_lsb

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TRIM_RUN = re.compile(r"^run \d+: trim (\d+), ([\d.]+) V, (-?[\d.]+) C, [\d.]+ kohm: ([\d.]+) uA")


class PlotError(Exception):
    pass


# Run files

def read_columns(path: Path, names: list[str]) -> dict[str, list[float]]:
    """Columns of a wrdata file written with wr_singlescale: time, then one column a vector."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    columns: dict[str, list[float]] = {name: [] for name in ["time"] + names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(columns):
            raise PlotError(f"{path}:{number}: {len(values)} columns, {len(columns)} expected")
        for name, value in zip(columns, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise PlotError(f"{path} holds no waveform")
    return columns


def read_trim_runs(path: Path) -> list[tuple[int, float]]:
    """(trim code, full scale in uA) of each 27 C, 5.0 V run of a trim bench log."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    runs = []
    for line in path.read_text().splitlines():
        match = TRIM_RUN.match(line)
        if match and float(match.group(2)) == 5.0 and float(match.group(3)) == 27.0:
            runs.append((int(match.group(1)), float(match.group(4))))
    if not runs:
        raise PlotError(f"{path} holds no trim run at 27 C and 5.0 V")
    return sorted(set(runs))


def read_transfer(path: Path) -> tuple[list[int], list[float], list[float]]:
    """Code, model current in uA and INL in LSB from the model bench's transfer.csv."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    codes, currents = [], []
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                codes.append(int(row["code"]))
                currents.append(float(row["current_a"]) * 1e6)
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: row {row} is not code, current_a") from None
    if codes != list(range(1024)):
        raise PlotError(f"{path} does not hold codes 0 to 1023 in order")
    try:
        inl = inl_profile_lsb(currents)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    return codes, currents, inl


# Figures

def figure(width: float = 6.0, height: float = 3.2, rows: int = 1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot.subplots(rows, 1, figsize=(width, height), dpi=100, sharex=True, squeeze=False)


def save(fig, path: Path) -> None:
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path}", flush=True)


def plot_pulse(run: Path, out: Path) -> None:
    fig, axes = figure(rows=2, height=4.2)
    for corner in CORNERS:
        wave = read_columns(run / "balance" / corner / "balance.dat", ["i", "ela", "elb"])
        time = [t * 1e6 for t in wave["time"]]
        axes[0][0].plot(time, [i * 1e6 for i in wave["i"]], color=COLOURS[corner], label=corner, linewidth=0.8)
        axes[1][0].plot(time, [a - b for a, b in zip(wave["ela"], wave["elb"])], color=COLOURS[corner],
                        linewidth=0.8)
    axes[0][0].set_ylabel("I(ELA) (uA)")
    axes[0][0].legend(fontsize=7)
    axes[1][0].set_ylabel("V(ELA) - V(ELB) (V)")
    axes[1][0].set_xlabel("time (us)")
    fig.suptitle("+FS, reversal, -FS into 15 kohm || 100 pF (balance, extracted core)", fontsize=9)
    save(fig, out / "pulse.png")


def plot_settle(run: Path, out: Path) -> None:
    fig, axes = figure()
    for corner in CORNERS:
        wave = read_columns(run / "settle" / corner / "settle.dat", ["i"])
        axes[0][0].plot([t * 1e6 for t in wave["time"]], [i * 1e6 for i in wave["i"]], color=COLOURS[corner],
                        label=corner, linewidth=0.8)
    axes[0][0].set_xlim(11.5, 16.0)
    axes[0][0].set_ylim(-50.0, 350.0)
    axes[0][0].set_xlabel("time (us)")
    axes[0][0].set_ylabel("I(ELA) (uA)")
    axes[0][0].legend(fontsize=7)
    axes[0][0].set_title("0 to +FS step into 15 kohm || 100 pF (settle, extracted core)", fontsize=9)
    save(fig, out / "settle.png")


def plot_trim(run: Path, out: Path) -> None:
    fig, axes = figure()
    for corner in CORNERS:
        runs = read_trim_runs(run / "trim" / corner / "command.log")
        axes[0][0].plot([code for code, _ in runs], [current for _, current in runs], "o", color=COLOURS[corner],
                        label=corner, markersize=4)
    axes[0][0].axhspan(198.0, 202.0, color="0.85", label="200 uA +/- 1%")
    axes[0][0].set_xlabel("trim code")
    axes[0][0].set_ylabel("full scale (uA)")
    axes[0][0].legend(fontsize=7)
    axes[0][0].set_title("Trim search at 27 C and 5.0 V (trim, extracted core)", fontsize=9)
    save(fig, out / "trim.png")


def plot_transfer(run: Path, out: Path) -> None:
    fig, axes = figure(rows=2, height=4.2)
    for corner in CORNERS:
        codes, currents, inl = read_transfer(run / "model" / corner / "transfer.csv")
        axes[0][0].plot(codes, currents, color=COLOURS[corner], label=corner, linewidth=0.8)
        axes[1][0].plot(codes, inl, color=COLOURS[corner], linewidth=0.8)
    axes[0][0].set_ylabel("current (uA)")
    axes[0][0].legend(fontsize=7)
    axes[1][0].set_ylabel("INL (LSB)")
    axes[1][0].set_xlabel("code")
    fig.suptitle("Trimmed transfer and INL (model)", fontsize=9)
    save(fig, out / "transfer.png")


def plot_electrode(run: Path, out: Path) -> None:
    fig, axes = figure(rows=2, height=4.2)
    wave = read_columns(run / "electrode" / "tt" / "electrode.dat", ["i", "ela", "elb", "layer"])
    time = [t * 1e6 for t in wave["time"]]
    axes[0][0].plot(time, [i * 1e6 for i in wave["i"]], linewidth=0.8)
    axes[0][0].set_ylabel("I(ELA) (uA)")
    axes[1][0].plot(time, wave["ela"], label="ELA", linewidth=0.8)
    axes[1][0].plot(time, wave["elb"], label="ELB", linewidth=0.8)
    axes[1][0].plot(time, [a - b for a, b in zip(wave["layer"], wave["elb"])], label="double layer", linewidth=0.8)
    axes[1][0].axhline(-0.3, color="0.5", linestyle="--", linewidth=0.8)
    axes[1][0].set_ylabel("voltage (V)")
    axes[1][0].set_xlabel("time (us)")
    axes[1][0].legend(fontsize=7)
    fig.suptitle("1 kohm + 3.3 nF electrode, 3.5 us and 7 us pairs (electrode, tt, extracted core)", fontsize=9)
    save(fig, out / "electrode.png")


PLOTS = {
    "pulse": plot_pulse,
    "settle": plot_settle,
    "trim": plot_trim,
    "transfer": plot_transfer,
    "electrode": plot_electrode,
}


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run's spec folder.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/funistim/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("plots", nargs="*", default=list(PLOTS))
    args = parser.parse_args(argv)
    failed = 0
    for name in args.plots:
        if name not in PLOTS:
            print(f"unknown plot {name}", file=sys.stderr)
            return 2
        try:
            PLOTS[name](args.run, args.out)
        except PlotError as error:
            print(f"{name}: {error}", file=sys.stderr, flush=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
