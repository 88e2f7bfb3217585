# ============================================================================
# test_measure.py: known answers for the measurement code
# ============================================================================
import math

import numpy as np
import pytest

from enacel import budget, kit, measure, model


# ----------------------------------------------------------------------------
# waveforms and sampling
# ----------------------------------------------------------------------------
def write_wave(path, time, value):
    path.write_text("".join(f"{t:.9e} {v:.6e}\n" for t, v in zip(time, value)))


def square_bits(path, bits, period=400e-9, vdd=3.3, delay=0.1):
    """A rail-to-rail stream whose cycle k holds bits[k] after `delay` of a cycle."""
    time, value = [0.0], [0.0]
    level = 0.0
    for k, bit in enumerate(bits):
        edge = (k + delay) * period
        time += [edge, edge + 1e-9]
        value += [level, bit * vdd]
        level = bit * vdd
    time.append(len(bits) * period)
    value.append(level)
    write_wave(path, time, value)


def test_sample_bits_reads_each_cycle(tmp_path):
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    square_bits(tmp_path / "bs.txt", pattern)
    time, value = measure.read_waveform(tmp_path / "bs.txt")
    bits = measure.sample_bits(time, value, 400e-9, 0, len(pattern), 0.75, 3.3)
    assert list(bits) == pattern


def test_sample_bits_rejects_a_mid_rail_level():
    time = np.array([0, 1e-6])
    value = np.array([1.65, 1.65])
    with pytest.raises(measure.MeasurementError):
        measure.sample_bits(time, value, 400e-9, 0, 2, 0.5, 3.3)


def test_sample_bits_rejects_a_short_waveform():
    time = np.array([0, 1e-6])
    value = np.array([0.0, 0.0])
    with pytest.raises(measure.MeasurementError):
        measure.sample_bits(time, value, 400e-9, 0, 10, 0.75, 3.3)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_waveform(tmp_path / "absent.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "bs.txt"
    path.write_text("0 0\n1e-9 3.3\n2e-9 abc\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_waveform(path)


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "bs.txt"
    path.write_text("0 0\n1e-9\n2e-9 3.3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_waveform(path)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "bs.txt"
    path.write_text("")
    with pytest.raises(measure.MeasurementError):
        measure.read_waveform(path)


# ----------------------------------------------------------------------------
# density
# ----------------------------------------------------------------------------
def test_ideal_density_of_the_capacitor_ratio():
    assert measure.ideal_density(0) == 0.5
    assert measure.ideal_density(0.5, cref1=39e-15) == pytest.approx(0.625)
    assert measure.ideal_density(-0.5, cref1=39e-15) == pytest.approx(0.375)
    # Cref1 of 35.18 fF at +0.5 of full scale
    assert measure.ideal_density(0.5, cref1=35.18e-15) == pytest.approx(0.6386, abs=1e-4)


def test_weighted_density_of_a_known_pattern():
    # ones only in the first half: the triangle puts exactly half its weight there
    bits = [1] * 100 + [0] * 100
    assert measure.density_weighted(bits) == pytest.approx(0.5)
    assert measure.density_plain(bits) == pytest.approx(0.5)
    # a one in the middle weighs 100 times a one at the edge
    edge = [1] + [0] * 199
    middle = [0] * 99 + [1] + [0] * 100
    assert measure.density_weighted(middle) == pytest.approx(100 * measure.density_weighted(edge))


def test_density_of_alternating_bits_is_exact():
    bits = [1, 0] * 100
    assert measure.density_weighted(bits) == pytest.approx(0.5, abs=1e-12)
    assert measure.density_plain(bits) == pytest.approx(0.5, abs=1e-12)


def test_density_error_takes_the_worse_of_plain_and_weighted():
    # 20 stuck ones at the start, then a correct zero-input stream
    late = [1] * 20 + [1, 0] * 90
    ideal = 0.5
    plain = measure.density_plain(late) - ideal
    weighted = measure.density_weighted(late) - ideal
    assert plain == pytest.approx(0.05)
    assert weighted < 0.02
    assert measure.density_error(late, ideal) == pytest.approx(0.05)
    # the same stuck ones in the middle, where the weighted error is worse
    middle = [1, 0] * 45 + [1] * 20 + [1, 0] * 45
    assert measure.density_weighted(middle) - ideal > measure.density_plain(middle) - ideal
    assert measure.density_error(middle, ideal) == pytest.approx(
        measure.density_weighted(middle) - ideal)


def test_density_error_is_a_magnitude():
    low = [0] * 20 + [1, 0] * 90
    assert measure.density_error(low, 0.5) == pytest.approx(0.05)


def test_offset_referral_known_answer():
    # 1 % of full scale is 0.39 fF, which moves x1 by 3.3 V x 0.39 fF / 1.5 pF
    step = 3.3 * 0.39e-15 / 1.5e-12
    assert measure.offset_pct_fs(step, 1.5e-12, 3.3) == pytest.approx(1.0)


def test_offset_referral_sign_and_factor():
    # a positive dC raises x1, so it must read positive, and at its own size
    full_scale_step = 3.0 * 39e-15 / 1.65e-12
    assert measure.offset_pct_fs(full_scale_step, 1.65e-12, 3.0) == pytest.approx(100.0)
    assert measure.offset_pct_fs(-full_scale_step / 4, 1.65e-12, 3.0) == pytest.approx(-25.0)
    assert measure.offset_pct_fs(full_scale_step, 1.65e-12, 3.0) != pytest.approx(200.0)
    assert measure.offset_pct_fs(full_scale_step, 1.65e-12, 3.0) != pytest.approx(-100.0)


def test_offset_referral_needs_positive_scale():
    with pytest.raises(measure.MeasurementError):
        measure.offset_pct_fs(1e-3, 1.5e-12, 0)


def test_alternating_slope_ignores_the_dac_swing():
    cycles = np.arange(8, 33)
    values = 0.02 + 4e-4 * cycles + 0.085 * np.where(cycles % 2 == 0, 1, -1)
    slope, swing = measure.alternating_slope(cycles, values)
    assert slope == pytest.approx(4e-4)
    assert swing == pytest.approx(0.085)


def test_alternating_slope_needs_samples():
    with pytest.raises(measure.MeasurementError):
        measure.alternating_slope([1, 2, 3], [0, 0, 0])


def test_weights_need_two_samples():
    with pytest.raises(measure.MeasurementError):
        measure.triangular_weights(1)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------
def test_sndr_of_a_sine_with_known_noise():
    count, rate, band = 8192, 2.5e6, 5e3
    cycles = 7
    n = np.arange(count)
    amplitude = 1.0
    rng = np.random.default_rng(1)
    noise = rng.normal(0, 1e-3, count)
    record = amplitude * np.sin(2 * math.pi * cycles * n / count) + noise
    # in-band share of white noise is band / (rate / 2)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (1e-6 * band / (rate / 2)))
    assert measure.sndr_db(record, rate, cycles, band) == pytest.approx(expected, abs=1.5)


def test_sndr_halves_with_double_noise():
    count, rate, band = 8192, 2.5e6, 5e3
    n = np.arange(count)
    rng = np.random.default_rng(2)
    noise = rng.normal(0, 1e-3, count)
    sine = np.sin(2 * math.pi * 7 * n / count)
    one = measure.sndr_db(sine + noise, rate, 7, band)
    two = measure.sndr_db(sine + 2 * noise, rate, 7, band)
    assert one - two == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sndr_rejects_a_signal_out_of_band():
    n = np.arange(1024)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(np.sin(2 * math.pi * 100 * n / 1024), 2.5e6, 100, 5e3)


def test_sndr_rejects_non_finite_samples():
    record = np.ones(1024)
    record[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(record, 2.5e6, 1, 5e3)


# white noise for 95 dB in band: 0.245 / (sigma^2 x 5 kHz / 1.25 MHz)
SIGMA_95DB = math.sqrt(0.245 / 10 ** 9.5 / (5e3 / 1.25e6))


def hann_record(count=65536, offset=0.0, tone=0.0, noise=0.0, seed=3):
    """A 0.7 sine on the model's bin, with a DC offset, a tone at bin 300.5
    (out of band and between bins) and white noise."""
    n = np.arange(count)
    rng = np.random.default_rng(seed)
    return (offset + 0.7 * np.sin(2 * math.pi * 27 * n / count)
            + tone * np.sin(2 * math.pi * 300.5 * n / count) + rng.normal(0, noise, count))


def test_hann_window_is_periodic():
    window = measure.hann_window(8)
    assert window[0] == 0
    assert window[4] == pytest.approx(1)
    assert window[1] == pytest.approx(window[7])
    assert window.sum() == pytest.approx(4)


def test_hann_sndr_of_a_clean_sine_has_no_floor():
    # the symmetric window reads about 111 dB here
    assert measure.sndr_hann_db(hann_record(), 2.5e6, 27, 5e3) > 150


def test_hann_sndr_of_a_sine_with_known_noise():
    assert measure.sndr_hann_db(hann_record(noise=SIGMA_95DB), 2.5e6, 27, 5e3) == \
        pytest.approx(95, abs=0.5)


def test_hann_sndr_ignores_a_tone_out_of_band():
    # with the mean taken out before the window, the tone read as 66 dB
    clean = measure.sndr_hann_db(hann_record(noise=SIGMA_95DB), 2.5e6, 27, 5e3)
    toned = measure.sndr_hann_db(hann_record(noise=SIGMA_95DB, tone=0.4), 2.5e6, 27, 5e3)
    assert toned == pytest.approx(clean, abs=0.05)
    assert toned > 94


def test_hann_sndr_ignores_a_dc_offset():
    centred = measure.sndr_hann_db(hann_record(noise=SIGMA_95DB), 2.5e6, 27, 5e3)
    for offset in (0.05, -0.3, 1 / 32768):
        shifted = measure.sndr_hann_db(hann_record(offset=offset, noise=SIGMA_95DB), 2.5e6, 27,
                                       5e3)
        assert shifted == pytest.approx(centred, abs=1e-6)


def test_hann_sndr_of_an_ideal_loop_with_a_mean():
    # with Cref1 and Cint1 as single plates of 5.05 and 31.5 um, this record
    # holds two more +1 than -1, and the mean taken out before the window
    # read 82.8 dB
    count, settle = 65536, 512
    n = np.arange(-settle, count)
    u = -0.35 * np.sin(2 * math.pi * 27 * n / count)
    params = model.nominal("slow")
    params["cref1"] = kit.cmim(5.05, 5.05, "slow")
    params["cint1"] = kit.cmim(31.5, 31.5, "slow")
    v, _, _ = budget.run_loop(u, *model.loop_coefficients(params))
    stream = v[settle:]
    assert stream.sum() == 2
    assert measure.sndr_hann_db(stream, 2.5e6, 27, 5e3) == pytest.approx(98.0, abs=0.5)


def test_hann_sndr_rejects_a_signal_on_the_dc_lobe():
    n = np.arange(8192)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_hann_db(np.sin(2 * math.pi * 3 * n / 8192), 2.5e6, 3, 5e3)


# ----------------------------------------------------------------------------
# noise referral
# ----------------------------------------------------------------------------
def test_charge_noise_referral():
    # 3.3 aC of differential charge at 3.3 V is 1 aF of sensor change
    assert measure.charge_to_capacitance(3.3e-18, 3.3) == pytest.approx(1e-18)
    # in band, white per-cycle noise keeps 1/OSR of its power
    assert measure.inband_capacitance_noise(3.3e-18 * math.sqrt(250), 3.3, 250) == pytest.approx(1e-18)


def test_noise_referral_rejects_a_bad_supply():
    with pytest.raises(measure.MeasurementError):
        measure.charge_to_capacitance(1e-18, 0)


def test_kit_capacitors():
    assert kit.cmim(5.05, 5.05) == pytest.approx(39.06e-15, rel=1e-3)
    assert kit.cmim(5.05, 5.05, "slow") > kit.cmim(5.05, 5.05) > kit.cmim(5.05, 5.05, "fast")


# ----------------------------------------------------------------------------
# model agreement
# ----------------------------------------------------------------------------
def test_agreement_known_answer():
    # 0.005 of density at Cref1 = 39 fF is 0.78 fF, 2 % of 39 fF
    assert measure.agreement_pct_fs(0.630, 0.625, 39e-15) == pytest.approx(2.0)


def test_agreement_is_symmetric_and_scales():
    one = measure.agreement_pct_fs(0.40, 0.41, 39e-15)
    assert measure.agreement_pct_fs(0.41, 0.40, 39e-15) == pytest.approx(one)
    assert measure.agreement_pct_fs(0.40, 0.42, 39e-15) == pytest.approx(2 * one)
    assert measure.agreement_pct_fs(0.40, 0.41, 78e-15) == pytest.approx(2 * one)


def test_agreement_rejects_bad_inputs():
    with pytest.raises(measure.MeasurementError):
        measure.agreement_pct_fs(1.2, 0.5, 39e-15)
    with pytest.raises(measure.MeasurementError):
        measure.agreement_pct_fs(0.5, 0.5, 0)


# ----------------------------------------------------------------------------
# figures printed by a run
# ----------------------------------------------------------------------------
def test_figures_read_known_values():
    found = measure.printed_figures("gain_db = 80.5\nugf_mhz = 6.4e1\nother = 3\n",
                                 ("gain_db", "ugf_mhz"))
    assert found == {"gain_db": 80.5, "ugf_mhz": 64.0}


def test_a_figure_printed_twice_alike_is_one():
    text = "gain_db             =  8.139194e+01\ngain_db = 8.1391940000e+01\n"
    assert measure.printed_figures(text, ("gain_db",)) == {"gain_db": pytest.approx(81.39194)}


def test_a_figure_printed_twice_unlike_fails():
    with pytest.raises(measure.MeasurementError):
        measure.printed_figures("gain_db = 80\ngain_db = 40\n", ("gain_db",))


def test_a_missing_figure_fails():
    with pytest.raises(measure.MeasurementError):
        measure.printed_figures("gain_db = 80\n", ("gain_db", "ugf_mhz"))


@pytest.mark.parametrize("line", ["gain_db = 8o.1", "gain_db = nan", "gain_db = inf"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(measure.MeasurementError):
        measure.printed_figures(line + "\n", ("gain_db",))
