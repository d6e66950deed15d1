"""Tests of the figures computed after bench runs."""

import math
import shutil
from pathlib import Path

import pytest

from funistim import decks, post

FS = 200e-6
CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, text, data=None, name=None):
    (tmp_path / "run.log").write_text(text)
    if data is not None:
        (tmp_path / name).write_text(data)
    return tmp_path


def function_log(half=-512 / 1023 * FS, vmin=-0.1):
    values = {"fs_pos": FS, "fs_neg": -FS, "half": half, "short": half, "long": half, "off": 0.0, "zero": 0.0}
    lines = [f"i_{name}            =  {value:e} from=  1e-06 to=  2e-06" for name, value in values.items()]
    lines += [f"vmin_ela = {vmin:e} at= 1e-05", "vmin_elb = -1.0e-02 at= 2e-05"]
    return "\n".join(lines) + "\n"


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_function_clean(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, function_log())))
    assert post.main(["post", "function"]) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["errors"] == 0 and result["fs_ua"] == pytest.approx(200.0)


def test_function_counts_a_wrong_frame_and_a_low_terminal(tmp_path, monkeypatch, capsys):
    log = function_log(half=-FS / 4, vmin=-0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log)))
    assert post.main(["post", "function"]) == 0
    assert figures(capsys.readouterr().out.splitlines())["errors"] == 2


def test_function_missing_measure_fails(tmp_path, monkeypatch):
    log = "\n".join(line for line in function_log().splitlines() if not line.startswith("i_off"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log)))
    assert post.main(["post", "function"]) == 1


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "function"]) == 1
    assert post.main(["post", "nothing"]) == 2


def test_settle_from_waveform(tmp_path, monkeypatch, capsys):
    # first-order steps of 0.2 us (positive) and 0.4 us (negative): the worse is 4.6 x 0.4 us
    ends = {step.name: decks.measure_time_us(step) * 1e-6 for step in decks.SETTLE_STEPS}
    starts = {"pos": 12.4e-6, "neg": 38.4e-6}
    taus = {"pos": 0.2e-6, "neg": 0.4e-6}
    finals = {"pos": FS, "neg": -FS}
    rows = []
    for k in range(50000):
        time = float(f"{k * 1e-9:e}")
        value = 0.0
        for name in ("pos", "neg"):
            if starts[name] <= time <= ends[name]:
                value = finals[name] * (1 - math.exp(-(time - starts[name]) / taus[name]))
        rows.append(f"{time:e} {value:e}")
    log = f"i_pos = {FS:e}\ni_neg = {-FS:e}\nt_pos = {starts['pos']:e}\nt_neg = {starts['neg']:e}\n"
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log, "\n".join(rows), "settle.dat")))
    assert post.main(["post", "settle"]) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["time_us"] == pytest.approx(4.605 * 0.4, rel=0.02)
    assert result["time_pos_us"] == pytest.approx(4.605 * 0.2, rel=0.02)
    assert result["peak_ratio"] == pytest.approx(1.0, abs=1e-3)


def settle_run(tmp_path, peaks):
    # steps that overshoot linearly to peak x final within 100 ns and fall back within 200 ns more
    ends = {step.name: decks.measure_time_us(step) * 1e-6 for step in decks.SETTLE_STEPS}
    starts = {"pos": 12.4e-6, "neg": 38.4e-6}
    finals = {"pos": FS, "neg": -FS}
    rows = []
    for k in range(50000):
        time = float(f"{k * 1e-9:e}")
        value = 0.0
        for name in ("pos", "neg"):
            since = time - starts[name]
            if 0 <= since and time <= ends[name]:
                if since < 1e-7:
                    scale = peaks[name] * since / 1e-7
                elif since < 3e-7:
                    scale = peaks[name] - (peaks[name] - 1.0) * (since - 1e-7) / 2e-7
                else:
                    scale = 1.0
                value = finals[name] * scale
        rows.append(f"{time:e} {value:e}")
    log = f"i_pos = {FS:e}\ni_neg = {-FS:e}\nt_pos = {starts['pos']:e}\nt_neg = {starts['neg']:e}\n"
    return run_folder(tmp_path, log, "\n".join(rows), "settle.dat")


@pytest.mark.parametrize("peaks, worst", [({"pos": 1.28, "neg": 1.74}, 1.74), ({"pos": 1.6, "neg": 1.1}, 1.6)])
def test_settle_peak_ratio_worse_direction(tmp_path, monkeypatch, capsys, peaks, worst):
    monkeypatch.setenv("SIGNOFF_DIR", str(settle_run(tmp_path, peaks)))
    assert post.main(["post", "settle"]) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["peak_ratio"] == pytest.approx(worst, abs=2e-3)
    assert result["peak_ratio_pos"] == pytest.approx(peaks["pos"], abs=2e-3)


def test_garbled_waveform_fails(tmp_path, monkeypatch):
    log = f"i_pos = {FS:e}\ni_neg = {-FS:e}\nt_pos = 12e-6\nt_neg = 38e-6\n"
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log, "1e-6 2e-4\n2e-6\n", "settle.dat")))
    assert post.main(["post", "settle"]) == 1


def test_balance_figures(tmp_path, monkeypatch, capsys):
    log = "i_pos = 2.01e-4\ni_neg = -1.99e-4\ni_off = 0\nq_net = 2e-11\nq_pos = 2e-9\n"
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log)))
    assert post.main(["post", "balance"]) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["mismatch_pct"] == pytest.approx(1.0)
    assert result["net_charge_pct"] == pytest.approx(1.0)
    assert result["net_charge_pc"] == pytest.approx(20.0)


BLOCK_ERRORS = "e_buf_32 = 1.5e-3\ne_att_32 = -5e-4\ne_tap_32 = 2e-3\n"
LSB_A = FS / 1023


def dnl_run(tmp_path, monkeypatch, currents, errors=BLOCK_ERRORS, swings=None):
    """Exit status of the dnl figures for held currents given in LSB of the nominal scale.

    Swings are (current in uA, buffer output in mV) peak to peak for each code, 0.01 and 0.1 by default.
    """
    log = "".join(f"i_{code} = {value * LSB_A:e}\n" for code, value in currents.items()) + errors
    for code in currents:
        current_pp, buffer_pp = (swings or {}).get(code, (0.01, 0.1))
        log += f"pp_i_{code} = {current_pp * 1e-6:e}\npp_buf_{code} = {buffer_pp * 1e-3:e}\n"
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log)))
    return post.main(["post", "dnl"])


def ideal_codes(shift=0.0):
    return {code: code + shift for code in (0, 32, 128, 256, 511, 512, 768, 1023)}


def test_dnl_figures(tmp_path, monkeypatch, capsys):
    codes = ideal_codes()
    codes[512] = 512.5
    assert dnl_run(tmp_path, monkeypatch, codes) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["dnl_512_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert result["offset_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["inl_512_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert result["inl_128_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["inl_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert (result["buf_mv"], result["att_mv"], result["tap_mv"]) == pytest.approx((1.5, -0.5, 2.0))


def test_dnl_offset_and_code_zero_of_a_shifted_transfer(tmp_path, monkeypatch, capsys):
    print("a transfer 3 LSB high with 0.4 uA at code 0")
    codes = ideal_codes(3.0)
    codes[0] = 0.4e-6 / LSB_A
    assert dnl_run(tmp_path, monkeypatch, codes) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["offset_lsb"] == pytest.approx(3.0, abs=1e-3)
    assert result["zero_ua"] == pytest.approx(0.4, abs=1e-4)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_dnl_worst_inl_in_both_orders(tmp_path, monkeypatch, capsys):
    print("a transfer bowed -1.5 LSB at code 256 and +1 LSB at code 768, then the reverse")
    for low, high, worst in ((-1.5, 1.0, -1.5), (1.0, -1.5, -1.5), (1.5, -1.0, 1.5)):
        codes = ideal_codes()
        codes[256] += low
        codes[768] += high
        assert dnl_run(tmp_path, monkeypatch, codes) == 0
        result = figures(capsys.readouterr().out.splitlines())
        assert result["inl_lsb"] == pytest.approx(worst, abs=1e-3)


def test_dnl_swings_pick_the_largest_code(tmp_path, monkeypatch, capsys):
    print("a limit cycle at code 1023, then at code 32")
    for code in (1023, 32):
        assert dnl_run(tmp_path, monkeypatch, ideal_codes(), swings={code: (50.0, 2500.0)}) == 0
        result = figures(capsys.readouterr().out.splitlines())
        assert result["i_pp_ua"] == pytest.approx(50.0)
        assert result["buf_pp_mv"] == pytest.approx(2500.0)
        assert result[f"buf_pp_{code}_mv"] == pytest.approx(2500.0)
    assert dnl_run(tmp_path, monkeypatch, ideal_codes()) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["i_pp_ua"] == pytest.approx(0.01) and result["buf_pp_mv"] == pytest.approx(0.1)


def test_dnl_without_block_errors_fails(tmp_path, monkeypatch):
    print("a dnl log without the block errors at code 32")
    assert dnl_run(tmp_path, monkeypatch, ideal_codes(), errors="") == 1


def test_dnl_without_a_held_code_fails(tmp_path, monkeypatch):
    print("a dnl log that lacks code 768")
    codes = ideal_codes()
    del codes[768]
    assert dnl_run(tmp_path, monkeypatch, codes) == 1


def test_power_figures(tmp_path, monkeypatch, capsys):
    log = "i_vdd = -6e-4\ni_vddl = -1e-5\ni_vref = 0\ni_out = 2e-4\nv_vdd = 5\nv_vddl = 1.8\n"
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log)))
    assert post.main(["post", "power"]) == 0
    assert figures(capsys.readouterr().out.splitlines())["supply_mw"] == pytest.approx(2.018)


def startup_run(tmp_path, vmin_a=-0.05, vmin_b=-0.12, rise_a=3e-8, rise_b=-1.5e-7, pulses=((5e-6, 2e-12),)):
    # bias currents rise as first-order steps of 1 us (buffer) and 2 us (vi) from each 4 V crossing;
    # the electrode carries 20 ns pulses of the given charge at the given times
    starts = {"a": 9e-6, "b": 80e-6}
    taus = {"buf": 1e-6, "vi": 2e-6}
    def bias(name, time):
        start = starts["b"] if time >= 60e-6 else starts["a"]
        return 0.0 if time < start else 10e-6 * (1 - math.exp(-(time - start) / taus[name]))

    times = [k * 1e-7 for k in range(0, 931)]
    currents = [0.0] * len(times)
    for at, charge in pulses:
        times += [at, at + 1e-9, at + 21e-9, at + 22e-9]
        currents += [0.0, charge / 21e-9, charge / 21e-9, 0.0]
    rows = [[time, bias("buf", time), bias("vi", time), current] for time, current in zip(times, currents)]
    rows.sort(key=lambda row: row[0])
    text = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    log = "".join([
        "t_a = 9e-6\n", "t_b = 8.0e-5\n",
        "ib_buf_a = 1e-5\n", "ib_vi_a = 1e-5\n", "ib_buf_b = 1e-5\n", "ib_vi_b = 1e-5\n",
        "peak_vddl_off_max = 1e-9\n", "peak_vddl_off_min = -3e-9\n",
        "peak_vdd_off_max = 0\n", "peak_vdd_off_min = -1.5e-4\n",
        "peak_vdd_return_max = 0\n", "peak_vdd_return_min = -5e-6\n",
        f"peak_vdd_rise_a_max = {rise_a:e}\n", "peak_vdd_rise_a_min = 0\n",
        "peak_vdd_rise_b_max = 0\n", f"peak_vdd_rise_b_min = {rise_b:e}\n",
        "i_pulse = 1.9e-4\n",
        f"vmin_ela = {vmin_a:e} at= 1e-5\n", f"vmin_elb = {vmin_b:e} at= 5e-5\n",
        "vref_peak_max = 1e-6\n", "vref_peak_min = -2e-3\n",
        "vref_ramp_max = 1e-6\n", "vref_ramp_min = -9e-4\n",
    ])
    return run_folder(tmp_path, log, text, "startup.dat")


def test_startup_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(startup_run(tmp_path)))
    assert post.main(["post", "startup"]) == 0
    result = figures(capsys.readouterr().out.splitlines())
    # 5% takes ln(20) = 3.0 time constants of the slower (vi) current
    assert result["time_us"] == pytest.approx(3.0 * 2.0, rel=0.02)
    assert result["time_buf_a_us"] == pytest.approx(3.0 * 1.0, abs=0.11)
    assert result["time_vi_b_us"] == pytest.approx(3.0 * 2.0, rel=0.02)
    assert result["peak_vddl_off_ua"] == pytest.approx(0.003)
    assert result["peak_vdd_off_ua"] == pytest.approx(150.0)
    assert result["peak_vdd_return_ua"] == pytest.approx(5.0)
    assert result["peak_vdd_rise_ua"] == pytest.approx(0.15)
    # 2 pC in the first ramp is 2 uA over 1 us
    assert result["vdd_rise_ua"] == pytest.approx(2.0, rel=1e-3)
    assert result["i_pulse_ua"] == pytest.approx(190.0)
    assert result["vmin_v"] == pytest.approx(-0.12)
    assert result["vref_peak_ma"] == pytest.approx(2.0)
    assert result["vref_ramp_peak_ma"] == pytest.approx(0.9)


def test_startup_worst_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(startup_run(tmp_path, vmin_a=-0.4, vmin_b=0.01, rise_a=-2e-7, rise_b=1e-8,
                                                       pulses=((5e-6, 1e-13), (75e-6, -3e-13)))))
    assert post.main(["post", "startup"]) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["vmin_v"] == pytest.approx(-0.4)
    assert result["peak_vdd_rise_ua"] == pytest.approx(0.2)
    assert result["vdd_rise_ua"] == pytest.approx(0.3, rel=1e-3)


def test_startup_charge_outside_the_ramps_is_not_counted(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(startup_run(tmp_path, pulses=((60e-6, 5e-12), (74e-6, 1e-13)))))
    assert post.main(["post", "startup"]) == 0
    assert figures(capsys.readouterr().out.splitlines())["vdd_rise_ua"] == pytest.approx(0.1, rel=1e-3)


def test_startup_missing_vmin_fails(tmp_path, monkeypatch):
    folder = startup_run(tmp_path)
    log = (folder / "run.log").read_text()
    (folder / "run.log").write_text("".join(line + "\n" for line in log.splitlines() if not line.startswith("vmin_elb")))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["post", "startup"]) == 1


def test_startup_missing_column_fails(tmp_path, monkeypatch):
    log = "t_a = 9e-6\nt_b = 8.0e-5\n"
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log, "1e-6 1e-5 0\n", "startup.dat")))
    assert post.main(["post", "startup"]) == 1


def cut_run(tmp_path, monkeypatch, case, bench="startup_dropout"):
    shutil.copy(CASES / case, tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return post.main(["post", bench])


@pytest.mark.parametrize("bench", [cut.bench for cut in decks.CUTS])
def test_cut_figures(tmp_path, monkeypatch, capsys, bench):
    print(f"{bench}: peak from the negative side, ELB lower")
    peak = next(cut.peak for cut in decks.CUTS if cut.bench == bench)
    # the case file names its peak measure peak_, and each bench has its own name for it
    text = (CASES / "startup_cut_run.log").read_text().replace("peak_", peak + "_")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, text)))
    assert post.main(["post", bench]) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result[f"{peak}_ua"] == pytest.approx(120.0)
    assert result["i_pulse_ua"] == pytest.approx(222.3)
    assert result["vmin_v"] == pytest.approx(-0.046)


def test_cut_worst_in_the_other_order(tmp_path, monkeypatch, capsys):
    print("startup_dropout: peak from the positive side, ELA lower")
    assert cut_run(tmp_path, monkeypatch, "startup_cut_swapped.log") == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["peak_dropout_ua"] == pytest.approx(120.0)
    assert result["vmin_v"] == pytest.approx(-0.046)


@pytest.mark.parametrize("case", ["startup_cut_missing.log", "startup_cut_garbled.log"])
def test_cut_bad_log_fails(tmp_path, monkeypatch, case):
    print(f"startup_dropout from {case} must fail")
    assert cut_run(tmp_path, monkeypatch, case) == 1


def sag_log(sag=-3.0e-8, peak_max=4.0e-5, peak_min=-9.0e-5, ela=-0.021, elb=-0.012, after=1.97e-4):
    values = {"i_pulse": 1.96e-4, "i_sag": sag, "peak_sag_max": peak_max, "peak_sag_min": peak_min,
              "i_after": after, "vmin_ela": ela, "vmin_elb": elb}
    return "\n".join(f"{name}            =  {value:e} at=  2e-05" for name, value in values.items()) + "\n"


def test_sag_figures(tmp_path, monkeypatch, capsys):
    print("startup_sag: open bridge, peak from the negative side, ELA lower")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, sag_log())))
    assert post.main(["post", "startup_sag"]) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["sag_ua"] == pytest.approx(0.03)
    assert result["peak_sag_ua"] == pytest.approx(90.0)
    assert result["i_pulse_ua"] == pytest.approx(196.0)
    assert result["i_after_ua"] == pytest.approx(197.0)
    assert result["vmin_v"] == pytest.approx(-0.021)


def test_sag_worst_in_the_other_order(tmp_path, monkeypatch, capsys):
    print("startup_sag: closed bridge, peak from the positive side, ELB lower")
    text = sag_log(sag=1.9e-4, peak_max=9.0e-5, peak_min=-4.0e-5, ela=-0.012, elb=-0.35)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, text)))
    assert post.main(["post", "startup_sag"]) == 0
    result = figures(capsys.readouterr().out.splitlines())
    assert result["sag_ua"] == pytest.approx(190.0)
    assert result["peak_sag_ua"] == pytest.approx(90.0)
    assert result["vmin_v"] == pytest.approx(-0.35)


@pytest.mark.parametrize("garble", ["missing", "garbled"])
def test_sag_bad_log_fails(tmp_path, monkeypatch, garble):
    print(f"startup_sag with the phase after the sag {garble} must fail")
    text = sag_log()
    if garble == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("i_after"))
    else:
        text = text.replace("i_after            =  1.970000e-04", "i_after            =  1.97e-04x")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, text)))
    assert post.main(["post", "startup_sag"]) == 1
