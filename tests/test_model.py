# ------------------------------------------------------------------------
# test_model.py  known answers for the error and noise model
# ------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from haapole import measure, model, model_bench, trim

BAD_DATA = (OSError, measure.MeasureError, model_bench.BlockRunError, model.ModelError)


def ideal(gm, c1, code=11, exponent=1.0, **changes):
    """A filter with ideal followers whose gm1 is gm at the given code."""
    unit = 50e-9 / (model.OFFSET_UNITS + code)
    law = model.GmLaw(gm, exponent, 50e-9)
    base = model.Filter(law, unit, c1, 0.0, model.Follower(1.0, 0.0), model.Follower(1.0, 0.0))
    return replace(base, **changes)


# ------------------------------------------------------------------------
# Pole
# ------------------------------------------------------------------------

def test_reference_filter_pole():
    # DDTA reference, C1 = 2 nF and gm = 2.5 uS
    assert model.pole_hz(2.5e-6, 2e-9) == pytest.approx(198.94, abs=0.01)
    filter_ = ideal(2.5e-6, 2e-9)
    assert filter_.lowpass_pole_hz(11) == pytest.approx(198.94, rel=1e-4)
    assert filter_.quadrature_hz(11) == pytest.approx(198.94, rel=1e-4)


def test_doubled_gm_doubles_the_pole():
    single, double = ideal(2.5e-6, 2e-9), ideal(5e-6, 2e-9)
    assert double.lowpass_pole_hz(11) / single.lowpass_pole_hz(11) == pytest.approx(2.0, rel=1e-4)


def test_dac_law_sets_gm1_by_code():
    filter_ = ideal(1e-6, 100e-12, exponent=1.0)
    assert model.iset1(1e-9, 11) == pytest.approx(50e-9)
    assert filter_.gm1(31) / filter_.gm1(0) == pytest.approx(70 / 39)


def test_allpass_reads_plus_90_degrees_at_the_pole():
    filter_ = ideal(2 * math.pi * 500 * 100e-12, 100e-12)
    assert filter_.allpass_phase_deg(11) == pytest.approx(90.0, abs=1e-6)
    assert filter_.allpass_phase_deg(11, at=5.0) > 178
    assert filter_.allpass_phase_deg(11, at=50e3) < 2


def test_delays_raise_the_lowpass_pole_above_quadrature():
    omega = 2 * math.pi * 500
    filter_ = ideal(omega * 100e-12, 100e-12, follower1=model.Follower(1.0, 0.02 / omega), follower2=model.Follower(1.0, 0.02 / omega))
    # first order: 1 + w0 tau1 + 1.5 w0 tau2 = 1.05
    assert model.ratio(filter_, 11) == pytest.approx(1.05, abs=0.005)
    assert model.ratio_first_order(filter_, 11) == pytest.approx(1.05, abs=1e-9)
    assert filter_.lowpass_pole_hz(11) > 500 > filter_.quadrature_hz(11)


def test_cb2_and_ta1_gain_terms():
    omega = 2 * math.pi * 500
    filter_ = ideal(omega * 100e-12, 100e-12, cb2=6e-12, gain_ta1=100.0)
    # CB2 / (6 C1) = 1 % and 1 / A = 1 %
    assert model.ratio(filter_, 11) == pytest.approx(1.02, abs=0.002)
    negative = ideal(omega * 100e-12, 100e-12, gain_ta1=-100.0)
    assert model.ratio(negative, 11) == pytest.approx(0.99, abs=0.002)


# ------------------------------------------------------------------------
# Trim and drift
# ------------------------------------------------------------------------

def test_trim_lands_on_the_centred_code():
    filter_ = ideal(2 * math.pi * 500 * 100e-12, 100e-12, code=11)
    code, pole = model.trimmed(filter_)
    assert code == 11
    assert pole == pytest.approx(500.0, rel=1e-4)


@pytest.mark.parametrize("scale, higher", [(0.9, True), (1.1, False)])
def test_slow_and_fast_dies_move_the_code_opposite_ways(scale, higher):
    filter_ = ideal(scale * 2 * math.pi * 500 * 100e-12, 100e-12, code=11)
    code, pole = model.trimmed(filter_)
    assert (code > 11) == higher
    assert pole == pytest.approx(500.0, rel=0.02)


def test_unreachable_die_is_out_of_range():
    with pytest.raises(trim.OutOfRange):
        model.trimmed(ideal(0.5 * 2 * math.pi * 500 * 100e-12, 100e-12, code=11))


def test_drift_with_gm_flat_over_temperature_is_zero():
    filters = [ideal(1e-6, 100e-12) for _ in range(4)]
    reference = ideal(1e-6, 100e-12).lowpass_pole_hz(11)
    assert model.drift_pct([filter_.lowpass_pole_hz(11) for filter_ in filters], reference) == pytest.approx(0.0, abs=1e-6)


def test_drift_follows_gm():
    reference = ideal(1e-6, 100e-12).lowpass_pole_hz(11)
    poles = [ideal(gm, 100e-12).lowpass_pole_hz(11) for gm in (0.95e-6, 1.1e-6, 1e-6)]
    assert model.drift_pct(poles, reference) == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("poles", [[440.0, 530.0], [530.0, 440.0], [560.0, 470.0], [470.0, 560.0]])
def test_drift_picks_the_worst_in_either_order(poles):
    assert model.drift_pct(poles, 500.0) == pytest.approx(max(abs(pole - 500.0) for pole in poles) / 5.0)


@pytest.mark.parametrize("poles, index", [([440.0, 530.0, 505.0], 0), ([530.0, 440.0, 505.0], 1), ([505.0, 530.0, 560.0], 2)])
def test_worst_drift_point_in_any_order(poles, index):
    assert model.worst_index(poles, 500.0) == index


@pytest.mark.parametrize("predicted, transistors, error", [(561.0, 550.0, 2.0), (539.0, 550.0, 2.0), (550.0, 561.0, 100 * 11 / 561)])
def test_pole_error_is_referred_to_the_transistors(predicted, transistors, error):
    assert model.pole_error_pct(predicted, transistors) == pytest.approx(error)


def test_pole_error_needs_a_transistor_pole():
    with pytest.raises(model.ModelError):
        model.pole_error_pct(550.0, float("nan"))


def test_pole_over_all_codes():
    poles = model.poles_over_codes(ideal(1e-6, 100e-12, exponent=1.0))
    assert len(poles) == 32
    assert poles[31] / poles[0] == pytest.approx(70 / 39, rel=1e-4)


def test_ptat_bias_leaves_only_the_body_factor():
    cold = model.GmLaw(1.0e-6, 1.0, 50e-9)
    # gm1 10 % up at 70 C, where the PTAT Iset1 has risen 14 %
    hot = model.GmLaw(1.1e-6 * 300.15 / 343.15, 1.0, 50e-9)
    body, bias = model.drift_terms(cold, hot, 50e-9, 50e-9 * 343.15 / 300.15, 27.0, 70.0)
    assert bias == pytest.approx(1.0, rel=1e-9)
    assert body == pytest.approx(1.1, rel=1e-9)


# ------------------------------------------------------------------------
# Fits from block runs
# ------------------------------------------------------------------------

def test_unit_current_fit():
    codes = np.array([0, 31])
    assert model.fit_unit(codes, 1.2e-9 * (39 + codes)) == pytest.approx(1.2e-9)
    assert model.fit_unit([0], [39e-9]) == pytest.approx(1e-9)
    # a DAC drawn with 29 offset units reads low against the model's 39
    assert model.fit_unit([0], [29e-9]) == pytest.approx(29 / 39 * 1e-9)
    assert model.fit_unit(codes, 1e-9 * (29 + codes)) == pytest.approx(5331 / 6421 * 1e-9)


@pytest.mark.parametrize("currents", [[], [40e-9, -1e-9], [float("nan"), 70e-9]])
def test_unit_current_fit_rejects_bad_data(currents):
    with pytest.raises(model.ModelError):
        model.fit_unit([0, 31][:len(currents)], currents)


def test_gm_law_fit():
    currents = np.array([35e-9, 50e-9, 76e-9])
    law = model.fit_gm_law(currents, 3e-7 * (currents / 50e-9) ** 0.92)
    assert law.exponent == pytest.approx(0.92)
    assert law.gm(50e-9) == pytest.approx(3e-7)
    with pytest.raises(model.ModelError):
        model.fit_gm_law(currents, [3e-7, -1e-9, 4e-7])


def test_follower_fit():
    freq = np.logspace(1, 5, 81)
    tau = 1 / (2 * math.pi * 10e3)
    follower = model.fit_follower(freq, 0.99 / (1 + 2j * math.pi * freq * tau))
    assert follower.tau == pytest.approx(tau, rel=0.01)
    assert follower.gain == pytest.approx(0.99, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_follower(freq, 3.0 / (1 + 2j * math.pi * freq * tau))
    with pytest.raises(model.ModelError):
        model.fit_follower(freq[:20], np.ones(20))


# ------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------

FREQ = np.logspace(math.log10(0.5), math.log10(500), 31)


def white(level):
    return np.full(len(FREQ), level)


def sources(**changes):
    base = model.NoiseSources(FREQ, white(0.0), white(0.0), white(0.0), white(0.0), math.inf, 1e-6, 27.0, 15e-12, 4e-12)
    return replace(base, **changes)


def test_white_density_integrates_over_the_band():
    assert model.integrate(FREQ, white(1e-12)) == pytest.approx(math.sqrt(1e-12 * 499.5), rel=1e-6)
    assert model.integrate(FREQ, 1e-12 / FREQ) == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-6)
    with pytest.raises(model.ModelError):
        model.integrate(FREQ[5:], white(1e-12)[5:])
    with pytest.raises(model.ModelError):
        model.integrate(FREQ, white(-1e-12))


def test_ddcc2_noise_is_shaped_by_the_loop():
    vo1, vo2, shares = model.input_noise(sources(ddcc2=white(1e-12)), 500.0)
    # (f/500)^2 over 0 to 500 Hz is a third of the band
    assert shares["ddcc2"] == pytest.approx(math.sqrt(1e-12 * (500 ** 3 - 0.5 ** 3) / (3 * 500 ** 2)), rel=1e-6)
    assert vo1 == pytest.approx(vo2)


def test_ta2_and_r1_reach_only_vo2():
    vo1, vo2, shares = model.input_noise(sources(ta2=white(1e-12)), 500.0)
    assert vo1 == 0.0
    # 1 + (f/500)^2 over the band, a sum of two power laws that the
    # interval rule takes to within a few 0.1 %
    band = 499.5 + (500 ** 3 - 0.5 ** 3) / (3 * 500 ** 2)
    assert shares["ta2"] == pytest.approx(math.sqrt(1e-12 * band), rel=3e-3)
    r1 = 3e6
    _, _, shares = model.input_noise(sources(r1=r1, gm2=1 / r1), 500.0)
    assert shares["r1"] == pytest.approx(math.sqrt(4 * model.BOLTZMANN * 300.15 * r1 * band), rel=3e-3)


def test_excess_noise_factor():
    gm = 0.3e-6
    thermal = 4 * model.BOLTZMANN * 300.15
    assert model.excess_noise_factor(FREQ, white(12.5 * thermal / gm), gm, 27.0) == pytest.approx(12.5, rel=1e-6)


def test_junction_shot_noise_is_added_and_can_be_left_out():
    saturation = 1e-13
    with_shot, _, shares = model.input_noise(sources(saturation1=saturation), 500.0)
    expected = math.sqrt(2 * 4 * model.CHARGE * saturation / (2 * math.pi * 15e-12) ** 2 * (1 / 0.5 - 1 / 500))
    assert shares["junctions"] == pytest.approx(expected, rel=0.02)
    without, _, _ = model.input_noise(sources(saturation1=saturation), 500.0, junctions=False)
    assert without == 0.0 < with_shot


# ------------------------------------------------------------------------
# Large signals and wake-up
# ------------------------------------------------------------------------

def test_quadratic_law_gives_its_second_harmonic():
    law = np.polynomial.Polynomial([0.0, 1.0, 2.0])
    total, second, third = model.thd_vo2(law, 0.05)
    # a2 A / (2 a1) = 0.05
    assert second == pytest.approx(20 * math.log10(0.05), abs=0.05)
    assert total == pytest.approx(second, abs=0.05)
    assert third < -100


def test_linear_ta1_leaves_vo1_clean():
    law = np.polynomial.Polynomial([0.0, 2 * math.pi * 500 * 100e-12])
    total, _, _ = model.thd_vo1(law, 100e-12, 0.05)
    assert total < -90


def test_cubic_ta1_distorts_vo1_less_than_its_own_output():
    law = np.polynomial.Polynomial([0.0, 3e-7, 0.0, -3e-7 / (3 * 0.05 ** 2)])
    loop, _, third_loop = model.thd_vo1(law, 100e-12, 0.05)
    _, _, third_open = model.thd_vo2(law, 0.05)
    # the loop leaves TA1 only the error, a tenth of vin at 50 Hz
    assert third_loop < third_open - 40


def test_thd_record_over_amplitude():
    law1 = np.polynomial.Polynomial([0.0, 3e-7, 0.0, -1e-5])
    transfer2 = np.polynomial.Polynomial([0.0, 1.0, 0.5])
    record = model.thd_over_amplitude(law1, transfer2, 100e-12, [0.01, 0.05])
    assert [amplitude for amplitude, _, _ in record] == [0.01, 0.05]
    # HD2 of a quadratic grows with the amplitude, 14 dB from 10 mV to 50 mV
    assert record[1][2] - record[0][2] == pytest.approx(20 * math.log10(5), abs=0.1)


def test_fitted_law_returns_the_samples():
    drive = np.linspace(-0.06, 0.06, 31)
    law = model.fit_law(drive, 3e-7 * np.sinh(drive / 0.1))
    assert law(0.03) == pytest.approx(3e-7 * math.sinh(0.3), rel=1e-4)
    with pytest.raises(model.ModelError):
        model.fit_law(drive[:4], drive[:4])


def test_wakeup_adds_the_pole_settling():
    assert model.wakeup_s(0.2e-3, 500.0) == pytest.approx(0.2e-3 + math.log(100) / (2 * math.pi * 500))


# ------------------------------------------------------------------------
# Block-run files
# ------------------------------------------------------------------------

CONDITION = model_bench.Condition(27.0, 0.9)


def test_condition_label_and_ptat():
    assert model_bench.Condition(0.0, 0.85).label == "0C_0p85V"
    assert model_bench.Condition(70.0, 0.95).ptat == pytest.approx(343.15 / 300.15)


def write_followers(folder):
    freq = np.logspace(1, 5, 41)
    x = np.ones(len(freq))
    vo1 = 1 / (1 + 2j * math.pi * freq * 8e-6)
    w1 = -vo1 / (1 + 2j * math.pi * freq * 18e-6)
    columns = []
    for vector in (x, vo1, w1):
        columns += [freq, np.real(vector), np.imag(vector)]
    np.savetxt(folder / f"followers_{CONDITION.label}.txt", np.array(columns).T)


def test_followers_read_back(tmp_path):
    write_followers(tmp_path)
    follower1, follower2 = model_bench.read_followers(tmp_path, CONDITION)
    assert model.fit_follower(*follower1).tau == pytest.approx(18e-6, rel=1e-6)
    assert model.fit_follower(*follower2).tau == pytest.approx(8e-6, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "short", "columns", "word"])
def test_missing_or_garbled_followers_fail(tmp_path, damage):
    write_followers(tmp_path)
    path = tmp_path / f"followers_{CONDITION.label}.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        path.write_text(lines[0] + "\n")
    elif damage == "columns":
        path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    else:
        path.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n")
    with pytest.raises(BAD_DATA):
        model_bench.read_followers(tmp_path, CONDITION)


def test_dac_file_read_back(tmp_path):
    (tmp_path / f"dac_{CONDITION.label}.txt").write_text("0.4996 2.0e-08 2.1e-08 5.0e-08 3.9e-08\n")
    bias = model_bench.read_dac(tmp_path, CONDITION)
    assert (bias.vcm, bias.ib1, bias.ib2, bias.iset2, bias.iset1) == (0.4996, 2.0e-08, 2.1e-08, 5.0e-08, 3.9e-08)
    assert model.fit_unit([model_bench.DAC_CODE], [bias.iset1]) == pytest.approx(1e-9)


@pytest.mark.parametrize("text", ["", "0.4996 2.0e-08 2.1e-08 5.0e-08\n", "0.4996 2.0e-08 2.1e-08 5.0e-08 nan\n",
                                  "0.4996 2.0e-08 2.1e-08 5.0e-08 -3.9e-08\n", "0.95 2.0e-08 2.1e-08 5.0e-08 3.9e-08\n",
                                  "0.4996 2.0e-08 2.1e-08 5.0e-08 3.9e-08\n0.4996 2.0e-08 2.1e-08 5.0e-08 3.9e-08\n"])
def test_garbled_dac_file_fails(tmp_path, text):
    (tmp_path / f"dac_{CONDITION.label}.txt").write_text(text)
    with pytest.raises(model_bench.BlockRunError):
        model_bench.read_dac(tmp_path, CONDITION)


def test_missing_dac_file_fails(tmp_path):
    with pytest.raises(BAD_DATA):
        model_bench.read_dac(tmp_path, CONDITION)


def write_ta(folder, frequencies=(1.0, 250.5, 500.0)):
    freq = np.array(frequencies)
    constant = lambda value: np.full(len(freq), value + 0j)
    decks = {
        "ta1": [constant(3e-7)] + [-2j * math.pi * freq * capacitor for capacitor in (100e-12, 15e-12, 4e-12)],
        "tax": [constant(-2e-9)],
        "ta2": [constant(3.1e-7)],
    }
    for number in range(len(model_bench.ISET_SWEEP)):
        for name, vectors in decks.items():
            columns = []
            for vector in vectors:
                columns += [freq, np.real(vector), np.imag(vector)]
            np.savetxt(folder / f"{name}_{CONDITION.label}_{number}.txt", np.array(columns).T)


def test_ta_file_read_back(tmp_path):
    write_ta(tmp_path)
    ta = model_bench.read_ta(tmp_path, CONDITION)
    assert ta.gm1[0] == pytest.approx(3e-7)
    assert ta.gm2[0] == pytest.approx(3.1e-7)
    assert ta.conductance_x == pytest.approx(2e-9)
    assert (ta.c1, ta.cb1, ta.cb2) == pytest.approx((100e-12, 15e-12, 4e-12))


def test_ta_file_at_other_frequencies_fails(tmp_path):
    write_ta(tmp_path, frequencies=(1.0, 100.0, 200.0))
    with pytest.raises(model_bench.BlockRunError):
        model_bench.read_ta(tmp_path, CONDITION)


def test_missing_ta_file_fails(tmp_path):
    write_ta(tmp_path)
    (tmp_path / f"tax_{CONDITION.label}_3.txt").unlink()
    with pytest.raises(BAD_DATA):
        model_bench.read_ta(tmp_path, CONDITION)


def write_wake(folder, settles):
    currents = len(model_bench.BIAS_CURRENTS)
    (folder / f"wake_active_{CONDITION.label}.txt").write_text(" ".join(["2e-08"] * currents) + "\n")
    time = np.linspace(0, 1e-3, 1001)
    columns = []
    for settle in settles:
        columns += [time, np.where(time < model_bench.RELEASE + settle, 0.0, 2e-08)]
    np.savetxt(folder / f"wake_{CONDITION.label}.txt", np.array(columns).T)


@pytest.mark.parametrize("settles", [[0.1e-3, 0.3e-3, 0.05e-3, 0.2e-3], [0.3e-3, 0.1e-3, 0.2e-3, 0.05e-3]])
def test_bias_settling_takes_the_slowest_current_in_either_order(tmp_path, settles):
    write_wake(tmp_path, settles)
    assert model_bench.read_wake(tmp_path, CONDITION, 0.01) == pytest.approx(0.3e-3, abs=2e-6)


def test_noise_file_with_a_forward_junction_fails(tmp_path):
    for name in ("ddcc1", "ddcc2", "ta1", "ta2"):
        np.savetxt(tmp_path / f"noise_{name}_{CONDITION.label}.txt", np.array([FREQ, white(1e-7)]).T)
    for name in ("law_ta1", "law_ta2"):
        drive = np.linspace(-0.06, 0.06, 31)
        np.savetxt(tmp_path / f"{name}_{CONDITION.label}.txt", np.array([drive, drive]).T)
    (tmp_path / f"r1_{CONDITION.label}.txt").write_text("-3.3e-08\n")
    junction = tmp_path / f"junction_{CONDITION.label}.txt"
    junction.write_text("-1e-13 -2e-14\n")
    data = model_bench.read_noise(tmp_path, CONDITION)
    assert data.r1 == pytest.approx(0.1 / 3.3e-08)
    assert data.junction1 == pytest.approx(1e-13)
    assert data.ddcc1[0] == pytest.approx(1e-14)
    junction.write_text("1e-13 -2e-14\n")
    with pytest.raises(model_bench.BlockRunError):
        model_bench.read_noise(tmp_path, CONDITION)


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

CELLS = """\
.subckt amp a b c
+ params: w=2 cb=4
xm1 a b c c sky130_fd_pr__pfet_01v8_lvt w={w} l=1
xc1 a c sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
.ends amp
"""


def test_instance_and_excerpt():
    line = model_bench.split_instance("xta w vcm o iset en vdd vcm vss ta rlin=8200 k=1.25")
    assert line.cell == "ta" and line.nodes[2] == "o" and line.params == ["rlin=8200", "k=1.25"]
    assert line.line("xt", ["a"] * 8) == "xt a a a a a a a a ta rlin=8200 k=1.25"
    with pytest.raises(model_bench.BlockRunError):
        line.line("xt", ["a"] * 7)
    piece = model_bench.excerpt(CELLS.splitlines(), "amp", "amp_cap", "xc1", ["a", "c"])
    assert piece == [".subckt amp_cap a c w=2 cb=4", "xc1 a c sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}", ".ends amp_cap"]
    with pytest.raises(model_bench.BlockRunError):
        model_bench.excerpt(CELLS.splitlines(), "amp", "none", "xq9", ["a"])
    with pytest.raises(model_bench.BlockRunError, match="not on b"):
        model_bench.excerpt(CELLS.splitlines(), "amp", "amp_cap", "xc1", ["a", "b"])


def test_c1_is_the_mim_capacitance_from_x_to_vcm():
    assert model_bench.is_c1("xc1_0 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7".split())
    assert not model_bench.is_c1("xcb vo1 vcm sky130_fd_pr__cap_mim_m3_1 w=1 l=1".split())
    assert not model_bench.is_c1("xr1 x vcm vss haapole_r1".split())


def test_failing_run_is_reported(tmp_path):
    deck = ["bad", "v1 a 0 1", "r1 a 0 1k", ".control", "set num_threads=1", "op", "let missing = v(nowhere)", ".endc"]
    with pytest.raises(model_bench.BlockRunError):
        model_bench.run(deck, "bad", str(tmp_path), [])


def test_run_without_its_file_is_reported(tmp_path):
    deck = ["quiet", "v1 a 0 1", "r1 a 0 1k", ".control", "set num_threads=1", "op", ".endc"]
    with pytest.raises(model_bench.BlockRunError):
        model_bench.run(deck, "quiet", str(tmp_path), ["never.txt"])


def test_records_for_the_datasheet(tmp_path):
    class Line:
        c1 = 100e-12

        def lowpass_pole_hz(self, code):
            return 10.0 * (39 + code)

    law1 = np.polynomial.Polynomial([0.0, 3e-7, 0.0, -1e-5])
    transfer2 = np.polynomial.Polynomial([0.0, 1.0, 0.5])
    model.write_records(str(tmp_path), Line(), sources(ddcc1=white(4e-12)), 500.0, law1, transfer2)
    poles = np.loadtxt(tmp_path / "model_poles.txt")
    assert poles.shape == (32, 2)
    assert poles[0, 1] == pytest.approx(390.0) and poles[31, 1] == pytest.approx(700.0)
    with open(tmp_path / "model_noise.txt") as handle:
        header = handle.readline().split()
    noise = np.loadtxt(tmp_path / "model_noise.txt", skiprows=1)
    assert header[0] == "freq" and "ddcc1" in header
    assert noise[:, header.index("ddcc1")] == pytest.approx(4e-12)
    assert noise[:, header.index("ta1")] == pytest.approx(0.0)
    thd = np.loadtxt(tmp_path / "model_thd.txt")
    assert thd[:, 0].tolist() == list(model.RECORD_AMPLITUDES)
    assert thd[-1, 2] > thd[0, 2]
