"""Results tables from a signoff run."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# Benches whose decks take vi and hbridge from their extraction
EXTRACTED = {
    "function", "settle", "balance", "power", "startup", "startup_dropout", "startup_reset",
    "startup_short_dropout", "dnl", "offset", "vi_step", "vi_ac", "gate", "ramp", "electrode", "trim",
    "compliance", "bridge", "train", "startup_sag",
}
SOURCES = {
    "buffer_ac": "schematic",
    "droop": "schematic",
    "dac_weights": "schematic",
    "vddl_trip": "schematic",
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


def worst(found: list[float], row: dict) -> str:
    """The figure nearest its bound among a corner's supplies and temperatures."""
    if len(found) == 1:
        return number(found[0])
    if row.get("min") is not None and row.get("max") is None:
        return f"{number(min(found))} (worst of {len(found)})"
    if row.get("max") is not None and row.get("min") is None:
        return f"{number(max(found))} (worst of {len(found)})"
    return f"{number(min(found))} to {number(max(found))} ({len(found)} points)"


def corner_cells(entries: list[tuple[str, float]], row: dict | None = None) -> list[str]:
    samples = [value for where, value in entries if " sample " in where]
    if samples:
        return [f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)", "", ""]
    cells = []
    for corner in CORNERS:
        found = [value for where, value in entries if where.split(" ")[0] == corner]
        cells.append(worst(found, row or {}) if found else "")
    return cells


def table(rows: list[dict], values: dict, status: dict) -> list[str]:
    lines = [
        "| Row | Limit | tt | slow_cold | fast_hot | Netlist | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        entries = values.get(name, [])
        cells = corner_cells(entries, row) if entries else ["not measured", "", ""]
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {source(row['figure'])} "
                     f"| {status.get(name, 'not judged')} |")
    lines += ["", "| Row | Figure | Condition |", "|---|---|---|"]
    lines += [f"| {row['name']} | {row['figure']} | {row.get('about', '')} |" for row in rows]
    return lines


def bench_figures(run: Path, bench: str, corner: str) -> dict[str, float]:
    """The 'name = value' lines that one bench printed at one corner."""
    folder = run / "spec" / bench / corner
    figures: dict[str, float] = {}
    for log in ("command.log", "post.log", "run.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise TableError(f"{folder} holds no figures")
    return figures


def figure_of(figures: dict[str, float], name: str, where: str) -> float:
    if name not in figures:
        raise TableError(f"{where} printed no {name}")
    return figures[name]


def corner_table(run: Path, bench: str, header: str, columns: list[tuple[str, str, str]]) -> list[str]:
    """One line a corner; columns are (figure, format, suffix)."""
    lines = [header, "|" + "---|" * (len(columns) + 1)]
    for corner in CORNERS:
        figures = bench_figures(run, bench, corner)
        cells = [f"{figure_of(figures, name, f'{bench} at {corner}'):{form}}{suffix}" for name, form, suffix in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def trim_table(run: Path, values: dict) -> list[str]:
    return corner_table(run, "trim", "| Corner | Error before trim (code 32, 5.0 V) | Trim code | Error after trim, "
                        "worst of 4.5, 5.0 and 5.5 V | Drift of the trimmed code, -20 to 85 C |", [
                            ("fs_error_before_pct", "+.2f", "%"), ("trim_code", ".0f", ""),
                            ("fs_error_after_pct", ".2f", "%"), ("drift_pct", ".2f", "%")])


MODEL_ROWS = [
    ("fs_error_pct", "Trimmed full scale, model against transistors (%)", ".3f"),
    ("fs_model_ua", "Trimmed full scale of the model (uA)", ".2f"),
    ("fs_transistor_ua", "Trimmed full scale of the transistors (uA)", ".2f"),
    ("trim_code", "Trim code found on the model", ".0f"),
    ("gain", "Gain at trim 32 (uA/V)", ".2f"),
    ("offset_lsb", "Offset (LSB)", ".2f"),
    ("compliance_v", "Compliance, 1% fall of the current (V)", ".3f"),
    ("pole_ns", "Settling pole (ns)", ".0f"),
    ("inl_lsb", "INL over all 1024 codes (LSB)", ".2f"),
]


def model_table(run: Path, values: dict) -> list[str]:
    figures = {corner: bench_figures(run, "model", corner) for corner in CORNERS}
    lines = ["| Parameter | tt | slow_cold | fast_hot |", "|---|---|---|---|"]
    for name, label, form in MODEL_ROWS:
        cells = [f"{figure_of(figures[corner], name, f'model at {corner}'):{form}}" for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def electrode_table(run: Path, values: dict) -> list[str]:
    return corner_table(run, "electrode", "| Corner | Double layer, 3.5 us pair | Lowest terminal, 3.5 us pair "
                        "| Double layer, 7 us pair | Lowest terminal, 7 us pair |", [
                            ("layer_inside_v", ".3f", " V"), ("vmin_inside_v", ".3f", " V"),
                            ("layer_outside_v", ".3f", " V"), ("vmin_outside_v", ".3f", " V")])


def power_table(run: Path, values: dict) -> list[str]:
    analog = [value for where, value in values.get("power", []) if where == "tt"]
    if not analog:
        raise TableError("the run holds no power figure at tt")
    logic = figure_of(bench_figures(run, "spi_flow", "tt"), "power_uw", "spi_flow") / 1000.0
    return [
        "| Supply power at full scale, tt, 5.0 V, 27 C | mW |",
        "|---|---|",
        f"| Analog blocks, less the delivered output current (power bench, extracted core) | {analog[0]:.3f} |",
        f"| Logic at 20 MHz, frames back to back (spi_flow, routed netlist, typical library) | {logic:.3f} |",
        f"| Total | {analog[0] + logic:.3f} |",
    ]


SECTIONS = {
    "results": lambda run, values, rows, status: table(rows, values, status),
    "trim": lambda run, values, rows, status: trim_table(run, values),
    "model": lambda run, values, rows, status: model_table(run, values),
    "electrode": lambda run, values, rows, status: electrode_table(run, values),
    "power": lambda run, values, rows, status: power_table(run, values),
}


def replace_between(text: str, lines: list[str], note: str, section: str = "results") -> str:
    begin, end = f"<!-- {section} table: begin -->", f"<!-- {section} table: end -->"
    if begin not in text or end not in text:
        raise TableError(f"the document has no {section} table markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + note + "\n\n" + "\n".join(lines) + "\n" + end + tail


def sections_in(text: str) -> list[str]:
    return [name for name in SECTIONS if f"<!-- {name} table: begin -->" in text]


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
        note = (f"<!-- generated by funistim/tables.py from {args.label}; edit the generator, "
                f"not the table -->")
        for document in args.documents:
            text = document.read_text()
            found = sections_in(text)
            if not found:
                raise TableError(f"{document} has no table markers")
            for section in found:
                text = replace_between(text, SECTIONS[section](args.run, values, rows, status), note, section)
                print(f"wrote the {section} table into {document}", flush=True)
            document.write_text(text)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
