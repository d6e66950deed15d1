"""Tests of the trim procedure and the compliance bench."""

import ctypes
import math

import pytest

from funistim import compliance, trim, trim_bench
from funistim.measure import MeasureError
from funistim.ngspice import Ngspice, SimulationError, VectorInfo, failure_lines
from funistim.trim_bench import FullScaleBench, Setting
from funistim.trim_measure import (
    check_monitor,
    compliance_error_pct,
    drift_pct,
    error_pct,
    trim_steps_pct,
    window_average,
    worst_error_pct,
)
from funistim.trim_search import search_trim, step_codes

TARGET = 200e-6
STEP = 0.006


def linear(gain: float):
    """A full scale that rises 0.6% of its middle value per trim code."""
    return lambda code: TARGET * gain * (1 + STEP * (code - 32))


def gain_for(code: float) -> float:
    """Gain that puts the exact target at a (fractional) trim code."""
    return 1.0 / (1 + STEP * (code - 32))


# Window average

def test_average_of_constant():
    assert window_average([0, 1, 2, 3], [5, 5, 5, 5], 1.5, 2.5) == pytest.approx(5)


def test_average_of_ramp_between_samples():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert window_average(times, values, 0.5, 1.0) == pytest.approx(0.75)
    assert window_average(times, values, 0.25, 1.75) == pytest.approx(1.0)


def test_average_sees_only_the_window():
    times = [0, 1, 1, 2, 3]
    values = [-4, -4, 2, 2, 2]
    assert window_average(times, values, 1, 3) == pytest.approx(2)
    assert window_average(times, values, 0, 2) == pytest.approx(-1)


def test_average_keeps_sign():
    assert window_average([0, 1], [-3e-6, -3e-6], 0.2, 0.8) == pytest.approx(-3e-6)


@pytest.mark.parametrize("times, values, start, stop", [
    ([0, 1, 2], [1, 1, 1], 0.5, 2.5),
    ([1, 2, 3], [1, 1, 1], 0.5, 2.5),
    ([0, 1, 2], [1, math.nan, 1], 0.5, 1.5),
    ([0, 1, 2], [1, math.inf, 1], 0.5, 1.5),
    ([0, 1, 2], [1, 1], 0.5, 1.5),
    ([0, 1, 2], [1, 1, 1], 1.5, 1.5),
    ([], [], 0, 1),
])
def test_average_rejects_bad_waveform(times, values, start, stop):
    with pytest.raises(MeasureError):
        window_average(times, values, start, stop)


# Errors, drift and compliance

def test_error_sign_and_scale():
    assert error_pct(202e-6) == pytest.approx(1.0)
    assert error_pct(198e-6) == pytest.approx(-1.0)
    assert error_pct(101e-6, 100e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("currents", [
    [198.5e-6, 200.4e-6, 201e-6],
    [201e-6, 200.4e-6, 198.5e-6],
    [200.4e-6, 198.5e-6, 201e-6],
])
def test_worst_error_in_any_order(currents):
    assert worst_error_pct(currents) == pytest.approx(0.75)


def test_worst_error_of_positive_outlier():
    assert worst_error_pct([203e-6, 200e-6, 199e-6]) == pytest.approx(1.5)
    assert worst_error_pct([199e-6, 200e-6, 203e-6]) == pytest.approx(1.5)


@pytest.mark.parametrize("currents", [[], [200e-6, math.nan, 200e-6]])
def test_worst_error_rejects_bad_input(currents):
    with pytest.raises(MeasureError):
        worst_error_pct(currents)


def test_drift_in_both_orders():
    assert drift_pct(200e-6, [204e-6, 193e-6]) == pytest.approx(3.5)
    assert drift_pct(200e-6, [193e-6, 204e-6]) == pytest.approx(3.5)
    assert drift_pct(200e-6, [206e-6, 197e-6]) == pytest.approx(3.0)


@pytest.mark.parametrize("reference, currents", [(0.0, [1e-6]), (math.nan, [1e-6]), (200e-6, []),
                                                 (200e-6, [math.nan])])
def test_drift_rejects_bad_input(reference, currents):
    with pytest.raises(MeasureError):
        drift_pct(reference, currents)


def test_compliance_error_uses_low_load_as_reference():
    assert compliance_error_pct(198e-6, 200e-6) == pytest.approx(1.0)
    assert compliance_error_pct(202e-6, 200e-6) == pytest.approx(1.0)
    assert compliance_error_pct(200e-6, 198e-6) == pytest.approx(100 * 2 / 198)


@pytest.mark.parametrize("high, low", [(200e-6, 0.0), (math.nan, 200e-6), (200e-6, math.nan), (200e-6, -1e-6)])
def test_compliance_error_rejects_bad_input(high, low):
    with pytest.raises(MeasureError):
        compliance_error_pct(high, low)


# Temperature monitor

def test_monitor_follows_heating_and_cooling():
    check_monitor(1.0, 0.972, 58.0)
    check_monitor(1.0, 1.024, -47.0)
    check_monitor(1.0, 1.0, 0.0)


@pytest.mark.parametrize("current, delta", [(1.0, 58.0), (1.028, 58.0), (0.976, -47.0), (0.999, 58.0),
                                            (0.99, 0.0), (math.nan, 58.0)])
def test_monitor_catches_missing_temperature(current, delta):
    with pytest.raises(MeasureError):
        check_monitor(1.0, current, delta)


# Search

@pytest.mark.parametrize("best", range(64))
def test_search_finds_every_code(best):
    assert search_trim(linear(gain_for(best))).code == best


def test_search_off_by_one_both_ways():
    # Target a third of a step above code 20, then two thirds
    assert search_trim(linear(gain_for(20.33))).code == 20
    assert search_trim(linear(gain_for(20.67))).code == 21
    assert search_trim(linear(gain_for(20.33))).low == 20
    assert search_trim(linear(gain_for(20.67))).low == 20


def test_search_at_the_ends():
    assert search_trim(linear(gain_for(-5))).code == 0
    assert search_trim(linear(gain_for(70))).code == 63
    assert search_trim(linear(gain_for(0.4))).code == 0
    assert search_trim(linear(gain_for(62.6))).code == 63


def test_search_starts_at_middle_and_stays_short():
    calls = []

    def measure(code):
        calls.append(code)
        return linear(gain_for(37.3))(code)

    result = search_trim(measure)
    assert calls[:3] == [32, 48, 40]
    assert len(calls) <= 7
    assert len(calls) == len(set(calls))
    assert result.currents[32] == pytest.approx(linear(gain_for(37.3))(32))


def test_search_rejects_falling_trim():
    with pytest.raises(MeasureError):
        search_trim(lambda code: TARGET * (1 - STEP * (code - 32)))


@pytest.mark.parametrize("value", [math.nan, 0.0, -200e-6, math.inf])
def test_search_rejects_garbled_full_scale(value):
    with pytest.raises(MeasureError):
        search_trim(lambda code: value)


def test_search_passes_on_simulation_failure():
    def measure(code):
        raise SimulationError("timestep too small")

    with pytest.raises(SimulationError):
        search_trim(measure)


# Trim steps

def test_step_codes_within_range():
    assert step_codes(30) == [29, 30, 31, 32]
    assert step_codes(0) == [0, 1, 2]
    assert step_codes(62) == [61, 62, 63]
    assert step_codes(63) == [62, 63]


def test_steps_of_uneven_string():
    currents = {10: 200e-6, 11: 201.2e-6, 12: 201.2e-6 * 1.01}
    steps = trim_steps_pct(currents, [10, 11, 12])
    assert steps == pytest.approx([0.6, 1.0])


def test_step_sign_of_falling_code():
    assert trim_steps_pct({5: 200e-6, 6: 198e-6}, [5, 6]) == pytest.approx([-1.0])


@pytest.mark.parametrize("currents, codes", [({1: 1e-4}, [1]), ({1: 1e-4, 3: 1e-4}, [1, 3]),
                                             ({1: 1e-4}, [1, 2]), ({1: 1e-4, 2: math.nan}, [1, 2])])
def test_steps_reject_bad_input(currents, codes):
    with pytest.raises(MeasureError):
        trim_steps_pct(currents, codes)


# Procedures on a fake bench

class FakeBench:
    """Full scale of a linear trim with a supply and temperature slope."""

    def __init__(self, best=37.3, fail_on=None):
        self.gain = gain_for(best)
        self.fail_on = fail_on
        self.runs = 0
        self.settings = []

    def full_scale(self, setting):
        self.settings.append(setting)
        self.runs += 1
        if self.fail_on and self.fail_on(setting):
            raise SimulationError("timestep too small")
        value = linear(self.gain)(setting.trim)
        value *= 1 + 0.002 * (setting.vdd - 5.0)
        value *= 1 - 0.0005 * (setting.temp - 27.0)
        if setting.load < 10e3:
            value *= 1.004
        return value

    def close(self):
        pass


def figures(lines):
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_trim_figures_on_fake():
    bench = FakeBench(37.3)
    values = figures(trim.trim_figures(bench))
    assert values["trim_code"] == 37
    assert values["fs_before_ua"] == pytest.approx(200 * gain_for(37.3), abs=1e-4)
    assert values["fs_error_before_pct"] == pytest.approx(100 * (gain_for(37.3) - 1), abs=1e-4)
    after = linear(gain_for(37.3))(37)
    assert values["fs_after_ua"] == pytest.approx(after * 1e6, abs=1e-4)
    assert values["fs_error_after_pct"] == pytest.approx(abs(error_pct(after * 0.999)), abs=1e-4)
    assert values["drift_pct"] == pytest.approx(0.0005 * 58 * 100, abs=1e-4)
    assert values["step_min_pct"] == pytest.approx(100 * STEP / (1 + STEP * 6), abs=1e-4)
    assert values["step_max_pct"] == pytest.approx(100 * STEP / (1 + STEP * 4), abs=1e-4)
    assert all(setting.temp == 27.0 for setting in bench.settings[:8])


def test_trim_fails_when_a_corner_run_fails():
    bench = FakeBench(fail_on=lambda setting: setting.temp == 85.0)
    with pytest.raises(SimulationError):
        trim.trim_figures(bench)


def test_run_command_exits_non_zero(capsys):
    bench = FakeBench(fail_on=lambda setting: setting.vdd == 5.5)
    assert trim_bench.run_command(trim.trim_figures, "trim bench", lambda title: bench) == 1
    assert "=" not in capsys.readouterr().out


def test_run_command_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_bench.run_command(trim.trim_figures, "trim bench") == 1


def test_compliance_on_fake(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    bench = FakeBench(40.6)
    values = figures(compliance.compliance_figures(bench))
    assert values["trim_code"] == 41
    high, low = bench.settings[-2], bench.settings[-1]
    assert (high.vdd, high.temp, high.load, low.load) == (4.5, -20.0, 15e3, 1e3)
    assert values["error_pct"] == pytest.approx(100 * 0.004 / 1.004, abs=1e-4)
    assert values["fs_1k_ua"] > values["fs_15k_ua"]


def test_compliance_needs_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError):
        compliance.compliance_figures(FakeBench())


# Bench on a fake simulator

class FakeSpice:
    def __init__(self, current=200e-6, monitor=-145e-6, missing=None):
        self.commands = []
        self.current = current
        self.monitor = monitor
        self.missing = missing

    def load(self, deck):
        self.commands.append("source")

    def command(self, text):
        self.commands.append(text)
        return []

    def vector(self, name):
        if name == self.missing:
            raise SimulationError(f"vector {name} is missing")
        times = [index * 10e-9 for index in range(800)]
        if name == "time":
            return times
        if name == "vprobe#branch":
            return [self.current if time > 2e-6 else 0.0 for time in times]
        if name == "vmonitor#branch":
            return [self.monitor] * len(times)
        return [3.0] * len(times)

    def close(self):
        pass


def make_bench(tmp_path, spice):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    return FullScaleBench(tmp_path, header, netlist, 1.8, spice=spice)


def test_bench_sets_trim_bits_and_reads_current(tmp_path):
    spice = FakeSpice(current=201e-6)
    bench = make_bench(tmp_path, spice)
    assert bench.full_scale(Setting(37, 4.5, 27.0)) == pytest.approx(201e-6)
    for bit, level in enumerate([1.8, 0, 1.8, 0, 0, 1.8]):
        assert f"alter vtrim{bit} dc={level:g}" in spice.commands
    assert "alter vdd dc=4.5" in spice.commands
    assert "option temp=27" in spice.commands
    assert spice.commands.count("run") == 1

    # Reuse a setting without a rerun
    bench.full_scale(Setting(37, 4.5, 27.0))
    assert spice.commands.count("run") == 1


def test_bench_catches_a_stuck_temperature(tmp_path):
    bench = make_bench(tmp_path, FakeSpice())
    bench.full_scale(Setting(32, 5.0, 27.0))
    with pytest.raises(MeasureError):
        bench.full_scale(Setting(32, 5.0, 85.0))


@pytest.mark.parametrize("missing", ["time", "vprobe#branch", "vmonitor#branch"])
def test_bench_fails_on_missing_vector(tmp_path, missing):
    bench = make_bench(tmp_path, FakeSpice(missing=missing))
    with pytest.raises(SimulationError):
        bench.full_scale(Setting(32, 5.0, 27.0))


def test_deck_includes_in_order(tmp_path):
    text = trim_bench.bench_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[0].endswith("header.spice")
    assert includes[1].endswith("cells.spice")
    assert includes[2].endswith("cells/funistim.spice")
    assert "vtrim5 trim5 0 {vddl}" in lines
    assert "vtrim0 trim0 0 0" in lines
    assert "rload ela_load ELB 15000" in lines


# Simulator output

def test_failure_lines():
    lines = [
        "Circuit: trim bench",
        "Warning: redefinition of .subckt bias, ignored",
        "Error: no such vector vprobe#branch",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: trouble with node ela",
        "run simulation(s) aborted",
        "Reference value : 1.0e-06",
    ]
    assert failure_lines(lines) == lines[2:5]


class FakeLibrary:
    def __init__(self, info):
        self.info = info

    def ngGet_Vec_Info(self, name):
        if self.info is None:
            return ctypes.POINTER(VectorInfo)()
        return ctypes.pointer(self.info)


def spice_with(values):
    spice = Ngspice.__new__(Ngspice)
    if values is None:
        spice.lib = FakeLibrary(None)
        return spice
    data = (ctypes.c_double * len(values))(*values)
    spice.data = data
    spice.lib = FakeLibrary(VectorInfo(b"x", 0, 0, ctypes.cast(data, ctypes.POINTER(ctypes.c_double)), None,
                                       len(values)))
    return spice


def test_vector_is_read():
    assert spice_with([1.0, -2.0, 3.0]).vector("x") == [1.0, -2.0, 3.0]


@pytest.mark.parametrize("values", [None, [], [1.0], [1.0, math.nan, 2.0]])
def test_vector_rejects_missing_or_garbled(values):
    with pytest.raises(SimulationError):
        spice_with(values).vector("x")
