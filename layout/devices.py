# Netlist reading and kit device cells

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

KIT = "sky130_fd_pr__"
MOS_TERMINALS = ("d", "g", "s", "b")
RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

M1, M2, M3, M4 = (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2, VIA3 = (68, 44), (69, 44), (70, 44)
POLY, DIFF, TAP, LICON, CAPM = (66, 20), (65, 20), (65, 44), (66, 44), (89, 44)
MIM_SIDE_MAX = 30


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict

    @property
    def kind(self):
        return self.model[len(KIT):]


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


# Netlist

def logical_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().splitlines()[1:]:
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        elif text.lower().startswith(".include"):
            name = text.split()[1].strip("\"'")
            lines.extend(logical_lines(path.parent / name, seen))
        else:
            lines.append(text.strip())
    return lines


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = Subcircuit(words[1], words[2:])
            subcircuits[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current.lines.append(words)
    return subcircuits


def parse_value(text):
    text = text.lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def flatten(subcircuits, top):
    devices = []

    def walk(cell, prefix, netmap):
        for words in cell.lines:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            name = prefix + words[0].lower()
            nets = [netmap.get(node, prefix + node) for node in nodes]
            if model.startswith(KIT):
                values = {key: parse_value(value) for key, value in params.items()}
                devices.append(Device(name, model, nets, values))
            elif model in subcircuits:
                child = subcircuits[model]
                walk(child, name + ".", dict(zip(child.ports, nets)))
            else:
                raise ValueError(f"{name}: unknown model {model}")

    cell = subcircuits[top]
    walk(cell, "", {port: port for port in cell.ports})
    return cell.ports, devices


# Variants for Magic's generators

def variant_of(device):
    kind = device.kind
    p = device.params
    if kind.startswith(("nfet", "pfet")):
        return (kind, round(p["w"], 3), round(p["l"], 3))
    if kind == "res_high_po":
        width = round(p["w"], 2)
        if width not in RES_WIDTHS:
            raise ValueError(f"{device.name}: res_high_po has no drawn width {p['w']}")
        return (kind + "_" + RES_WIDTHS[width], width, round(p["l"], 3))
    if kind == "cap_mim_m3_1":
        if max(p["w"], p["l"]) > MIM_SIDE_MAX:
            raise ValueError(f"{device.name}: cap_mim_m3_1 wider than the generator's {MIM_SIDE_MAX} um")
        return (kind, round(p["w"], 3), round(p["l"], 3))
    raise ValueError(f"{device.name}: no generator for {device.model}")


def variant_name(variant):
    kind, w, l = variant
    text = lambda value: f"{value:g}".replace(".", "p")
    return f"{kind}_w{text(w)}_l{text(l)}"


def generate(variants, folder):
    # Start from an empty folder, because a stale .mag shadows a new cell of the same name
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    lines = [
        "proc device {name generator args} {",
        "    load $name -silent",
        "    box 0 0 0 0",
        "    eval magic::gencell sky130::$generator $name $args",
        "    select top cell",
        "    expand",
        "    writeall force",
        "    gds write $name.gds",
        "}",
    ]
    for variant in sorted(variants):
        kind, w, l = variant
        options = f"w {w} l {l}"
        if kind.startswith(("nfet", "pfet")):
            options += " nf 1 topc 0 viagt 100"
        elif kind.startswith("res_high_po"):
            options += " viagt 100"
        lines.append(f"device {variant_name(variant)} {KIT}{kind} {options}")
    lines.append("quit -noprompt")
    (folder / "gen.tcl").write_text("\n".join(lines) + "\n")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.exists():
        raise RuntimeError(f"no Magic setup for sky130A at {rcfile}, check PDK_ROOT")
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "gen.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    for variant in variants:
        if not (folder / (variant_name(variant) + ".gds")).exists():
            raise RuntimeError(f"Magic wrote no {variant_name(variant)}.gds (see {folder}/magic.log)")


# Terminal map

@dataclass
class Pin:
    terminal: str
    x: float
    y: float
    up: bool


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class DeviceCell:
    """One generated device copied into the layout, with its pins on metal2."""

    def __init__(self, layout, variant, folder):
        self.layout = layout
        self.variant = variant
        source = db.Layout()
        source.read(str(Path(folder) / (variant_name(variant) + ".gds")))
        self.cell = layout.create_cell(variant_name(variant))
        self.cell.copy_tree(source.top_cell())
        self.pins = []
        self.alternates = {}
        kind = variant[0]
        if kind.startswith(("nfet", "pfet")):
            self.map_mos()
        elif kind.startswith("res_high_po"):
            self.map_resistor()
        else:
            self.map_capacitor()
        self.bbox = self.cell.dbbox()

    def region(self, layer):
        index = self.layout.layer(*layer)
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def draw(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def boxes(self, region):
        dbu = self.layout.dbu
        return [polygon.bbox().to_dtype(dbu) for polygon in region.each()]

    def via1_pin(self, terminal, metal, up, top=True, alternate=False):
        # Via pad of 0.26 by 0.32, inside the stripe at the end the stub leaves from
        x = round(metal.center().x, 3)
        if top:
            y1 = metal.top
            y0 = y1 - 0.32
        else:
            y0 = metal.bottom
            y1 = y0 + 0.32
        pad = box(x - 0.13, y0, x + 0.13, y1)
        y = round((y0 + y1) / 2, 3)
        self.draw(M1, pad)
        self.draw(M2, pad)
        self.draw(VIA1, box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
        if alternate:
            self.alternates[terminal] = Pin(terminal, x, y, up)
        else:
            self.pins.append(Pin(terminal, x, y, up))

    def body_pin(self, ring, terminal):
        x = round(ring.left + 0.16, 3)
        y0 = ring.bottom
        pad = box(x - 0.13, y0, x + 0.13, y0 + 0.32)
        self.draw(M1, pad)
        self.draw(M2, pad)
        y = round(y0 + 0.16, 3)
        self.draw(VIA1, box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
        self.pins.append(Pin(terminal, x, y, True))

    def classify_metal1(self):
        metal = self.region(M1)
        poly_contact = self.region(LICON) & self.region(POLY)
        diff_contact = self.region(LICON) & self.region(DIFF)
        gates = self.boxes(metal.interacting(poly_contact))
        stripes = self.boxes(metal.interacting(diff_contact))
        ring = self.boxes(metal.interacting(self.region(TAP)) - metal.interacting(poly_contact)
                          - metal.interacting(diff_contact))
        return gates, stripes, ring

    def map_mos(self):
        gates, stripes, ring = self.classify_metal1()
        self.body_pin(ring[0], "b")
        bottom = min(gate.bottom for gate in gates)
        gate_xs = [gate.center().x for gate in gates if abs(gate.bottom - bottom) < 0.01]

        # Source and drain may also leave downwards where the stub clears the gate pads, from
        # a pad of its own at the lower end of a long stripe
        for index, stripe in enumerate(sorted(stripes, key=lambda b: b.left)):
            terminal = "d" if index % 2 == 0 else "s"
            self.via1_pin(terminal, stripe, True)
            if min(abs(stripe.center().x - x) for x in gate_xs) < 0.37:
                continue
            if stripe.height() >= 0.8:
                self.via1_pin(terminal, stripe, False, top=False, alternate=True)
            else:
                pin = self.pins[-1]
                self.alternates[terminal] = Pin(terminal, pin.x, pin.y, False)
        for gate in gates:
            if abs(gate.bottom - bottom) < 0.01:
                self.via1_pin("g", gate, False, top=True)

    def map_resistor(self):
        gates, _, ring = self.classify_metal1()
        heads = sorted(gates, key=lambda b: b.bottom)
        self.body_pin(ring[0], "body")
        self.via1_pin("p", heads[-1], True, top=True)
        self.via1_pin("n", heads[0], False, top=False)

    def map_capacitor(self):
        # Both plates leave downwards on metal2, because metal3 and metal4 belong to the plates
        plate = self.boxes(self.region(M3))[0]
        top_plate = self.region(M4).interacting(self.region(CAPM))
        strip = self.boxes(self.region(M4) - top_plate)[0]
        top_plate = self.boxes(top_plate)[0]
        low = plate.bottom
        x = round(top_plate.center().x, 3)
        self.draw(M4, box(x - 0.3, top_plate.bottom + 0.5, x + 0.3, low - 1.95))
        self.draw(VIA3, box(x - 0.1, low - 1.75, x + 0.1, low - 1.55))
        self.draw(M3, box(x - 0.25, low - 1.45, x + 0.25, low - 2.8))
        self.cap_via2("top", x, low - 2.55)
        x = round(strip.center().x, 3)
        self.draw(M3, box(x - 0.25, low + 0.5, x + 0.25, low - 2.8))
        self.cap_via2("bottom", x, low - 2.55)

    def cap_via2(self, terminal, x, y):
        self.draw(VIA2, box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.draw(M2, box(x - 0.14, y - 0.185, x + 0.14, y + 0.185))
        self.pins.append(Pin(terminal, x, y, False))


def terminal_nets(device):
    if device.kind.startswith(("nfet", "pfet")):
        return dict(zip(MOS_TERMINALS, device.nets))
    if device.kind == "res_high_po":
        return dict(zip(("p", "n", "body"), device.nets))
    return dict(zip(("top", "bottom"), device.nets))
