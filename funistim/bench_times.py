"""Run times of the benches of a signoff run."""

import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

# Start and end marks of a run folder: a deck's copy and its log, or a command's
# cells and its log
MARKS = (("run.sp", "run.log"), ("cells.spice", "command.log"))
SLOW_FACTOR = 2.0


class TimesError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    name: str
    seconds: float

    @property
    def sample(self) -> bool:
        return "_sample_" in self.name


def run_seconds(folder: Path) -> float:
    """Seconds from a run's copied input to its last log line."""
    for start, end in MARKS:
        if (folder / start).is_file() and (folder / end).is_file():
            return (folder / end).stat().st_mtime - (folder / start).stat().st_mtime
    raise TimesError(f"{folder} has neither a deck and its log nor cells and a command log")


def bench_runs(spec: Path) -> list[Run]:
    """Every run folder under a configuration's spec group."""
    if not spec.is_dir():
        raise TimesError(f"no spec group at {spec}")
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs.append(Run(bench.name, folder.name, run_seconds(folder)))
    if not runs:
        raise TimesError(f"no runs under {spec}")
    return runs


def slow_samples(runs: list[Run], factor: float = SLOW_FACTOR) -> list[tuple[Run, float]]:
    """Mismatch samples that took more than factor times their bench's median sample."""
    slow = []
    for bench in sorted({run.bench for run in runs}):
        samples = [run for run in runs if run.bench == bench and run.sample]
        if not samples:
            continue
        median = statistics.median(run.seconds for run in samples)
        slow += [(run, median) for run in samples if run.seconds > factor * median]
    return slow


def report(runs: list[Run]) -> list[str]:
    lines = [f"{'bench':24} {'runs':>5} {'cpu s':>8} {'longest s':>10}  longest run"]
    for bench in sorted({run.bench for run in runs}, key=lambda name: -sum(r.seconds for r in runs if r.bench == name)):
        own = [run for run in runs if run.bench == bench]
        longest = max(own, key=lambda run: run.seconds)
        total = sum(run.seconds for run in own)
        lines.append(f"{bench:24} {len(own):5d} {total:8.0f} {longest.seconds:10.0f}  {longest.name}")
    lines.append(f"{'all':24} {len(runs):5d} {sum(run.seconds for run in runs):8.0f}")
    for run, median in slow_samples(runs):
        lines.append(f"slow sample: {run.bench} {run.name} took {run.seconds:.0f} s, "
                     f"{run.seconds / median:.1f} times the median of its bench's samples")
    return lines


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m funistim.bench_times build/signoff/NAME/spec", file=sys.stderr)
        return 2
    try:
        for line in report(bench_runs(Path(argv[1]))):
            print(line)
    except (OSError, TimesError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
