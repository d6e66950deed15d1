"""Tests of the V-I loop margins."""

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from funistim import loop
from funistim.measure import MeasureError

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "benches" / "vi_ac.sp"

# Known loop of tests/cases/known_loop.sp
GM, R1, C1 = 0.1, 10e3, 1.59e-9
RS, CY = 10e3, 15.9e-12
RL, CL = 10e3, 10e-12


def sweep(points_per_decade=20, start=100.0, stop=200e6):
    count = int(round(points_per_decade * math.log10(stop / start)))
    return [start * 10 ** (index / points_per_decade) for index in range(count + 1)]


def known_responses(frequency, transconductance=GM):
    """Node voltages and input current of the known loop under each injection."""
    s = 2j * math.pi * frequency
    gain = -transconductance / (1 / R1 + s * C1)
    load = 1 / (1 / RL + s * CL)
    node = 1 / load + s * CY + 1 / RS
    returned = (1 / load - gain / RS) / (gain / RS - node)
    into_input = 1 / (node - gain / RS) / load
    return returned, returned + 1, into_input


def known_loop_gain(frequency):
    s = 2j * math.pi * frequency
    gain = -GM / (1 / R1 + s * C1)
    load = 1 / (1 / RL + s * CL)
    shunt = 1 / (1 / load + s * CY)
    return -gain * shunt / (RS + shunt)


def known_margin():
    """Crossover and margin of the known loop from its transfer function."""
    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(known_loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(known_loop_gain(low)))


def write_point(folder, name, frequencies, responses):
    voltage = "".join(f"{f:.10e} {r.real:.10e} {r.imag:.10e} {v.real:.10e} {v.imag:.10e}\n"
                      for f, (r, v, _) in zip(frequencies, responses))
    current = "".join(f"{f:.10e} {i.real:.10e} {i.imag:.10e}\n" for f, (_, _, i) in zip(frequencies, responses))
    (folder / f"{name}_v.dat").write_text(voltage)
    (folder / f"{name}_i.dat").write_text(current)


def write_known(folder, name, scale=1.0):
    """One point of the known loop, its forward gain scaled."""
    frequencies = sweep()
    responses = [known_responses(frequency, GM * scale) for frequency in frequencies]
    write_point(folder, name, frequencies, responses)


def test_combination_gives_the_loop_gain_at_every_frequency():
    print("checking the combination against the known loop's transfer function")
    for frequency in sweep(5):
        returned, forward, into_input = known_responses(frequency)
        expect = known_loop_gain(frequency)
        assert abs(loop.loop_gain(returned, forward, into_input) - expect) <= 1e-9 * abs(expect)


def test_heavy_load_at_the_break_reads_the_true_margin(tmp_path):
    write_known(tmp_path, "known")
    frequency, margin = loop.point_margin(tmp_path, "known")
    expect_frequency, expect_margin = known_margin()
    print(f"known loop: {margin:.2f} deg at {frequency / 1e6:.3f} MHz, expected {expect_margin:.2f} deg")
    assert margin == pytest.approx(expect_margin, abs=0.2)
    assert frequency == pytest.approx(expect_frequency, rel=0.01)
    assert 27 < margin < 29.5


def test_voltage_ratio_alone_reads_high(tmp_path):
    # the voltage ratio alone is what an inverted current ratio leaves at a light
    # load, and it must not pass for the margin of this loop
    frequencies = sweep()
    gains = []
    for frequency in frequencies:
        returned, forward, _ = known_responses(frequency)
        gains.append(-returned / forward)
    _, margin = loop.crossover(frequencies, gains)
    assert abs(margin - known_margin()[1]) > 5


def test_ngspice_injection_of_the_known_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "known_loop.sp", tmp_path)
    subprocess.run([ngspice, "-b", "known_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, margin = loop.point_margin(tmp_path, "known")
    expect_frequency, expect_margin = known_margin()
    print(f"ngspice known loop: {margin:.2f} deg at {frequency / 1e6:.3f} MHz")
    assert margin == pytest.approx(expect_margin, abs=0.3)
    assert frequency == pytest.approx(expect_frequency, rel=0.02)


def test_inverted_current_fails(tmp_path):
    frequencies = sweep()
    responses = [(r, v, -i) for r, v, i in (known_responses(f) for f in frequencies)]
    write_point(tmp_path, "known", frequencies, responses)
    with pytest.raises(MeasureError):
        loop.point_margin(tmp_path, "known")


def test_gain_scale_moves_the_crossover(tmp_path):
    write_known(tmp_path, "base")
    write_known(tmp_path, "double", scale=2.0)
    base_frequency, base_margin = loop.point_margin(tmp_path, "base")
    double_frequency, double_margin = loop.point_margin(tmp_path, "double")
    assert double_frequency > 1.3 * base_frequency
    assert double_margin < base_margin - 5


def test_missing_file_fails(tmp_path):
    write_known(tmp_path, "known")
    (tmp_path / "known_i.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        loop.point_margin(tmp_path, "known")


def test_garbled_file_fails(tmp_path):
    write_known(tmp_path, "known")
    path = tmp_path / "known_v.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        loop.point_margin(tmp_path, "known")


def test_short_row_fails(tmp_path):
    write_known(tmp_path, "known")
    path = tmp_path / "known_i.dat"
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        loop.point_margin(tmp_path, "known")


def test_different_sweeps_fail(tmp_path):
    write_known(tmp_path, "known")
    path = tmp_path / "known_i.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasureError, match="different sweeps"):
        loop.point_margin(tmp_path, "known")


def test_no_crossing_fails():
    frequencies = sweep()
    with pytest.raises(MeasureError, match="never falls"):
        loop.crossover(frequencies, [complex(10, -0.1)] * len(frequencies))
    with pytest.raises(MeasureError, match="below 1"):
        loop.crossover(frequencies, [complex(0.5, 0)] * len(frequencies))


def test_worst_in_both_orders():
    first = {"a": (1e6, 62.0), "b": (2e6, 48.0)}
    second = {"b": (2e6, 48.0), "a": (1e6, 62.0)}
    assert loop.worst_margin(first) == ("b", 48.0)
    assert loop.worst_margin(second) == ("b", 48.0)
    with pytest.raises(MeasureError):
        loop.worst_margin({})


def full_folder(folder, iel=200.0, weak=None):
    for name in loop.LOOPS:
        for code, trim in loop.points(name):
            point = f"{name}_c{code}_t{trim}"
            write_known(folder, point, scale=2.0 if point == weak else 1.0)
    (folder / "run.log").write_text(f"iel_ua = {iel}\nrout_mohm = 60\n")


def test_figures_pick_the_worst_point_of_each_loop(tmp_path):
    full_folder(tmp_path, weak="att_c512_t63")
    lines = loop.figures(tmp_path, {"iel_ua": 200.0})
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    assert values["pm_deg"] == pytest.approx(known_margin()[1], abs=0.2)
    assert values["att_pm_deg"] < values["pm_deg"] - 5
    assert "att loop worst at att_c512_t63" in lines


def test_open_bridge_fails(tmp_path):
    full_folder(tmp_path)
    with pytest.raises(MeasureError, match="not closed"):
        loop.figures(tmp_path, {"iel_ua": 20.0})
    with pytest.raises(MeasureError, match="missing"):
        loop.figures(tmp_path, {})


def test_main_fails_on_a_missing_point(tmp_path, monkeypatch, capsys):
    full_folder(tmp_path)
    (tmp_path / "sense_c128_t0_v.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 1
    assert "sense_c128_t0_v.dat is missing" in capsys.readouterr().err


def test_bench_sweeps_the_codes_and_trims_that_are_judged():
    text = BENCH.read_text()
    codes = re.search(r"^foreach c ([0-9 ]+)$", text, re.M).group(1).split()
    trims = re.search(r"^\s+foreach t ([0-9 ]+)$", text, re.M).group(1).split()
    assert tuple(int(code) for code in codes) == loop.CODES
    assert tuple(int(trim) for trim in trims) == loop.TRIMS
    assert f"if $t = {loop.ATT_TRIM}" in text and f"if $c = {loop.ATT_CODE}" in text


def test_attenuator_points():
    att = loop.points("att")
    assert (16, 32) in att and (512, 0) in att and (512, 63) in att
    assert (16, 0) not in att and (1023, 63) not in att
    assert len(loop.points("sense")) == len(loop.CODES) * len(loop.TRIMS)
