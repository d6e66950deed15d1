"""Results tables from a signoff run."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"

# Benches whose decks take vi and hbridge from their extraction
EXTRACTED = {
    "function", "settle", "balance", "power", "startup", "startup_dropout", "startup_reset",
    "startup_short_dropout", "dnl", "offset", "vi_step", "vi_ac", "gate", "ramp", "electrode", "trim",
    "compliance", "bridge",
}
SOURCES = {
    "buffer_ac": "schematic",
    "droop": "schematic",
    "dac_weights": "schematic",
    "model": "model against extracted core",
    "sequencer": "RTL",
    "spi_tb": "RTL",
    "spi_flow": "routed netlist",
}
STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([a-z ]+?)(?: on the \w+)?: ")


class TableError(Exception):
    pass


def source(figure: str) -> str:
    bench = figure.split(".", 1)[0]
    if bench in EXTRACTED:
        return "extracted core"
    if bench in SOURCES:
        return SOURCES[bench]
    raise TableError(f"no netlist is known for bench {bench}")


def load_rows(configs: list[Path]) -> list[dict]:
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    rows, seen = [], set()
    for config in configs:
        data = tomllib.loads(config.read_text())
        for row in data.get("spec", []):
            if row["name"] in seen:
                raise TableError(f"row {row['name']} appears twice")
            seen.add(row["name"])
            rows.append(row)
    return rows


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        text = "reported"
    return f"{text} (stretch)" if row.get("stretch") else text


def read_values(path: Path) -> dict[str, list[tuple[str, float]]]:
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    values: dict[str, list[tuple[str, float]]] = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            try:
                values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable entry {entry}") from None
    return values


def read_status(path: Path) -> dict[str, str]:
    """Each row's verdict as the run's report gives it."""
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    try:
        spec = json.loads(path.read_text())["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (KeyError, TypeError, ValueError):
        raise TableError(f"{path} has no spec check") from None
    status = {}
    for item in items:
        verdict = {"pass": "met", "fail": "missed"}.get(item.get("status"), item.get("status", "?"))
        if verdict == "missed" and item.get("pending"):
            verdict = "missed, pending"
        status[item["name"]] = verdict
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            status[match.group(1)] = match.group(2)
    return status


def number(value: float) -> str:
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 0.01:
        return f"{value:.3g}" if abs(value) < 10 else f"{value:.2f}"
    return f"{value:.2g}"


def corner_cells(entries: list[tuple[str, float]]) -> list[str]:
    samples = [value for where, value in entries if " sample " in where]
    if samples:
        return [f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)", "", ""]
    cells = []
    for corner in CORNERS:
        found = [value for where, value in entries if where.split(" ")[0] == corner]
        cells.append(number(found[0]) if found else "")
    return cells


def table(rows: list[dict], values: dict, status: dict) -> list[str]:
    lines = [
        "| Row | Limit | tt | slow_cold | fast_hot | Netlist | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        entries = values.get(name, [])
        cells = corner_cells(entries) if entries else ["not measured", "", ""]
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {source(row['figure'])} "
                     f"| {status.get(name, 'not judged')} |")
    lines += ["", "| Row | Figure | Condition |", "|---|---|---|"]
    lines += [f"| {row['name']} | {row['figure']} | {row.get('about', '')} |" for row in rows]
    return lines


def replace_between(text: str, lines: list[str], note: str) -> str:
    if BEGIN not in text or END not in text:
        raise TableError("the document has no results table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + note + "\n\n" + "\n".join(lines) + "\n" + END + tail


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Write the results table of a signoff run into a document.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/funistim"))
    parser.add_argument("--config", type=Path, nargs="+",
                        default=[Path("signoff/funistim.limits.toml"), Path("signoff/funistim.toml")])
    parser.add_argument("--label", required=True, help="the run, as the note above the table names it")
    parser.add_argument("documents", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        rows = load_rows(args.config)
        values = read_values(args.run / "spec" / "values.csv")
        status = read_status(args.run / "report.json")
        lines = table(rows, values, status)
        note = (f"<!-- generated by funistim/tables.py from {args.label}; edit the generator, "
                f"not the table -->")
        for document in args.documents:
            document.write_text(replace_between(document.read_text(), lines, note))
            print(f"wrote the results table into {document}", flush=True)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
