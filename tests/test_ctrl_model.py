"""Tests of the controller reference model."""

import pytest

from funistim.ctrl_model import (DAC_RESET_CYCLES, GUARD_CYCLES, TIMEOUT_CYCLES, Controller, Pins, decode,
                                 encode)


def frame_pins(word, edges=16, half=2, gap=4):
    """Pin levels per CLK cycle of one mode-0 frame; MOSI changes as SCLK falls."""
    bits = [(word >> (15 - index)) & 1 if index < 16 else word & 1 for index in range(edges)]
    pins = [Pins(cs_n=0, mosi=bits[0])] * half
    for index, bit in enumerate(bits):
        pins += [Pins(cs_n=0, sclk=1, mosi=bit)] * half
        following = bits[index + 1] if index + 1 < edges else 0
        pins += [Pins(cs_n=0, mosi=following)] * half
    return pins + [Pins()] * gap


def run(model, pins):
    return [model.clock(level) for level in pins]


def armed_model():
    model = Controller()
    run(model, [Pins()] * (GUARD_CYCLES + 5))
    assert model.outputs().armed == 1
    return model


def test_frame_fields():
    assert decode(0xC3FF) == decode(encode(1, 1, 1023))
    assert decode(0x4001).enable == 0 and decode(0x4001).direction == 1 and decode(0x4001).code == 1
    assert decode(0x8200).code == 512 and decode(0x3C00).code == 0


def test_known_frame_loads_code_after_reset():
    model = armed_model()
    trace = run(model, frame_pins(encode(1, 0, 0x155)) + [Pins()] * 20)
    assert model.loads == 1
    final = trace[-1]
    assert (final.en, final.dir, final.code, final.dac_rst) == (1, 0, 0x155, 0)
    enabled = [index for index, out in enumerate(trace) if out.en]
    released = [index for index, out in enumerate(trace) if out.en and not out.dac_rst]
    coded = [index for index, out in enumerate(trace) if out.code]
    assert released[0] - enabled[0] == DAC_RESET_CYCLES
    assert coded[0] - released[0] == 1


def test_bits_are_taken_at_the_rising_edge():
    model = armed_model()
    run(model, frame_pins(encode(1, 1, 0x2AA)) + [Pins()] * 20)
    assert (model.outputs().dir, model.outputs().code) == (1, 0x2AA)


@pytest.mark.parametrize("edges", [15, 17])
def test_wrong_length_frames_load_nothing(edges):
    model = armed_model()
    trace = run(model, frame_pins(encode(1, 1, 1023), edges) + [Pins()] * 20)
    assert model.loads == 0
    assert all(out == trace[0] for out in trace)
    assert trace[-1].en == 0 and trace[-1].dac_rst == 1


def test_armed_after_guard_from_reset():
    model = Controller()
    trace = run(model, [Pins()] * 300)
    assert trace.index(next(out for out in trace if out.armed)) == GUARD_CYCLES


def test_reversal_waits_for_guard():
    model = armed_model()
    run(model, frame_pins(encode(1, 1, 1023)) + [Pins()] * 20)
    trace = run(model, frame_pins(encode(1, 0, 1023)) + [Pins()] * 400)
    opened = next(index for index, out in enumerate(trace) if not out.en)
    closed = next(index for index, out in enumerate(trace) if index > opened and out.en)
    assert closed - opened > GUARD_CYCLES and trace[closed].dir == 0


def test_same_pair_closes_inside_guard():
    model = armed_model()
    run(model, frame_pins(encode(1, 1, 100)) + [Pins()] * 20)
    run(model, frame_pins(encode(0, 0, 0)))
    trace = run(model, frame_pins(encode(1, 1, 200)) + [Pins()] * 20)
    assert trace[-1].en == 1 and trace[-1].code == 200
    model = armed_model()
    run(model, frame_pins(encode(1, 1, 100)) + [Pins()] * 20)
    run(model, frame_pins(encode(0, 0, 0)))
    trace = run(model, frame_pins(encode(1, 0, 200)) + [Pins()] * 20)
    assert trace[-1].en == 0


def test_code_zero_leaves_bridge_open():
    model = armed_model()
    trace = run(model, frame_pins(encode(1, 1, 0)) + [Pins()] * 20)
    assert model.loads == 1
    assert all(out.en == 0 and out.code == 0 for out in trace)
    assert trace[-1].dir == 1 and trace[-1].dac_rst == 0


def test_code_zero_inside_phase_opens_and_code_closes():
    model = armed_model()
    run(model, frame_pins(encode(1, 0, 700)) + [Pins()] * 20)
    assert model.outputs().en == 1
    trace = run(model, frame_pins(encode(1, 0, 0)) + [Pins()] * 20)
    assert trace[-1].en == 0 and trace[-1].code == 0 and trace[-1].dir == 0
    trace = run(model, frame_pins(encode(1, 0, 3)) + [Pins()] * 20)
    assert trace[-1].en == 1 and trace[-1].code == 3
    released = [index for index, out in enumerate(trace) if out.en and not out.dac_rst]
    enabled = [index for index, out in enumerate(trace) if out.en]
    assert released[0] - enabled[0] == DAC_RESET_CYCLES


def test_code_zero_phase_still_guards_a_reversal():
    model = armed_model()
    run(model, frame_pins(encode(1, 1, 0)) + [Pins()] * 20)
    trace = run(model, frame_pins(encode(1, 0, 500)) + [Pins()] * 400)
    closed = next(index for index, out in enumerate(trace) if out.en)
    assert closed > GUARD_CYCLES and trace[closed].dir == 0


def test_code_zero_phase_times_out():
    model = armed_model()
    run(model, frame_pins(encode(1, 1, 0)))
    run(model, [Pins()] * TIMEOUT_CYCLES)
    assert model.outputs().dac_rst == 1 and model.sequencer.active == 0
    trace = run(model, frame_pins(encode(1, 0, 500)) + [Pins()] * 400)
    assert trace[-1].en == 1 and trace[-1].dir == 0 and trace[-1].code == 500


def test_phase_times_out():
    model = armed_model()
    trace = run(model, frame_pins(encode(1, 1, 1023)) + [Pins()] * (TIMEOUT_CYCLES + 50))
    enabled = [index for index, out in enumerate(trace) if out.en]
    assert len(enabled) == TIMEOUT_CYCLES
    assert trace[-1].dac_rst == 1 and trace[-1].code == 0


def test_reset_in_frame_loads_nothing():
    model = armed_model()
    pins = frame_pins(encode(1, 1, 1023))
    run(model, pins[:30])
    out = model.clock(Pins(rst_n=0, cs_n=0))
    assert out == model.outputs() and (out.armed, out.dac_rst) == (0, 1)
    run(model, pins[31:] + [Pins()] * 400)
    assert model.loads == 0 and model.outputs().en == 0


@pytest.mark.parametrize("level", [2, -1, "X", None, True, 0.5])
def test_garbled_pin_fails(level):
    with pytest.raises(ValueError):
        Pins(mosi=level)


@pytest.mark.parametrize("word", [0x10000, -1, "0x8000", 3.0, None])
def test_garbled_word_fails(word):
    with pytest.raises(ValueError):
        decode(word)


def test_garbled_frame_fields_fail():
    with pytest.raises(ValueError):
        encode(1, 1, 1024)
    with pytest.raises(ValueError):
        encode(2, 0, 0)


def test_short_follows_armed_after_reset():
    model = Controller()
    trace = run(model, [Pins()] * 300)
    armed = next(index for index, out in enumerate(trace) if out.armed)
    shorted = next(index for index, out in enumerate(trace) if out.short)
    assert shorted == armed + 1
    assert all(out.short for out in trace[shorted:])


def test_short_lets_go_a_cycle_after_the_phase_starts():
    model = armed_model()
    assert model.outputs().short == 1
    trace = run(model, frame_pins(encode(1, 0, 600)) + [Pins()] * 20)
    enabled = next(index for index, out in enumerate(trace) if out.en)
    released = next(index for index, out in enumerate(trace) if not out.short)
    assert released == enabled + 1
    assert trace[enabled].dir == 0 and trace[enabled].short == 1


def test_short_after_the_guard_that_ends_a_phase():
    model = armed_model()
    run(model, frame_pins(encode(1, 1, 1023)) + [Pins()] * 20)
    trace = run(model, frame_pins(encode(0, 0, 0)) + [Pins()] * (GUARD_CYCLES + 20))
    opened = next(index for index, out in enumerate(trace) if not out.en)
    shorted = next(index for index, out in enumerate(trace) if out.short)
    assert shorted - opened == GUARD_CYCLES + 1
    assert trace[-1].short == 1 and trace[-1].dir == 1


def test_no_short_between_the_phases_of_a_reversal():
    model = armed_model()
    run(model, frame_pins(encode(1, 1, 1023)) + [Pins()] * 20)
    trace = run(model, frame_pins(encode(1, 0, 1023)) + [Pins()] * 400)
    assert not any(out.short for out in trace)
    assert trace[-1].en == 1 and trace[-1].dir == 0


def test_no_short_in_a_code_zero_phase():
    model = armed_model()
    trace = run(model, frame_pins(encode(1, 1, 0)) + [Pins()] * (GUARD_CYCLES + 20))
    assert trace[-1].short == 0 and trace[-1].en == 0
    trace = run(model, frame_pins(encode(0, 1, 0)) + [Pins()] * (GUARD_CYCLES + 20))
    assert trace[-1].short == 1


def test_short_does_not_rise_on_a_load():
    # Slide the frame end across the cycle where SHORT first rises after reset
    for idle in range(GUARD_CYCLES - 80, GUARD_CYCLES - 60):
        model = Controller()
        trace = run(model, [Pins()] * idle + frame_pins(encode(1, 1, 700)) + [Pins()] * 20)
        assert model.loads == 1 and trace[-1].en == 1
        for before, after in zip(trace, trace[1:]):
            assert not (after.short and not before.short and after.en)


def test_reset_clears_short():
    model = armed_model()
    out = model.clock(Pins(vddl_ok=0))
    assert out.short == 0 and out.armed == 0
