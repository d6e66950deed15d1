# Funistim core layout

import argparse
import re
import sys
import time
from fnmatch import fnmatch
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db

from devices import (Device, DeviceCell, flatten, generate, read_subcircuits, terminal_nets, variant_name,
                     variant_of)
from wiring import Floorplan, gap

# Placement groups, in order from the bottom, with the device kinds that each may take.
# The capacitors must stay the top row, because a metal4 spine that crosses a row would
# touch the MIM top plates and their metal4 leads.
ANY = ("nfet", "pfet", "res", "cap")
GROUPS = {
    "hbridge": [
        ("switches", ["xtg_*"], ANY),
        ("shifters", ["xls_*"], ANY),
        ("logic", ["*"], ANY),
    ],
    "vi": [
        ("string", ["xbase*", "xru*", "xtree.*"], ANY),
        ("shifters", ["xls*"], ANY),
        ("degeneration", ["xrs*"], ANY),
        ("mirror", ["xm2", "xm3_*", "xm6", "xm4", "xm5_*"], ANY),
        ("replica", ["xm7", "xm8", "xm9", "xvf", "xm10_*", "xrc*"], ANY),
        ("bias", ["xb*"], ANY),
        ("attenuator", ["xm1", "xbleed", "xr1*", "xr2*"], ANY),
        ("amplifiers", ["xota*"], ("nfet", "pfet", "res")),
        ("logic", ["*"], ("nfet", "pfet", "res")),
        ("capacitors", ["*"], ("cap",)),
    ],
}
ROW_WIDTH = {"hbridge": 160.0, "vi": 260.0}
ROW_STEP = 20.0

# High-impedance nets inside the sense loop: the channel nets of the string and tap
# tree, and the inputs and outputs of the sense amplifier
QUIET = {
    "vi": {"channel": ["xbase*", "xru*", "xtree.*"], "nets": ["tap", "fb2", "h", "pg", "fold"]},
}


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def group(cell, devices):
    taken = set()
    groups = []
    for label, patterns, kinds in GROUPS[cell]:
        members = [d for d in devices if d.name not in taken and d.kind.startswith(kinds)
                   and any(fnmatch(d.name, p) for p in patterns)]
        taken.update(d.name for d in members)
        groups.append((label, members))
    left = [d for d in devices if d.name not in taken]
    if left:
        raise RuntimeError(f"{cell}: no group for {', '.join(d.name for d in left)}")
    return groups


def common_centroid(members):
    """Mirror in two rows: M3 units either side of M2 and M6, M5 units either side of M4,
    a dummy at each end and one under M6."""
    by_name = {d.name: d for d in members}
    units = sorted((d for d in members if fnmatch(d.name, "xm3_*")), key=lambda d: natural(d.name))
    cascodes = sorted((d for d in members if fnmatch(d.name, "xm5_*")), key=lambda d: natural(d.name))
    reference = by_name["xm2"]
    # Tie the dummies to VDD, because the units' wells sit at their own sources
    supply = "VDD"

    def dummy(name, like):
        return Device(name, like.model, [supply] * 4, dict(like.params))

    half = len(units) // 2
    mirror = ([dummy("dummy_m0", reference)] + units[:half] + [by_name["xm2"], by_name["xm6"]]
              + units[half:] + [dummy("dummy_m1", reference)])
    half = len(cascodes) // 2
    cascode = by_name["xm4"]
    stack = ([dummy("dummy_c0", cascode)] + cascodes[:half] + [cascode, dummy("dummy_c1", cascode)]
             + cascodes[half:] + [dummy("dummy_c2", cascode)])
    return [mirror, stack]


def source_resistors(members):
    """Source resistors in one row below the mirror, in the order of the units above them:
    xrs2 and xrs6 in the middle, the xm3 resistors either side, the replica's at the ends."""
    by_name = {d.name: d for d in members}
    units = sorted((d for d in members if fnmatch(d.name, "xrs3_*")), key=lambda d: natural(d.name))
    replica = sorted((d for d in members if fnmatch(d.name, "xrs10_*")), key=lambda d: natural(d.name))
    half = len(units) // 2
    split = len(replica) // 2
    return (replica[:split] + units[:half] + [by_name["xrs2"], by_name["xrs6"]] + units[half:]
            + replica[split:] + [by_name["xrs9"]])


def signal_nets(devices, limit=8):
    count = {}
    for device in devices:
        for net in set(device.nets):
            count[net] = count.get(net, 0) + 1
    return {net for net, number in count.items() if number <= limit}


def quiet_nets(cell, devices, signals):
    patterns = QUIET.get(cell, {})
    nets = set(patterns.get("nets", []))
    for device in devices:
        if any(fnmatch(device.name, pattern) for pattern in patterns.get("channel", [])):
            nets.update(net for terminal, net in terminal_nets(device).items()
                        if terminal not in ("g", "b", "body"))
    return nets & signals


def chain_order(members, signals):
    """Each device goes right after the last one placed that shares a signal net with it."""
    order = []
    for device in members:
        nets = signals.intersection(device.nets)
        after = [index for index, placed in enumerate(order) if nets.intersection(placed.nets)]
        order.insert(after[-1] + 1 if after else len(order), device)
    return order


def rows_of(cell, groups, signals, improve=lambda order: order):
    rows = []
    for label, members in groups:
        if not members:
            continue
        if cell == "vi" and label == "mirror":
            rows.extend(common_centroid(members))
        elif cell == "vi" and label == "degeneration":
            rows.append(source_resistors(members))
        else:
            rows.append(improve(chain_order(members, signals)))
    return rows


def shorten(order, quiet, signals, widths, row_width, reach=4, sweeps=3):
    """Move single devices a few places along the row while that shortens the quiet nets,
    measured along the folded rows with a change of row costing ROW_STEP. Only a group made
    mostly of devices on quiet nets is reordered."""
    if 2 * sum(1 for device in order if quiet.intersection(device.nets)) < len(order):
        return order
    weight = {net: 1.0 if net in quiet else 0.1 for net in signals}
    nets_of = {device.name: [net for net in set(device.nets) if net in weight] for device in order}

    def cost(order):
        places = {}
        x, row, previous = 0.0, 0, None
        for device in order:
            width = widths[device.name]
            x += gap(previous, device)
            if previous is not None and x + width > row_width:
                x, row = 0.0, row + 1
            previous = device
            centre = x + width / 2
            places[device.name] = (row, centre if row % 2 == 0 else row_width - centre)
            x += width
        ends = {}
        for device in order:
            row, centre = places[device.name]
            for net in nets_of[device.name]:
                low, high, first, last = ends.get(net, (centre, centre, row, row))
                ends[net] = (min(low, centre), max(high, centre), min(first, row), max(last, row))
        return sum(weight[net] * (high - low + ROW_STEP * (last - first))
                   for net, (low, high, first, last) in ends.items())

    best = cost(order)
    for _ in range(sweeps):
        moved = False
        for device in list(order):
            index = order.index(device)
            rest = order[:index] + order[index + 1:]
            for place in range(max(0, index - reach), min(len(order), index + reach + 1)):
                if place == index:
                    continue
                trial = rest[:place] + [device] + rest[place:]
                value = cost(trial)
                if value < best - 1e-6:
                    best, order, index, moved = value, trial, place, True
                    rest = order[:index] + order[index + 1:]
        if not moved:
            break
    return order


def draw(cell, netlist, cells_by_variant, layout):
    top = layout.create_cell(cell)
    ports, devices = netlist
    signals = signal_nets(devices)
    quiet = quiet_nets(cell, devices, signals)
    widths = {device.name: cells_by_variant[variant_of(device)].bbox.width() for device in devices}
    rows = rows_of(cell, group(cell, devices), signals,
                   lambda order: shorten(order, quiet, signals, widths, ROW_WIDTH[cell]))
    for row in rows:
        for device in row:
            device.variant = variant_of(device)
    plan = Floorplan(layout, top, cells_by_variant, ports, ROW_WIDTH[cell], signals, quiet)
    plan.add_rows(rows)
    plan.build()
    return top, sum(len(row) for row in plan.rows), len(plan.rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", default="cells", help="folder of the cell netlists")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--work", default="build/magic", help="folder for Magic's device cells")
    parser.add_argument("names", nargs="*", default=["hbridge", "vi"])
    args = parser.parse_args()
    start = time.time()

    # Read and flatten the netlists
    netlists = {}
    for name in args.names:
        netlists[name] = flatten(read_subcircuits(Path(args.cells) / f"{name}.spice"), name)
        print(f"{name}: {len(netlists[name][1])} devices, ports {' '.join(netlists[name][0])}")

    # Generate every device variant in Magic
    failed = []
    variants = set()
    for name in list(netlists):
        try:
            variants |= {variant_of(d) for d in netlists[name][1]}
        except ValueError as error:
            print(f"{name}: not drawn, {error}")
            (Path(args.out) / f"{name}.gds").unlink(missing_ok=True)
            failed.append(name)
            del netlists[name]
    print(f"generating {len(variants)} device variants in {args.work}")
    generate(variants, args.work)

    # Map the terminals and draw each cell
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in netlists:
        layout = db.Layout()
        layout.dbu = 0.001
        cells = {variant: DeviceCell(layout, variant, args.work) for variant in variants}
        write_terminal_map(cells, Path(args.work) / "terminals.txt")
        top, count, row_count = draw(name, netlists[name], cells, layout)
        for device_cell in cells.values():
            if device_cell.cell.parent_cells() == 0:
                layout.delete_cell_rec(device_cell.cell.cell_index())
        layout.write(str(out / f"{name}.gds"))
        size = top.dbbox()
        print(f"{name}: {count} devices in {row_count} rows, {size.width():.1f} x {size.height():.1f} um,"
              f" written to {out / (name + '.gds')}")
    print(f"layout done in {time.time() - start:.1f} s")
    if failed:
        sys.exit(f"not drawn: {' '.join(failed)}")


def write_terminal_map(cells, path):
    lines = []
    for variant, cell in sorted(cells.items()):
        pins = ", ".join(f"{p.terminal} ({p.x:.3f}, {p.y:.3f}) {'up' if p.up else 'down'}" for p in cell.pins)
        lines.append(f"{variant_name(variant)}: {pins}")
    path.write_text("\n".join(lines) + "\n")
    print(f"terminal map in {path}")


if __name__ == "__main__":
    main()
