# ============================================================================
# test_model.py: known answers of the real-number model
# ============================================================================
import math
import shutil

import numpy as np
import pytest

from enacel import kit, measure, model

FIRST = 20
COUNTED = 200


@pytest.fixture
def params():
    return model.nominal()


def counted(bits):
    return bits[FIRST:FIRST + COUNTED]


def reference(params, cycles, dcfs):
    """The loop equations in clock order, from the same reset state."""
    p = params
    beta1 = p["cint1"] / (p["cint1"] + p["cx"])
    gain1 = 10 ** (p["a1_gain_db"] / 20)
    g1 = (1 - math.exp(-2 * math.pi * p["a1_ugf_hz"] * beta1 * p["t_settle"])) \
        / (1 + 1 / (gain1 * beta1))
    beta2 = p["ci2"] / (p["ci2"] + p["cs2"] + p["cref2"] + p["cin2"])
    gain2 = 10 ** (p["a2_gain_db"] / 20)
    residue = math.exp(-2 * math.pi * p["a2_ugf_hz"] * beta2 * p["t_settle"])
    static = 1 / (1 + 1 / (gain2 * beta2))
    r2 = (1 + (1 + p["cin2"] / p["ci2"]) / gain2) * static * (1 - residue) + residue
    g2 = static * (1 - residue)

    dc = dcfs * kit.FULL_SCALE
    x1 = x2 = 0.0
    v = -1.0
    bits, x1s, x2s = [], [], []
    for _ in range(cycles):
        # start of p1: bit register, integ2
        d1 = v
        x2 = r2 * x2 + g2 * (p["cs2"] / p["ci2"] * x1 - 2 * p["cref2"] * p["vdd"] / p["ci2"] * v)
        # end of p1: comparator, then the p2 transfer
        v = 1.0 if x2 + p["vos_comp"] >= 0 else -1.0
        x1 = p["retention1"] * x1 + g1 * p["vdd"] / p["cint1"] * (dc - 2 * p["cref1"] * d1) \
            + p["cx"] / p["cint1"] * p["vos1"]
        bits.append(int(d1 > 0))
        x1s.append(x1)
        x2s.append(x2)
    return np.array(bits), np.array(x1s), np.array(x2s)


# ----------------------------------------------------------------------------
# coefficients and loop equations
# ----------------------------------------------------------------------------
def test_loop_coefficients(params):
    a1, a2, b2 = model.loop_coefficients(params)
    assert a1 == pytest.approx(0.172, abs=0.001)
    assert a2 == pytest.approx(0.5, abs=0.002)
    assert b2 / a1 == pytest.approx(2.0, abs=0.02)


def test_matches_loop_equations(params, tmp_path):
    params.update(a1_gain_db=60, a1_ugf_hz=20e6, a2_gain_db=45, a2_ugf_hz=15e6,
                  retention1=0.999, vos1=1e-3, vos_comp=-2e-3)
    bits, x1, x2 = model.simulate(params, 2000, tmp_path, dcfs=0.3, noise=False, record=True)
    want_bits, want_x1, want_x2 = reference(params, 2000, 0.3)
    assert np.array_equal(bits, want_bits)
    assert np.allclose(x1, want_x1, rtol=0, atol=1e-9)
    assert np.allclose(x2, want_x2, rtol=0, atol=1e-9)


def test_reset_state(params, tmp_path):
    bits = model.simulate(params, 4, tmp_path, noise=False)
    assert bits[0] == 0


# ----------------------------------------------------------------------------
# density
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("dcfs", [-0.5, 0.0, 0.5])
def test_density(params, tmp_path, dcfs):
    bits = model.simulate(params, FIRST + COUNTED, tmp_path, dcfs=dcfs)
    ideal = measure.ideal_density(dcfs, params["cref1"])
    assert measure.density_weighted(counted(bits)) == pytest.approx(ideal, abs=0.002)


def test_doubled_cref1_halves_deviation(params, tmp_path):
    bits = model.simulate(params, FIRST + COUNTED, tmp_path / "single", dcfs=0.5)
    single = measure.density_weighted(counted(bits)) - 0.5
    params["cref1"] *= 2
    bits = model.simulate(params, FIRST + COUNTED, tmp_path / "double", dcfs=0.5)
    double = measure.density_weighted(counted(bits)) - 0.5
    assert double / single == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("code", [-32, -18, 7, 31])
def test_offset_code_adds_its_steps(params, tmp_path, code):
    bits = model.simulate(params, FIRST + COUNTED, tmp_path, dcfs=0.2, ofs=code)
    dc = 0.2 * kit.FULL_SCALE + code * params["ofs_step"]
    ideal = 0.5 + dc / (4 * params["cref1"])
    assert measure.density_weighted(counted(bits)) == pytest.approx(ideal, abs=0.002)


def test_offset_code_outside_the_register_is_refused(params, tmp_path):
    with pytest.raises(measure.MeasurementError):
        model.simulate(params, 10, tmp_path, ofs=32)


@pytest.mark.parametrize("module, right, wrong", [
    ("integ1_model.sv", "(dc + ofs * ofs_step - 2.0 * cref1 * dac)",
     "(dc + ofs * ofs_step + 2.0 * cref1 * dac)"),
    ("integ2_model.sv", "* x1 - (2.0 * cref2", "* x1 + (2.0 * cref2"),
])
def test_swapped_dac_sign_is_caught(params, tmp_path, module, right, wrong):
    rtl = tmp_path / "rtl"
    shutil.copytree(model.ROOT / "rtl" / "model", rtl)
    source = (rtl / module).read_text()
    assert source.count(right) == 1
    (rtl / module).write_text(source.replace(right, wrong))

    bits, x1, x2 = model.simulate(params, FIRST + COUNTED, tmp_path / "run", dcfs=0.5,
                                  record=True, rtl=rtl)
    ideal = measure.ideal_density(0.5, params["cref1"])
    error = abs(measure.density_weighted(counted(bits)) - ideal)
    runaway = max(np.abs(x1).max(), np.abs(x2).max()) > 3.3
    assert error > 0.03 or runaway


# ----------------------------------------------------------------------------
# SNDR and run time
# ----------------------------------------------------------------------------
def test_sndr_without_noise(params, tmp_path):
    assert model.sndr(params, tmp_path, noise=False) > 85


def test_sndr_with_noise(params, tmp_path):
    # 7 aF in band at 3.3 V, expected near 68.8 dB
    params["qnoise"] = 7e-18 * params["vdd"] * math.sqrt(kit.OSR)
    assert 66 < model.sndr(params, tmp_path, count=16384) < 72


# ----------------------------------------------------------------------------
# faults of the run
# ----------------------------------------------------------------------------
def test_missing_parameter(params, tmp_path):
    del params["cin2"]
    with pytest.raises(measure.MeasurementError, match="cin2"):
        model.simulate(params, 10, tmp_path)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "high", -39e-15])
def test_bad_parameter(params, tmp_path, value):
    params["cref1"] = value
    with pytest.raises(measure.MeasurementError, match="cref1"):
        model.simulate(params, 10, tmp_path)


def test_testbench_refuses_missing_plusarg(params, tmp_path, monkeypatch):
    checked = model.check_parameters

    def dropped(values):
        values = checked(values)
        del values["vos_comp"]
        return values

    monkeypatch.setattr(model, "check_parameters", dropped)
    with pytest.raises(measure.MeasurementError, match="run failed"):
        model.simulate(params, 10, tmp_path)


@pytest.mark.parametrize("text", ["0\n1\n2\n", "0\n1\n", "0\n1\n1\n0\n", "0\n\n1\n",
                                  "0\n1 0.1\n1\n"])
def test_garbled_bit_file(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        model.read_bits(path, 3)


def test_garbled_record(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0 0.1 0.2\n1 nan 0.1\n")
    with pytest.raises(measure.MeasurementError):
        model.read_bits(path, 2, record=True)
