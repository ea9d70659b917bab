# ------------------------------------------------------------------------
# test_measure.py  known answers for the waveform measurements
# ------------------------------------------------------------------------

import math

import numpy as np
import pytest

from haapole import measure, post

FREQ = np.logspace(0, 5, 101)


def lowpass(pole, sign=1):
    return sign / (1 + 1j * FREQ / pole)


def highpass(pole, sign=1):
    return sign * (1j * FREQ / pole) / (1 + 1j * FREQ / pole)


def allpass(pole, sign=1):
    return sign * (1 - 1j * FREQ / pole) / (1 + 1j * FREQ / pole)


# ------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [250.0, 500.0, 1000.0])
def test_pole_of_single_pole(pole):
    assert measure.pole_3db(FREQ, lowpass(pole)) == pytest.approx(pole, rel=0.01)
    assert measure.pole_3db_highpass(FREQ, highpass(pole)) == pytest.approx(pole, rel=0.01)


def test_pole_ignores_sign_and_scale():
    assert measure.pole_3db(FREQ, 0.5 * lowpass(500.0, -1)) == pytest.approx(500.0, rel=0.01)


def test_pole_without_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.pole_3db(FREQ, np.ones_like(FREQ))


def test_slope_of_single_pole():
    exact = 20 * math.log10(math.hypot(1, 4) / math.hypot(1, 40))
    assert measure.slope_db_per_decade(FREQ, lowpass(500.0), 2e3, 20e3) == pytest.approx(exact, abs=0.05)


def test_slope_of_two_poles_is_twice():
    two = lowpass(500.0) ** 2
    assert measure.slope_db_per_decade(FREQ, two, 20e3, 80e3) == pytest.approx(-40.0, abs=0.5)


def test_gain_outside_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQ, lowpass(500.0), 1e6)


def test_allpass_quadrature():
    assert measure.phase_crossing(FREQ, allpass(500.0, -1), 90.0) == pytest.approx(500.0, rel=0.005)
    assert measure.phase_crossing(FREQ, allpass(620.0, -1), 90.0) == pytest.approx(620.0, rel=0.005)


def test_loop_margin_two_poles():
    dc, first, second = 1000.0, 10.0, 1e4
    freq = np.logspace(0, 6, 601)
    loop = dc / ((1 + 1j * freq / first) * (1 + 1j * freq / second))
    unity = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    found_unity, found_margin = measure.loop_margin(freq, loop)
    assert found_unity == pytest.approx(unity, rel=0.02)
    assert found_margin == pytest.approx(margin, abs=1.0)
    assert 45 < found_margin < 60


def test_positive_feedback_is_refused():
    freq = np.logspace(0, 6, 601)
    loop = 100.0 / (1 + 1j * freq / 1e3)
    _, margin = measure.loop_margin(freq, loop)
    assert margin == pytest.approx(90.0, abs=1.0)
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(freq, -loop)


def test_loop_crossing_twice_takes_the_worst():
    freq = np.logspace(0, 7, 1401)
    s = 1j * freq
    loop = 30.0 * (s / 1e3) / (1 + s / 1e3) / (1 + s / 3e3) / (1 + s / 3e4) / (1 + s / 1e5)
    unity, margin = measure.loop_margin(freq, loop)
    upper = freq[np.nonzero(np.abs(loop) > 1)[0][-1]]
    assert unity == pytest.approx(upper, rel=0.02)
    low = freq[np.nonzero(np.abs(loop) > 1)[0][0]]
    phase_low = np.degrees(np.angle(loop[np.nonzero(np.abs(loop) > 1)[0][0]]))
    phase_high = np.degrees(np.angle(loop[np.nonzero(np.abs(loop) > 1)[0][-1]]))
    assert low < 1e3 < unity
    assert margin == pytest.approx(min(180 - abs(phase_low), 180 - abs(phase_high)), abs=1.5)


def test_loop_below_unity_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(FREQ, 0.5 * lowpass(10.0))


# ------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------

def test_settle_of_exponential():
    tau = 318e-6
    time = np.linspace(0, 5e-3, 50001)
    start = 1e-3
    value = np.where(time < start, 0.0, 0.05 * (1 - np.exp(-(time - start) / tau)))
    settle = measure.settle_time(time, value, start, 0.05, 0.01 * 0.05)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_from_above_and_below_alike():
    tau = 100e-6
    time = np.linspace(0, 2e-3, 20001)
    rising = 1 - np.exp(-time / tau)
    falling = 1 + np.exp(-time / tau)
    assert measure.settle_time(time, rising, 0, 1.0, 0.01) == pytest.approx(measure.settle_time(time, falling, 0, 1.0, 0.01), rel=1e-3)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0, 0.0, 1e-6)


def test_average_of_known_wave():
    time = np.linspace(0, 2e-3, 2001)
    assert measure.average(time, 3 + np.sin(2 * math.pi * 1e3 * time), 0, 2e-3) == pytest.approx(3.0, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 0, 3e-3)


def test_harmonics_of_known_distortion():
    time = np.linspace(0, 60e-3, 6001)
    phase = 2 * math.pi * 50 * time
    wave = 0.05 * np.sin(phase) + 0.0005 * np.sin(2 * phase + 0.3) + 0.00005 * np.cos(3 * phase)
    amplitudes = measure.harmonics(time, wave, 50.0, 2)
    assert amplitudes[0] == pytest.approx(0.05, rel=1e-3)
    thd, second, third = measure.distortion_dbc(amplitudes)
    assert second == pytest.approx(-40.0, abs=0.1)
    assert third == pytest.approx(-60.0, abs=0.5)
    assert thd == pytest.approx(20 * math.log10(math.hypot(0.01, 0.001)), abs=0.1)


def test_harmonics_need_the_cycles():
    time = np.linspace(0, 10e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, np.sin(2 * math.pi * 50 * time), 50.0, 2)


def test_worst_in_both_orders():
    assert measure.worst([-7.0, 3.0]) == -7.0
    assert measure.worst([3.0, -7.0]) == -7.0
    assert measure.worst([2.0, 5.0]) == measure.worst([5.0, 2.0]) == 5.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------

def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0  2.0\n 3.0 4.0\n")
    assert measure.read_columns(path, 2)[1].tolist() == [2.0, 4.0]


@pytest.mark.parametrize("text", ["1.0 2.0\n3.0 x\n", "1.0 2.0\n3.0\n", "1.0 nan\n2.0 3.0\n", "1.0 2.0\n", ""])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_read_rows_keeps_one_row(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("5.0 -2.5\n")
    assert measure.read_rows(path, 2).tolist() == [[5.0, -2.5]]


@pytest.mark.parametrize("text", ["", "1.0 2.0 3.0\n", "1.0 inf\n"])
def test_read_rows_garbled_fail(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_rows(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_columns(tmp_path / "absent.txt", 2)


# ------------------------------------------------------------------------
# Response classes
# ------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(post.MODES))
def test_each_mode_is_recognised(name):
    kind, sign = post.MODES[name]
    shape = {"lowpass": lowpass, "highpass": highpass, "allpass": allpass}[kind]
    gain = shape(500.0, sign)
    assert post.classify(FREQ, gain, kind, sign)
    assert not post.classify(FREQ, -gain, kind, sign)


def test_wrong_kind_is_refused():
    assert not post.classify(FREQ, lowpass(500.0), "highpass", 1)
    assert not post.classify(FREQ, highpass(500.0), "lowpass", 1)
    assert not post.classify(FREQ, lowpass(500.0), "allpass", 1)


# ------------------------------------------------------------------------
# Noise contributions
# ------------------------------------------------------------------------

def test_noise_blocks_add_in_squares():
    named = {
        "inoise_total": 5.0,
        "inoise_total.m.xdut.xcore.xddta1.xddcc.xm1.msky130_fd_pr__pfet_01v8_lvt": 3.0,
        "inoise_total.m.xdut.xcore.xddta1.xddcc.xm1.msky130_fd_pr__pfet_01v8_lvt.id": 2.9,
        "inoise_total.m.xdut.xcore.xddta1.xddcc.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": 0.5,
        "inoise_total.m.xdut.xcore.xddta1.xta.xpairp.msky130_fd_pr__pfet_01v8_lvt": 4.0,
        "inoise_total_r.rpre": 0.0,
    }
    total, blocks = post.contributions(named)
    assert total == 5.0
    assert blocks["ddcc1"] == pytest.approx(3.0)
    assert blocks["ta1"] == pytest.approx(4.0)
    assert blocks["bench"] == 0.0


def test_noise_two_devices_of_one_block():
    named = {"inoise_total": 1.0, "inoise_total.m.xdut.xvcm.xa": 3.0, "inoise_total.m.xdut.xvcm.xb": 4.0}
    assert post.contributions(named)[1]["vcm_gen"] == pytest.approx(5.0)


def test_noise_without_total_fails():
    with pytest.raises(measure.MeasureError):
        post.contributions({"onoise_total": 1.0})


def test_noise_file_garbled(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("inoise_total onoise_total\n1e-6\n")
    with pytest.raises(measure.MeasureError):
        post.read_named(path)
    path.write_text("inoise_total onoise_total\n1e-6 x\n")
    with pytest.raises(measure.MeasureError):
        post.read_named(path)
    path.write_text("inoise_total onoise_total\n5e-5 2e-4\n")
    assert post.read_named(path)["onoise_total"] == 2e-4


# ------------------------------------------------------------------------
# Wake-up, supply and loop benches
# ------------------------------------------------------------------------

def write_columns(path, time, *waves):
    """A wrdata file: each wave written beside its own copy of the time scale."""
    rows = np.column_stack([column for wave in waves for column in (time, wave)])
    np.savetxt(path, rows)


def wakeup_record(path, final, tau, level=0.0):
    time = np.linspace(0, 5e-3, 5001)
    vcm = np.full_like(time, 0.5)
    out = np.where(time < post.RELEASE_S, level, final + (level - final) * np.exp(-(time - post.RELEASE_S) / tau))
    write_columns(path, time, vcm + out, vcm, *[vcm] * len(post.PROBES))


def active_record(path, vo1):
    names = ["v(vo1)", "v(vcm)", *post.PROBE_COLUMNS]
    path.write_text(" ".join(names) + "\n" + " ".join(str(value) for value in [0.5 + vo1, 0.5] + [0.5] * len(post.PROBES)) + "\n")


def test_wakeup_settles_against_the_active_level(tmp_path):
    tau = 200e-6
    active_record(tmp_path / "wakeup_active.txt", 0.05)
    for start, level in zip(post.STARTS, (0.0, 0.0, -0.3, 0.3)):
        wakeup_record(tmp_path / f"wakeup_{start}.txt", 0.05, tau, level)
    figures, errors = post.wakeup(tmp_path)
    assert not errors
    assert figures["settle_op_ms"] == pytest.approx(1e3 * tau * math.log(100), rel=0.02)
    assert figures["settle_vdd_ms"] == pytest.approx(1e3 * tau * math.log(0.25 / 0.0005), rel=0.02)
    assert figures["settle_ms"] == max(figures[f"settle_{start}_ms"] for start in post.STARTS)


def test_wakeup_that_ends_beside_the_active_level_fails(tmp_path):
    active_record(tmp_path / "wakeup_active.txt", 0.05)
    for start in post.STARTS:
        wakeup_record(tmp_path / f"wakeup_{start}.txt", 0.05, 100e-6)
    wakeup_record(tmp_path / "wakeup_vdd.txt", 0.04, 100e-6)
    figures, errors = post.wakeup(tmp_path)
    assert "settle_ms" not in figures and "settle_op_ms" in figures
    assert len(errors) == 1 and errors[0].startswith("start vdd")


def test_wakeup_without_active_level_fails(tmp_path):
    with pytest.raises(OSError):
        post.wakeup(tmp_path)
    (tmp_path / "wakeup_active.txt").write_text("v(vo1) v(vcm)\n0.55 0.5\n")
    with pytest.raises(measure.MeasureError):
        post.wakeup(tmp_path)


def supply_record(path, late_ua):
    time = np.linspace(0, 22e-3, 22001)
    current = np.where(time < 1e-3, 12e-9, np.where(time < 10e-3, 1.5e-6, late_ua * 1e-6))
    write_columns(path, time, current, np.full_like(time, 0.9))


def test_supply_windows(tmp_path):
    supply_record(tmp_path / "supply_tran.txt", 1.6)
    figures, errors = post.supply(tmp_path)
    assert len(errors) == 1 and "block currents" in errors[0]
    assert figures["pd_na"] == pytest.approx(12.0, rel=1e-3)
    assert figures["active_3ms_uw"] == pytest.approx(1.35, rel=1e-3)
    assert figures["active_20ms_uw"] == pytest.approx(1.44, rel=1e-3)
    assert figures["active_uw"] == pytest.approx(1.44, rel=1e-3)
    assert figures["active_change_pct"] == pytest.approx(6.25, rel=1e-3)


def test_supply_takes_the_higher_window_in_both_orders(tmp_path):
    supply_record(tmp_path / "supply_tran.txt", 1.4)
    figures, _ = post.supply(tmp_path)
    assert figures["active_uw"] == pytest.approx(1.35, rel=1e-3)


def test_supply_short_record_fails(tmp_path):
    time = np.linspace(0, 5e-3, 501)
    write_columns(tmp_path / "supply_tran.txt", time, np.full_like(time, 1e-6), np.full_like(time, 0.9))
    with pytest.raises(measure.MeasureError):
        post.supply(tmp_path)


def test_loops_are_read_one_by_one(tmp_path):
    freq = np.logspace(0, 6, 601)
    loop = 1000.0 / ((1 + 1j * freq / 10.0) * (1 + 1j * freq / 1e4))
    for name in post.LOOPS[:-1]:
        written = loop / (1 + loop) if name in post.CLOSED else loop
        np.savetxt(tmp_path / f"loop_{name}.txt", np.column_stack([freq, written.real, written.imag]))
    np.savetxt(tmp_path / f"loop_{post.LOOPS[-1]}.txt", np.column_stack([freq, 0.1 + 0 * freq, 0 * freq]))
    figures, errors = post.loop(tmp_path)
    assert all(f"{name}_pm_deg" in figures for name in post.LOOPS[:-1])
    assert figures["ddcc1_pm_deg"] == pytest.approx(figures["vcm_active_pm_deg"], abs=1.0)
    assert f"{post.LOOPS[-1]}_pm_deg" not in figures
    assert len(errors) == 1 and "never crosses" in errors[0]


def test_loop_from_closed_loop_gain():
    dc, first, second = 1000.0, 10.0, 1e4
    freq = np.logspace(0, 6, 601)
    loop = dc / ((1 + 1j * freq / first) * (1 + 1j * freq / second))
    closed = loop / (1 + loop)
    recovered = measure.loop_from_closed(closed / abs(closed[0]))
    assert measure.loop_margin(freq, recovered, known_negative=True) == pytest.approx(measure.loop_margin(freq, loop), rel=0.01)


def test_loop_from_closed_tells_a_lagging_follower_from_a_fast_one():
    freq = np.logspace(0, 6, 601)
    slow = 1000.0 / ((1 + 1j * freq / 10.0) * (1 + 1j * freq / 1e3))
    fast = 1000.0 / ((1 + 1j * freq / 10.0) * (1 + 1j * freq / 1e5))
    margins = [measure.loop_margin(freq, measure.loop_from_closed(loop / (1 + loop)), known_negative=True)[1] for loop in (slow, fast)]
    assert margins[0] < 30 < 60 < margins[1]


def test_loop_from_closed_takes_out_the_input_weight():
    freq = np.logspace(2, 6, 401)
    loop = 1000.0 / ((1 + 1j * freq / 10.0) * (1 + 1j * freq / 1e4))
    for weight in (0.98, 1.02):
        recovered = measure.loop_from_closed(weight * loop / (1 + loop))
        assert measure.loop_margin(freq, recovered, known_negative=True)[1] == pytest.approx(measure.loop_margin(freq, loop)[1], abs=1.0)


def test_loop_from_closed_refuses_what_is_no_follower():
    for start in (0.5, -1.0, 1j):
        with pytest.raises(measure.MeasureError):
            measure.loop_from_closed(np.array([start, 0.5]))
    with pytest.raises(measure.MeasureError):
        measure.loop_from_closed(np.array([1.0, 0.5]))
