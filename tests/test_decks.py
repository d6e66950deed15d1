"""Tests of the startup decks' timing."""

import re

import pytest

from funistim import decks


def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(time.rstrip("u")), level) for time, level in zip(body[::2], body[1::2])]


def test_every_cut_comes_ten_us_into_its_phase():
    print("cuts 10 us after the frame starts, in the startup bench and in the cut benches")
    assert decks.STARTUP_VDD_CYCLE_US[0] == decks.STARTUP_FRAME.start_ns / 1000 + 10.0
    assert decks.CUT_US == decks.CUT_FRAME.start_ns / 1000 + 10.0


@pytest.mark.parametrize("bench, corners", [
    ("startup_dropout", [19.0, 20.0, 29.0, 30.0]),
    ("startup_short_dropout", [19.0, 19.2, 19.8, 20.0]),
])
def test_vddl_dropouts_keep_their_length(bench, corners):
    print(f"{bench}: VDDL corners {corners} us")
    cut = next(cut for cut in decks.CUTS if cut.bench == bench)
    points = pwl_points(decks.cut_deck(cut), "vddl")
    assert [time for time, _ in points[1:]] == pytest.approx(corners)
    assert [level for _, level in points] == ["{vddl}", "{vddl}", "0", "0", "{vddl}"]


def test_reset_pulse_lasts_1_us():
    print("startup_reset: RST_N low from 19 to 20 us")
    cut = next(cut for cut in decks.CUTS if cut.bench == "startup_reset")
    deck = decks.cut_deck(cut)
    line = next(line for line in deck.splitlines() if line.startswith("vrst_n "))
    assert "19000n {vddl} 19002n 0 20000n 0 20002n {vddl}" in line


@pytest.mark.parametrize("cut", decks.CUTS, ids=lambda cut: cut.bench)
def test_window_reaches_the_re_arm(cut):
    print(f"{cut.bench}: the measuring window ends after ARMED can rise again")
    released = max(offset for offset in (cut.vddl or cut.reset))
    assert cut.window[1] > released + decks.ARMED_NS / 1000.0
    assert f".tran 10n {decks.CUT_US + cut.window[1]:g}u 0 {decks.COSIM_STEP_LIMIT}" in decks.cut_deck(cut)
