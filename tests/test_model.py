"""Tests of the model measurements, the model bench and the Verilog-A model."""

import math
import shutil

import pytest

from funistim import dac_weights, model, model_bench
from funistim.measure import CODES, MeasureError
from funistim.model_bench import ModelParameters, ModelRuns, check_monitors, transfer_windows
from funistim.model_measure import (
    bit_weights,
    code_levels,
    compliance_fit,
    error_pct,
    inl_profile_lsb,
    line_through,
    logistic_limit,
    pole_from_step,
    step_dnl_lsb,
    superposed,
    worst_inl_lsb,
)

LSB = 3.3 / 1023
IDEAL = [LSB * (1 << bit) for bit in range(10)]


def staircase(levels: dict[int, float], slot: float = 1e-6):
    """A waveform that holds each level for one slot after a spike, with the window at the slot's end."""
    times, values, windows = [], [], {}
    for index, (code, level) in enumerate(levels.items()):
        start = index * slot
        times += [start, start + 0.1 * slot, start + 0.2 * slot, start + slot * 0.999]
        values += [5.0, -5.0, level, level]
        windows[code] = (start + 0.6 * slot, start + 0.99 * slot)
    return times, values, windows


# Bit weights

def test_weights_from_a_known_waveform():
    weights = list(IDEAL)
    weights[9] = 512.5 * LSB
    weights[0] = 0.9 * LSB
    zero = 2e-3
    levels = {0: zero, **{1 << bit: zero + weight for bit, weight in enumerate(weights)}}
    times, values, windows = staircase(levels)
    found = bit_weights(code_levels(times, values, windows))
    assert found == pytest.approx(weights, rel=1e-9)
    assert found[9] / found[0] == pytest.approx(512.5 / 0.9)


def test_weights_need_every_bit():
    levels = {0: 0.0, **{1 << bit: weight for bit, weight in enumerate(IDEAL)}}
    del levels[256]
    with pytest.raises(MeasureError):
        bit_weights(levels)


@pytest.mark.parametrize("bad", [math.nan, -1e-3, 0.0])
def test_weights_reject_garbled_levels(bad):
    levels = {0: 0.0, **{1 << bit: weight for bit, weight in enumerate(IDEAL)}}
    levels[4] = bad
    with pytest.raises(MeasureError):
        bit_weights(levels)


def test_levels_need_windows_inside_the_waveform():
    times, values, windows = staircase({0: 0.0, 1: LSB})
    windows[1] = (windows[1][0], 5e-6)
    with pytest.raises(MeasureError):
        code_levels(times, values, windows)
    with pytest.raises(MeasureError):
        code_levels(times, values, {})


def test_step_of_ideal_weights():
    assert step_dnl_lsb(IDEAL) == pytest.approx(0.0, abs=1e-9)


def test_step_of_short_msb():
    weights = list(IDEAL)
    weights[9] = 511 * LSB
    assert step_dnl_lsb(weights) == pytest.approx(-1.0, abs=1e-9)


def test_step_of_msb_missing_a_unit():
    weights = list(IDEAL)
    weights[9] = 480 * LSB
    assert step_dnl_lsb(weights) == pytest.approx((480 - 511) / (991 / 1023) - 1, rel=1e-9)


def test_superposed_levels():
    levels = superposed(IDEAL, 0.01)
    assert levels[0] == pytest.approx(0.01)
    assert levels[5] == pytest.approx(0.01 + 5 * LSB)
    assert levels[CODES] == pytest.approx(0.01 + 3.3)
    with pytest.raises(MeasureError):
        superposed(IDEAL[:9])


# INL

def bowed(size: float) -> list[float]:
    return [code + 4 * size * code * (CODES - code) / CODES ** 2 for code in range(CODES + 1)]


@pytest.mark.parametrize("size", [0.4, -0.4, 0.2])
def test_inl_of_a_known_bow(size):
    worst, code = worst_inl_lsb(bowed(size))
    assert worst == pytest.approx(abs(size), rel=1e-3)
    assert code in (511, 512)


def test_inl_ignores_gain_and_offset():
    transfer = [5e-8 + 1.9e-7 * value for value in bowed(0.3)]
    assert worst_inl_lsb(transfer)[0] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("first, second", [((100, 0.3), (900, -0.45)), ((100, -0.45), (900, 0.3))])
def test_inl_worst_in_both_orders(first, second):
    transfer = [float(code) for code in range(CODES + 1)]
    for code, error in (first, second):
        transfer[code] += error
    worst, code = worst_inl_lsb(transfer)
    assert worst == pytest.approx(0.45)
    assert code == (first[0] if abs(first[1]) > abs(second[1]) else second[0])


def test_inl_profile_sign():
    transfer = [float(code) for code in range(CODES + 1)]
    transfer[10] += 0.25
    transfer[20] -= 0.5
    profile = inl_profile_lsb(transfer)
    assert profile[10] > 0 > profile[20]


@pytest.mark.parametrize("transfer", [[0.0, 1.0], [0.0, math.nan, 2.0], [1.0, 1.0, 1.0], []])
def test_inl_rejects_garbled_transfer(transfer):
    with pytest.raises(MeasureError):
        worst_inl_lsb(transfer)


# Gain, offset, pole and compliance

def test_line_through_two_points():
    gain, offset = 60e-6, 3e-3
    gain_found, offset_found = line_through(0.2, gain * (0.2 + offset), 3.3, gain * (3.3 + offset))
    assert gain_found == pytest.approx(gain)
    assert offset_found == pytest.approx(offset)


def test_line_offset_sign():
    assert line_through(0.2, 60e-6 * 0.19, 3.3, 60e-6 * 3.29)[1] == pytest.approx(-0.01)


@pytest.mark.parametrize("points", [
    (3.3, 2e-4, 0.2, 1e-5),
    (0.2, 2e-4, 3.3, 1e-5),
    (0.2, math.nan, 3.3, 2e-4),
])
def test_line_rejects_bad_points(points):
    with pytest.raises(MeasureError):
        line_through(*points)


def step(tau: float, start: float = 1e-6, stop: float = 6e-6, final: float = 2e-4):
    times = [index * 5e-9 for index in range(2001)]
    values = []
    for moment in times:
        if moment < start:
            values.append(0.0)
        elif moment <= stop:
            values.append(final * (1 - math.exp(-(moment - start) / tau)))
        else:
            values.append(0.1 * final)
    return times, values


@pytest.mark.parametrize("tau", [200e-9, 400e-9])
def test_pole_of_a_known_step(tau):
    times, values = step(tau)
    assert pole_from_step(times, values, 1e-6, 6e-6, 2e-4) == pytest.approx(tau, rel=0.02)


def test_pole_needs_a_settled_step():
    times, values = step(2e-6)
    with pytest.raises(MeasureError):
        pole_from_step(times, values, 1e-6, 2e-6, 2e-4)
    with pytest.raises(MeasureError):
        pole_from_step(times, values, 1e-6, 20e-6, 2e-4)


def sweep(compliance: float, width: float, top: float = 4.8, slope: float = 0.0):
    volts = [1.0 + index * 1e-3 for index in range(int((top - 1.0) / 1e-3) + 1)]
    amps = [2e-4 * (1 - slope * volt) * logistic_limit(volt, compliance, width) for volt in volts]
    return volts, amps


@pytest.mark.parametrize("compliance, width", [(4.2, 0.1), (3.6, 0.05)])
def test_compliance_of_a_known_fall(compliance, width):
    found, found_width = compliance_fit(*sweep(compliance, width), 1.5)
    assert found == pytest.approx(compliance, abs=2e-3)
    assert found_width == pytest.approx(width, rel=0.02)


def test_limit_falls_one_percent_at_compliance():
    assert logistic_limit(4.0, 4.0, 0.1) == pytest.approx(0.99)
    assert logistic_limit(3.0, 4.0, 0.1) == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("volts, amps, reference", [
    (*sweep(4.7, 0.2, top=4.8), 1.5),
    (*sweep(4.2, 0.1), 0.5),
    ([1.0, 2.0, 1.5, 3.0], [2e-4, 2e-4, 2e-4, 1e-4], 1.5),
    ([1.0, 2.0, 3.0], [2e-4, math.nan, 1e-4], 1.5),
    ([1.0, 2.0, 3.0], [2e-4, 1e-4], 1.5),
])
def test_compliance_rejects_bad_sweeps(volts, amps, reference):
    with pytest.raises(MeasureError):
        compliance_fit(volts, amps, reference)


# Agreement and temperature

@pytest.mark.parametrize("model_value, transistors, expected", [(201e-6, 200e-6, 0.5), (199e-6, 200e-6, 0.5),
                                                             (200e-6, 201e-6, 100 / 201)])
def test_error_in_both_directions(model_value, transistors, expected):
    assert error_pct(model_value, transistors) == pytest.approx(expected)


@pytest.mark.parametrize("model_value, transistors", [(2e-4, 0.0), (math.nan, 2e-4), (2e-4, -2e-4)])
def test_error_rejects_bad_input(model_value, transistors):
    with pytest.raises(MeasureError):
        error_pct(model_value, transistors)


def test_monitors_agree():
    check_monitors({"dac": 1e-5, "vi": 1e-5, "full scale": 1e-5})


@pytest.mark.parametrize("monitors", [{}, {"dac": 1e-5, "vi": 1.01e-5}, {"dac": 1e-5, "vi": math.nan},
                                      {"dac": 1.01e-5, "vi": 1e-5}])
def test_monitors_catch_another_temperature(monitors):
    with pytest.raises(MeasureError):
        check_monitors(monitors)


# Decks

def parameters(**changes) -> ModelParameters:
    values = dict(weights=list(IDEAL), zero=0.0, full=3.3, gain=60e-6, offset=0.0, compliance=4.4,
                  compliance_width=0.1, compliance_vdd=5.0, pole=200e-9)
    values.update(changes)
    return ModelParameters(**values)


def test_model_line_holds_every_parameter():
    line = parameters().model_line()
    for name in [f"w{bit}" for bit in range(10)] + ["gain", "offset", "compliance", "compliance_vdd",
                                                   "compliance_width", "pole"]:
        assert f" {name}=" in line


def test_transfer_counts_in_binary():
    deck = model_bench.model_transfer_deck(parameters(), 5.0, 1.8, 35)
    slot = model_bench.transfer_slot(200e-9)
    assert f"vcode9 code9 0 pulse(0 {{vddl}} {512 * slot:.9g}" in deck
    assert f"vcode0 code0 0 pulse(0 {{vddl}} {slot:.9g}" in deck
    assert "vtrim0 trim0 0 {vddl}" in deck and "vtrim5 trim5 0 {vddl}" in deck and "vtrim2 trim2 0 0" in deck
    windows = transfer_windows(200e-9)
    assert len(windows) == CODES + 1
    assert windows[3][0] > 3 * slot and windows[3][1] < 4 * slot


# The compiled model in ngspice

def osdi_runs(tmp_path, **changes):
    from funistim.ngspice import Ngspice
    spice = Ngspice(tmp_path / "ngspice.log")
    spice.command(f"osdi {model.compile_model(tmp_path)}")
    return ModelRuns(spice, tmp_path, parameters(**changes), 1.8, 5.0)


def test_model_follows_its_equations(tmp_path):
    runs = osdi_runs(tmp_path, offset=0.01)
    expected = 60e-6 * (3.3 + 0.01)
    assert runs.full_scale(32) == pytest.approx(expected, rel=1e-4)
    assert runs.full_scale(48) == pytest.approx(expected * 159 / 143, rel=1e-4)
    assert runs.full_scale(0) == pytest.approx(expected * 159 / 191, rel=1e-4)


def test_model_transfer_of_a_heavy_msb(tmp_path):
    weights = list(IDEAL)
    weights[9] = 512.5 * LSB
    runs = osdi_runs(tmp_path, weights=weights)
    transfer = runs.transfer(32)
    steps = [(transfer[code + 1] - transfer[code]) / 60e-6 / LSB for code in (510, 511, 512)]
    assert steps == pytest.approx([1.0, 1.5, 1.0], abs=0.01)
    assert worst_inl_lsb(transfer)[0] == pytest.approx(0.25, abs=0.01)


def test_compile_fails_without_openvaf(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        model.compile_model(tmp_path)


def test_compile_fails_on_broken_source(tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text(model.SOURCE.read_text().replace("endmodule", ""))
    monkeypatch.setattr(model, "SOURCE", broken)
    with pytest.raises(MeasureError):
        model.compile_model(tmp_path)


def test_bench_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "model bench failed" in capsys.readouterr().err


def test_openvaf_is_installed():
    assert shutil.which("openvaf"), "the model bench needs openvaf on PATH"


# DAC weight bench

def dac_levels(weights, zero=3e-5, bow=0.0):
    """Levels of the DAC run's codes, with a bow of the given size in LSB added to each code."""
    line = superposed(weights, zero)
    lsb = (line[CODES] - line[0]) / CODES
    codes = [0] + [1 << bit for bit in range(10)] + [511, CODES]
    return {code: line[code] + bow * lsb * 4 * code * (CODES - code) / CODES ** 2 for code in codes}


def figures_of(levels):
    return dict(line.split(" = ") for line in dac_weights.weight_figures(levels))


def test_dac_figures_of_ideal_weights():
    figures = figures_of(dac_levels(IDEAL))
    assert float(figures["dnl_511_lsb"]) == pytest.approx(0.0, abs=1e-4)
    assert float(figures["msb_error_lsb"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["superposition_lsb"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["full_v"]) == pytest.approx(3.3 + 3e-5, abs=1e-5)


def test_dac_figures_of_a_missing_msb_unit():
    weights = list(IDEAL)
    weights[9] = 480 * LSB
    figures = figures_of(dac_levels(weights))
    assert float(figures["dnl_511_lsb"]) == pytest.approx((480 - 511) / (991 / 1023) - 1, rel=1e-3)
    assert float(figures["msb_error_lsb"]) == pytest.approx(480 * 1023 / 991 - 512, rel=1e-3)


def test_dac_step_is_read_from_the_codes_not_the_weights():
    figures = figures_of(dac_levels(IDEAL, bow=0.5))
    assert float(figures["dnl_511_lsb"]) == pytest.approx(0.0, abs=0.01)
    bows = sum(0.5 * 4 * code * (CODES - code) / CODES ** 2 for code in (1 << bit for bit in range(10)))
    assert float(figures["superposition_lsb"]) == pytest.approx(-bows, abs=1e-3)


@pytest.mark.parametrize("drop", [511, 0, CODES, 64])
def test_dac_figures_need_every_code(drop):
    levels = dac_levels(IDEAL)
    del levels[drop]
    with pytest.raises(MeasureError):
        dac_weights.weight_figures(levels)


def test_dac_figures_reject_garbled_levels():
    levels = dac_levels(IDEAL)
    levels[511] = math.nan
    with pytest.raises(MeasureError):
        dac_weights.weight_figures(levels)
    levels = dac_levels(IDEAL)
    levels[CODES], levels[0] = levels[0], levels[CODES]
    with pytest.raises(MeasureError):
        dac_weights.weight_figures(levels)
