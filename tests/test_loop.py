import numpy as np
import pytest

from korsense import loop, spectrum


def test_ntf_out_of_band_gain():
    _, d1, d2 = loop.ntf_denominator(1.5)
    assert 4 / (1 - d1 + d2) == pytest.approx(1.5, rel=1e-6)


def test_coefficients_match_the_plan():
    _, d1, d2 = loop.ntf_denominator(1.5)
    k0, k1, k2 = loop.loop_coefficients(d1, d2)
    assert (k0, k1, k2) == pytest.approx((0.36, 0.78, 0.22), abs=0.015)
    a, b = loop.zero_time_constants(k0, k1, k2)
    assert a == pytest.approx(0.55, abs=0.01)
    assert b == pytest.approx(2.9, abs=0.1)
    assert k2 * (a + b) == pytest.approx(k1)
    assert k2 * a * b == pytest.approx(k0)


def test_pointer_shifts_by_one_whatever_the_code():
    pointer = loop.Pointer()
    assert pointer.select(3) == [True, True, True, False, False, False, False, False]
    assert pointer.select(0) == [False] * 8
    assert pointer.select(2) == [False, False, True, True, False, False, False, False]
    for _ in range(4):
        pointer.select(8)
    assert pointer.select(3) == [True, True, False, False, False, False, False, True]


@pytest.mark.parametrize("level", [-2.5, -1.0, 0.3, 2.0])
def test_dc_input_gives_its_mean_code(level):
    _, d1, d2 = loop.ntf_denominator(1.5)
    k0, k1, k2 = loop.loop_coefficients(d1, d2)
    a, b = loop.zero_time_constants(k0, k1, k2)
    codes = loop.simulate(loop.Loop(k2, a, b), 0.0, 0, 2048, offset=level)
    assert codes.mean() == pytest.approx(4 + level, abs=0.01)


def test_sine_amplitude_through_the_loop():
    _, d1, d2 = loop.ntf_denominator(1.5)
    k0, k1, k2 = loop.loop_coefficients(d1, d2)
    a, b = loop.zero_time_constants(k0, k1, k2)
    codes = loop.simulate(loop.Loop(k2, a, b), 1.5, 2, 512)
    assert spectrum.tone_amplitude(codes, 2) == pytest.approx(1.5, rel=0.01)


def gain_two_loop():
    _, d1, d2 = loop.ntf_denominator(2.0)
    k0, k1, k2 = loop.loop_coefficients(d1, d2)
    a, b = loop.zero_time_constants(k0, k1, k2)
    return d1, d2, k2, a, b


def fast_circuit(rc_factor=1.0):
    _, _, k2, a, b = gain_two_loop()
    parts = loop.components(k2, a, b, r1=loop.input_resistor(3.4), c1=5e-12)
    fast = loop.Amplifier(20e9, 80e9, 1e5)
    return loop.Circuit(parts, fast, fast, rc_factor=rc_factor, cp1=1e-15, cp2=1e-15)


def test_gain_two_ntf_in_closed_form():
    # a maximally flat NTF with out-of-band gain 2 has 1 + (1 - sqrt 3) z^-1 + (2 - sqrt 3) z^-2
    d1, d2, k2, a, b = gain_two_loop()
    assert d1 == pytest.approx(1 - np.sqrt(3), abs=1e-6)
    assert d2 == pytest.approx(2 - np.sqrt(3), abs=1e-6)
    assert k2 == pytest.approx(4 - 2 * np.sqrt(3), abs=1e-6)
    assert (a, b) == pytest.approx((0.5986, 1.7674), abs=1e-4)


def test_input_resistor_sets_the_scaling():
    r1 = loop.input_resistor(3.4)
    assert r1 == pytest.approx(35.85e3, rel=1e-3)
    assert spectrum.ideal_mean_code(50.0, r1_ohm=r1) - 4 == pytest.approx(3.4, abs=1e-9)
    assert loop.input_resistor(3.09) == pytest.approx(39.9e3, rel=2e-3)
    with pytest.raises(ValueError):
        loop.input_resistor(40.0)


def test_components_of_the_second_integrator():
    _, _, k2, a, b = gain_two_loop()
    parts = loop.components(k2, a, b, r1=35.85e3, c1=5e-12, c2=2e-12)
    # R2 = G Ts^2 / (k2 C1 C2) with G = 2 x 1.8 uA / 125 mV
    assert parts.r2 == pytest.approx(28.8e-6 * loop.TS ** 2 / (k2 * 1e-23), rel=1e-9)
    assert parts.r2 == pytest.approx(51.25e3, rel=1e-3)
    assert parts.rz1 == pytest.approx(11.69e3, rel=1e-3)
    assert parts.rz2 == pytest.approx(86.30e3, rel=1e-3)


def test_matrix_exponential():
    rotation = loop.expm(np.array([[0.0, 1.0], [-1.0, 0.0]]) * 2.0)
    assert rotation == pytest.approx(np.array([[np.cos(2), np.sin(2)], [-np.sin(2), np.cos(2)]]), abs=1e-12)
    stiff = loop.expm(np.diag([-300.0, 0.5]))
    assert stiff == pytest.approx(np.diag([np.exp(-300.0), np.exp(0.5)]), abs=1e-12)


@pytest.mark.parametrize("level", [2.0, -1.3])
def test_fast_circuit_is_the_ideal_loop(level):
    _, _, k2, a, b = gain_two_loop()
    codes, peaks = loop.simulate_circuit(fast_circuit(), 0.0, 0, 2048, offset=level)
    ideal = loop.simulate(loop.Loop(k2, a, b), 0.0, 0, 2048, offset=level)
    # the finite gain and bandwidth part the two paths after some hundreds of clocks
    assert np.array_equal(codes[:200], ideal[:200])
    assert codes.mean() == pytest.approx(4 + level, abs=0.01)
    assert abs(level) - 0.5 < peaks["sampled"] < abs(level) + 1.5


def test_rc_factor_matches_the_scaled_loop():
    _, _, k2, a, b = gain_two_loop()
    codes, _ = loop.simulate_circuit(fast_circuit(0.8), 0.0, 0, 2048, offset=1.7)
    ideal = loop.simulate(loop.Loop(k2, a, b).scaled(0.8), 0.0, 0, 2048, offset=1.7)
    assert np.array_equal(codes[:200], ideal[:200])
    assert codes.mean() == pytest.approx(5.7, abs=0.01)


def test_int2_bandwidth_ratio():
    parts = loop.Components(r1=35e3, c1=5e-12, rz1=10e3, r2=1 / (2 * np.pi * 1e6 * 2e-12), c2=2e-12,
                            rz2=1 / (2 * np.pi * 1e6 * 2e-12))
    amplifier = loop.Amplifier(10e6, 300e6)
    # feedback factor 0.5, unity-gain frequency 1 MHz
    assert loop.Circuit(parts, amplifier, amplifier).int2_bandwidth_ratio() == pytest.approx(5.0)
    assert loop.Circuit(parts, amplifier, amplifier, rc_factor=2.0).int2_bandwidth_ratio() == pytest.approx(10.0)


def test_slow_second_amplifier_raises_the_swing():
    _, _, k2, a, b = gain_two_loop()
    parts = loop.components(k2, a, b, r1=loop.input_resistor(3.4), c1=5e-12)
    fast = loop.Amplifier(500e6, 2e9)
    slow = loop.Amplifier(5e6, 2e9)
    _, fast_peaks = loop.simulate_circuit(loop.Circuit(parts, fast, fast), 0.0, 0, 2048, offset=3.0)
    _, slow_peaks = loop.simulate_circuit(loop.Circuit(parts, fast, slow), 0.0, 0, 2048, offset=3.0)
    assert slow_peaks["sampled"] > fast_peaks["sampled"] + 0.5


def test_missing_amplifier_fails():
    circuit = fast_circuit()
    circuit.amp2 = loop.Amplifier(0.0, 1e9)
    with pytest.raises(ValueError):
        loop.simulate_circuit(circuit, 0.0, 0, 64)


def design_script():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "scripts" / "loop_design.py"
    spec = importlib.util.spec_from_file_location("loop_design", path)
    design = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(design)
    return design


def test_design_noise_in_codes():
    design = design_script()
    # 15 uV in 40 kHz on the 10 kOhm scale: one code is 0.5 V / 3.4, the band is 1/128 of fs/2
    assert design.noise_codes(15.0, 3.4) == pytest.approx(15e-6 * 3.4 / 0.5 * np.sqrt(128), rel=1e-9)
    assert design.noise_codes(15.0, 3.4) == pytest.approx(1.154e-3, rel=1e-3)


def candidate_row(gain, scaling, peak_110, worst_sfdr, ratio=8.0):
    return (gain, scaling), (4.0, peak_110), {"tt": worst_sfdr + 1.0, "ff_cold": worst_sfdr}, ratio


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_best_worst_sfdr(reverse):
    choose = design_script().choose
    rows = [candidate_row(2.0, 3.4, 5.0, 86.0), candidate_row(2.5, 3.4, 9.0, 88.0)]
    assert choose(rows[::-1] if reverse else rows) == (2.5, 3.4)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_within_the_scatter_takes_the_lower_swing(reverse):
    choose = design_script().choose
    rows = [candidate_row(2.0, 3.5, 10.9, 86.6), candidate_row(2.0, 3.3, 6.5, 86.0)]
    assert choose(rows[::-1] if reverse else rows) == (2.0, 3.3)


def test_choice_skips_a_slow_second_integrator():
    choose = design_script().choose
    rows = [candidate_row(2.5, 3.4, 5.0, 90.0, ratio=3.9), candidate_row(2.0, 3.4, 6.0, 86.0)]
    assert choose(rows) == (2.0, 3.4)
    with pytest.raises(ValueError):
        choose([])
