"""Checks of the hand-written cells: kit devices only, with junction areas."""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
KIT_DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__cap_mim_m3_1",
}
MOS = re.compile(r"sky130_fd_pr__[np]fet_")


def logical_lines(path):
    """Element lines with continuations joined and comments removed."""
    lines = []
    for raw in path.read_text().splitlines()[1:]:
        text = raw.split(" $ ")[0].split(";")[0].rstrip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def element_problems(path, subcircuits):
    problems = []
    for line in logical_lines(path):
        if line.startswith("."):
            continue
        name = line.split()[0].lower()
        if name.startswith("cw_"):
            continue
        if not name.startswith("x"):
            problems.append(f"{path.name}: element {name} is not a kit device or a wire estimate")
            continue
        fields = [field for field in line.split() if "=" not in field]
        model = fields[-1]
        if model not in KIT_DEVICES and model not in subcircuits:
            problems.append(f"{path.name}: {name} uses {model}")
        if MOS.match(model):
            for key in ("as=", "ad=", "ps=", "pd="):
                if key not in line:
                    problems.append(f"{path.name}: {name} has no {key[:-1]}")
        if re.search(r"\bm\s*=", line):
            problems.append(f"{path.name}: {name} uses m=")
    return problems


def all_subcircuits():
    names = set()
    for path in CELLS.glob("*.spice"):
        names.update(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE))
    return names


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.spice")), ids=lambda path: path.name)
def test_cell_uses_kit_devices_with_junction_areas(path):
    assert element_problems(path, all_subcircuits()) == []


def test_checker_catches_a_bare_source_and_missing_areas(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(
        "* bad\n.subckt bad a b\nv1 a b 1\n"
        "x1 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
        "x2 a b sky130_fd_pr__res_generic_po w=1 l=1\n.ends\n"
    )
    problems = element_problems(bad, set())
    assert any("v1" in problem for problem in problems)
    assert any("x1 has no as" in problem for problem in problems)
    assert any("res_generic_po" in problem for problem in problems)
