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


def test_vddl_sags_to_1v3_for_20_us():
    print("startup_sag: VDDL at 1.3 V from 20 to 40 us, cut at 19 us")
    points = pwl_points(decks.sag_deck(), "vddl")
    assert [time for time, _ in points[1:]] == pytest.approx([19.0, 20.0, 40.0, 41.0])
    assert [level for _, level in points] == ["{vddl}", "{vddl}", "1.3", "1.3", "{vddl}"]


def test_sag_phase_after_follows_the_re_arm():
    print("startup_sag: the second frame ends after ARMED can rise again, and the run settles it")
    returned = decks.CUT_US + decks.SAG_VDDL_US[-1]
    loaded = decks.frame_end_ns(decks.SAG_FRAME) / 1000
    assert loaded > returned + decks.ARMED_NS / 1000
    assert decks.SAG_RETURN_US[1] <= decks.SAG_FRAME.start_ns / 1000 - decks.CUT_US
    deck = decks.sag_deck()
    assert f"i_after avg i(vprobe) from={loaded + decks.SAG_SETTLE_US - decks.WINDOW_US:g}u" in deck
    assert deck.count("vcs_n cs_n_src 0 pwl(0n {vddl} 9000n {vddl} 9002n 0 12400n 0 12402n {vddl} 50000n") == 1


def test_train_phases():
    print("train: five pairs, second phase 1% shorter, a short between the pairs")
    frames, starts = decks.train_frames()
    assert len(starts) == decks.TRAIN_PAIRS >= 5 and len(frames) == 3 * decks.TRAIN_PAIRS
    ends = [decks.frame_end_ns(frame) for frame in frames]
    for pair in range(decks.TRAIN_PAIRS):
        first, reverse, stop = ends[3 * pair:3 * pair + 3]
        assert first == starts[pair]
        assert reverse - first == decks.TRAIN_FIRST_NS
        second = stop - reverse - decks.ELECTRODE_GUARD_NS
        assert second == pytest.approx(0.99 * decks.TRAIN_FIRST_NS)
        assert second % 50 == 0
        if pair:
            assert first - ends[3 * pair - 1] > decks.ELECTRODE_GUARD_NS
    assert [frame.word >> 14 for frame in frames[:3]] == [3, 2, 0]


def edges(wave):
    """Start times of a waveform's edges, in ns."""
    return [start for (start, before), (_, after) in zip(wave.points, wave.points[1:]) if after != before]


def test_train_logic_first_pair():
    print("train: logic outputs of the reference model around the first pair")
    frames, starts = decks.train_frames()
    waves = decks.logic_waveforms(frames, 40000)
    assert edges(waves["armed"]) == [8525]
    assert edges(waves["en"])[:2] == [12525, 17525]
    assert edges(waves["dir"])[:2] == [12525, 25575]
    assert edges(waves["dac_rst"])[:2] == [12825, 17525]
    assert edges(waves["code9"])[:2] == [12875, 17525]
    assert edges(waves["short"])[:3] == [8575, 12575, 38575]
    assert all(edges(waves[f"code{bit}"]) == [] for bit in range(9))
    assert starts[0] == 12400


def test_train_phases_follow_the_frames():
    print("train: each pair's phases last 5 us and 4.95 us at EN, with the short after the guard")
    frames, starts = decks.train_frames()
    waves = decks.logic_waveforms(frames, decks.frame_end_ns(frames[-1]) + 1000)
    enable = edges(waves["en"])
    assert len(enable) == 4 * decks.TRAIN_PAIRS
    for pair in range(decks.TRAIN_PAIRS):
        first_on, first_off, second_on, second_off = enable[4 * pair:4 * pair + 4]
        assert first_off - first_on == decks.TRAIN_FIRST_NS
        assert second_off - second_on == decks.TRAIN_SECOND_NS
        assert second_on - first_off == decks.ELECTRODE_GUARD_NS
        assert first_on - starts[pair] == 125
    shorts = edges(waves["short"])
    assert len(shorts) == 2 * decks.TRAIN_PAIRS
    later = decks.TRAIN_PAIRS - 1
    assert [rise - fall for fall, rise in zip(enable[3::4], shorts[2::2])] == [8050] * later
    assert [load - rise for rise, load in zip(shorts[2::2], enable[4::4])] == [decks.TRAIN_SHORT_NS] * later


def test_pin_edge_on_a_clock_edge_fails():
    print("train: a pin edge that crosses at a clock edge has no certain cycle and must fail")
    frames = [decks.Frame(8975 - 1, decks.word(1, 1, 512))]
    with pytest.raises(ValueError, match="races the clock edge"):
        decks.logic_waveforms(frames, 20000)


def test_logic_waveforms_without_frames_only_arm():
    print("train: with no frame the logic only arms and shorts the electrode")
    waves = decks.logic_waveforms([], 10000)
    assert edges(waves["armed"]) == [8525] and edges(waves["short"]) == [8575]
    assert all(edges(waves[name]) == [] for name in decks.LOGIC_OUTPUTS if name not in ("armed", "short"))


def test_train_deck_drives_the_logic_outputs():
    print("train: no controller, every logic output behind 50 ohm and 2 pF, 200 ns steps")
    deck = decks.train_deck()
    assert "ctrl.inc" not in deck and "xctrl" not in deck and "reltol" not in deck
    for name in decks.LOGIC_OUTPUTS:
        assert f"r{name} {name}_src {name} 50\nc{name} {name} 0 2p" in deck
    assert ".tran 10n 151.6u 0 200n" in deck and f".options method=gear trtol={decks.TRAIN_TRTOL}" in deck
    assert deck.count("print layer_pair") == decks.TRAIN_PAIRS and "print vmin_v" in deck
