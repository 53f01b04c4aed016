import math
import shutil

import numpy as np
import pytest

from korsense import loop, model, spectrum

POINTS = 65536
SETTLE = 300
# -6 dBFS of the 50 uA full scale
TONE_A = 25e-6
# the design's input noise, 19.6 uV over the band, taken white
DESIGN_NOISE_V_RTHZ = 19.6e-6 / math.sqrt(40e3)
SHARED_NOISE_SEED = 11
OTHER_NOISE_SEED = 12


def unit_a(parameters):
    return sum(parameters[f"unit{k}_a"] for k in range(8)) / 8


def codes_per_ampere(parameters):
    """Input current to codes: the Norton share at VG1 over a unit current."""
    half = parameters["termination_ohm"] / 2
    return half / (half + parameters["r1_ohm"]) / unit_a(parameters)


def circuit(parameters):
    p = parameters
    parts = loop.Components(p["r1_ohm"], p["c1_f"], p["rz1_ohm"], p["r2_ohm"], p["c2_f"], p["rz2_ohm"])
    amp1, amp2 = (loop.Amplifier(p[f"amp{k}_gbw_hz"], p[f"amp{k}_pole2_hz"], p[f"amp{k}_gain"], p[f"amp{k}_zero_hz"],
                                 p[f"amp{k}_pole3_hz"]) for k in (1, 2))
    return loop.Circuit(parts, amp1, amp2, cp1=p["cp1_f"], cp2=p["cp2_f"],
                        termination_ohm=p["termination_ohm"], unit_a=unit_a(p), step_v=model.LADDER_STEP_V)


def ideal_loop(parameters):
    """loop.Loop with the R/C mapping of loop.components: k2 = G Ts^2 / (R2 C1 C2), a = Rz1 C1 / Ts,
    b = Rz2 C2 / Ts, G = 2 I_u / step."""
    p = parameters
    transconductance = 2 * unit_a(p) / model.LADDER_STEP_V
    k2 = transconductance * loop.TS ** 2 / (p["r2_ohm"] * p["c1_f"] * p["c2_f"])
    return loop.Loop(k2, p["rz1_ohm"] * p["c1_f"] / loop.TS, p["rz2_ohm"] * p["c2_f"] / loop.TS)


def quantizer_codes(run):
    """The model's flash input in codes (a code is one ladder step)."""
    return run.quantizer_input_v / model.LADDER_STEP_V


def dac_levels(parameters, codes, pointer_lead=1):
    """Per-side DAC current in mean unit currents from reset (elements 0 to 3) and then for each
    decision, from one-element shifting that starts decision n at element n + pointer_lead. The
    chip's pointer steps on the same edge that brings the decision, so it leads loop.Pointer by one."""
    units = np.array([parameters[f"unit{k}_a"] for k in range(8)]) / unit_a(parameters)
    levels = np.empty(len(codes) + 1)
    levels[0] = 0.5 * (units[:4].sum() - units[4:].sum())
    for n, code in enumerate(codes):
        chosen = (np.arange(8) - n - pointer_lead) % 8 < code
        levels[n + 1] = 0.5 * (units[chosen].sum() - units[~chosen].sum())
    return levels


def exact_replay(parameters, levels, offset_codes):
    """Quantizer input of loop.Circuit's exact discretization driven with the DAC levels (from
    reset on) and a DC input."""
    network = circuit(parameters)
    (first_state, first_input), (second_state, second_input) = network.steps()
    _, v2_row = network.outputs()
    state = np.zeros(len(v2_row))
    previous = levels[0]
    levels = levels[1:]
    samples = np.empty(len(levels))
    for n, level in enumerate(levels):
        samples[n] = v2_row @ state
        state = first_state @ state + first_input[:, 0] * offset_codes + first_input[:, 1] * previous
        state = second_state @ state + second_input[:, 0] * offset_codes + second_input[:, 1] * level
        previous = level
    return samples / (model.LADDER_STEP_V / 2)


def ideal_replay(ideal, codes, amplitude, cycles, points, offset):
    """Quantizer input of loop.simulate's ideal loop driven with the model's codes, by its own
    equations: the input's particular solution plus the DAC path integrated piece by piece."""
    omega = 2 * math.pi * cycles / points
    time = np.arange(len(codes) + 1, dtype=float)
    angle = omega * time
    if omega > 0:
        x1u = -amplitude / omega * np.cos(angle) + offset * time
        x2u = ideal.a * x1u - amplitude / omega ** 2 * np.sin(angle) + offset * time ** 2 / 2
    else:
        x1u = offset * time
        x2u = ideal.a * x1u + offset * time ** 2 / 2
    drive = amplitude * np.sin(angle) + offset
    particular = ideal.k2 * (ideal.a * ideal.b * drive + ideal.b * x1u + x2u)
    x1, x2 = -x1u[0], -x2u[0]
    previous = 0.0
    samples = np.empty(len(codes))
    for n, code in enumerate(codes):
        samples[n] = particular[n] + ideal.k2 * (-ideal.a * ideal.b * previous + ideal.b * x1 + x2)
        level = code - 4.0
        for hold, value in ((ideal.delay, previous), (1 - ideal.delay, level)):
            x2 += x1 * hold - ideal.a * value * hold - value * hold * hold / 2
            x1 -= value * hold
        previous = level
    return samples


class ReplayedNoise(np.random.Generator):
    """Hands loop.py's simulations the model's own input noise, so that both see one realization."""

    def __init__(self, values):
        super().__init__(np.random.PCG64(0))
        self.values = np.asarray(values, dtype=float)

    def normal(self, loc=0.0, scale=1.0, size=None):
        assert size == self.values.size
        return self.values


def shared_noise(parameters, seed, clocks, steps=64):
    """The model's noise current, averaged over each clock, in codes."""
    samples = model.noise_samples(seed, clocks * steps) * model.noise_sigma_a(parameters, steps)
    return samples.reshape(clocks, steps).mean(axis=1) * codes_per_ampere(parameters)


def tone(parameters, tone_bin, noise_v_rthz=0.0):
    return dict(parameters, noise_v_rthz=noise_v_rthz), model.Stimulus(0.0, TONE_A, tone_bin, POINTS, SETTLE)


# parameter files

def good_text():
    return model.format_parameters(model.design_parameters())


def drop_line(name):
    return lambda text: "".join(line + "\n" for line in text.splitlines() if not line.startswith(name + " "))


def replace_value(name, value):
    return lambda text: "".join((f"{name} = {value}" if line.startswith(name + " ") else line) + "\n"
                                for line in text.splitlines())


BAD_FILES = {
    "missing": drop_line("r2_ohm"),
    "repeated": lambda text: text + "r2_ohm = 51e3\n",
    "unknown": lambda text: text + "r3_ohm = 1e3\n",
    "garbled": replace_value("c2_f", "2e-12x"),
    "not finite": replace_value("c2_f", "1e999"),
    "nan": replace_value("c2_f", "nan"),
    "trailing comment": replace_value("c2_f", "2e-12 # pF"),
    "no value": replace_value("c2_f", ""),
}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, model.design_parameters(), comment="design values")
    assert model.read_parameters(path) == model.design_parameters()
    assert path.read_text().startswith("# design values\n")


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_reader_rejects_a_bad_file(case):
    with pytest.raises(model.ModelError):
        model.parse_parameters(BAD_FILES[case](good_text()))


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_model_rejects_a_bad_file(case, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(BAD_FILES[case](good_text()))
    with pytest.raises(model.ModelError, match="model exited with 1: model: "):
        model.run(None, model.Stimulus(record_points=16), tmp_path, parameter_file=path)


def test_model_reads_a_good_file_as_written(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("# written by hand\n\n" + good_text().replace(" = ", "=", 3))
    run = model.run(None, model.Stimulus(record_points=16), tmp_path, parameter_file=path)
    assert run.codes.size == 16


@pytest.mark.parametrize("change, steps", [
    ({"threshold4_v": -0.2}, 64),
    ({"amp1_zero_hz": 0.0}, 64),
    ({"amp2_pole3_hz": -1e9}, 64),
    ({"flicker2_v_rthz": -1e-9}, 64),
    ({"flicker4_hz": 0.0}, 64),
    ({"r1_ohm": -35.85e3}, 64),
    ({"delay_clocks": 0.0}, 64),
    # 64 steps a clock take op-amps up to 208 MHz
    ({"amp1_gbw_hz": 300e6}, 64),
    ({}, 32),
])
def test_model_refuses_what_it_cannot_run(change, steps, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(dict(model.design_parameters(), **change), model.Stimulus(record_points=16), tmp_path,
                  steps=steps)


def test_driver_fails_on_a_failed_or_silent_binary(tmp_path):
    stimulus = model.Stimulus(record_points=16)
    with pytest.raises(model.ModelError, match="exited"):
        model.run(model.design_parameters(), stimulus, tmp_path, binary=shutil.which("false"))
    with pytest.raises(model.ModelError, match="no codes"):
        model.run(model.design_parameters(), stimulus, tmp_path, binary=shutil.which("true"))


@pytest.mark.parametrize("text", ["4\n5\n", "4\n5\n9\n", "4\n5\nx\n", "4\n-1\n3\n"])
def test_driver_rejects_short_or_bad_codes(text, tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_codes(path, 3)


# loop and integration

@pytest.mark.parametrize("input_a", [-40e-6, 5e-6, 30e-6])
def test_dc_input_gives_the_ideal_mean_code(input_a, tmp_path):
    parameters = model.design_parameters()
    run = model.run(parameters, model.Stimulus(input_a, record_points=8192), tmp_path)
    ideal = 4 + input_a * 10e3 / ((10e3 + 2 * 35.85e3) * 1.8e-6)
    assert model.ideal_mean_code(parameters, input_a) == pytest.approx(ideal, abs=1e-12)
    assert run.codes.mean() == pytest.approx(ideal, abs=0.002)


# the op-amps as fitted at ff_cold (signoff sim model_spectrum), rounded: opamp1's zero below its
# crossover, and opamp2's above
FITTED_OPAMPS = {
    "amp1_gain": 12e3, "amp1_gbw_hz": 94.4e6, "amp1_zero_hz": 90.8e6, "amp1_pole2_hz": 475e6, "amp1_pole3_hz": 476e6,
    "amp2_gain": 13.7e3, "amp2_gbw_hz": 45.8e6, "amp2_zero_hz": 389e6, "amp2_pole2_hz": 175e6, "amp2_pole3_hz": 2.07e9,
    "cp1_f": 0.38e-12, "cp2_f": 0.124e-12,
}

# ff_hot's op-amps: opamp1 with little gain, and opamp2's zero and third pole pressed against the
# fit's limit, which leaves a lead past the step rate
FITTED_FF_HOT = {
    "amp1_gain": 447.0, "amp1_gbw_hz": 38.6e6, "amp1_zero_hz": 144e6, "amp1_pole2_hz": 449e6, "amp1_pole3_hz": 691e6,
    "amp2_gain": 8.78e3, "amp2_gbw_hz": 29.4e6, "amp2_zero_hz": 1.81e9, "amp2_pole2_hz": 121e6, "amp2_pole3_hz": 3e9,
    "cp1_f": 0.40e-12, "cp2_f": 0.12e-12,
}

# op-amps from the design to the edges of what block runs give, and virtual grounds down to 5 fF
EXACT_CASES = {
    "design": {},
    "poles 2 GHz, 5 fF": {"amp1_pole2_hz": 2e9, "amp2_pole2_hz": 2e9, "cp1_f": 5e-15, "cp2_f": 5e-15},
    "poles 200 MHz": {"amp1_pole2_hz": 200e6, "amp2_pole2_hz": 200e6},
    "100 MHz, poles 2 GHz, 2 pF": {"amp1_gbw_hz": 100e6, "amp2_gbw_hz": 100e6, "amp1_pole2_hz": 2e9,
                                   "amp2_pole2_hz": 2e9, "cp1_f": 2e-12, "cp2_f": 2e-12},
    "zeros and third poles": FITTED_OPAMPS,
    "opamp1 at gain 447, opamp2's zero and pole at their limits": FITTED_FF_HOT,
}


@pytest.mark.parametrize("case", sorted(EXACT_CASES))
def test_integration_follows_the_exact_circuit(case, tmp_path):
    # Against loop.Circuit's exact discretization driven along the model's own codes: within half
    # a percent of a code at every decision at 64 steps a clock, and a tenth of a percent at 256.
    parameters = dict(model.design_parameters(), **EXACT_CASES[case])
    for steps, tolerance in ((64, 0.005), (256, 0.001)):
        for input_a in (-45e-6, 12e-6):
            run = model.run(parameters, model.Stimulus(input_a, record_points=1000, settle_clocks=0), tmp_path,
                            steps=steps, quantizer_input=True)
            exact = exact_replay(parameters, dac_levels(parameters, run.codes), input_a * codes_per_ampere(parameters))
            assert np.max(np.abs(quantizer_codes(run) - exact)) < tolerance
            assert np.array_equal(run.codes, np.searchsorted(np.arange(8) - 3.5, quantizer_codes(run)))


def test_dac_takes_the_chips_element_selection(tmp_path):
    # Unequal units make every element count: the replay follows the model only with the chip's
    # pointer, one element ahead of loop.Pointer, and not with loop.Pointer's own start.
    errors = [0.004, -0.011, 0.007, 0.002, -0.006, 0.010, -0.003, -0.009]
    parameters = dict(model.design_parameters(), **{f"unit{k}_a": 1.8e-6 * (1 + errors[k]) for k in range(8)})
    input_a = -17e-6
    run = model.run(parameters, model.Stimulus(input_a, record_points=600, settle_clocks=0), tmp_path,
                    quantizer_input=True)
    offset = input_a * codes_per_ampere(parameters)
    chip = exact_replay(parameters, dac_levels(parameters, run.codes, pointer_lead=1), offset)
    behind = exact_replay(parameters, dac_levels(parameters, run.codes, pointer_lead=0), offset)
    assert np.max(np.abs(quantizer_codes(run) - chip)) < 0.005
    assert np.max(np.abs(quantizer_codes(run) - behind)) > 0.02


# A moving input costs more accuracy with a small cp: VG then settles within a step, and the
# scheme's first half-step guess of it trails the source.
SINE_CASES = {
    "design": ({}, 0.0005),
    "poles 2 GHz, 150 fF": ({"amp1_pole2_hz": 2e9, "amp2_pole2_hz": 2e9, "cp1_f": 150e-15, "cp2_f": 150e-15},
                            0.005),
}


@pytest.mark.parametrize("case", sorted(SINE_CASES))
def test_64_and_256_steps_a_clock_agree(case, tmp_path):
    change, tolerance = SINE_CASES[case]
    parameters = dict(model.design_parameters(), **change)
    stimulus = model.Stimulus(3e-6, 30e-6, 3, 2000, settle_clocks=0)
    coarse = model.run(parameters, stimulus, tmp_path / "64", steps=64, quantizer_input=True)
    fine = model.run(parameters, stimulus, tmp_path / "256", steps=256, quantizer_input=True)
    # the code histories part at the first decision that falls within their difference of a threshold
    parted = np.flatnonzero(coarse.codes != fine.codes)
    shared = parted[0] if parted.size else stimulus.record_points
    assert shared >= 100
    assert np.max(np.abs(quantizer_codes(coarse) - quantizer_codes(fine))[:shared]) < tolerance

    stimulus = model.Stimulus(-21e-6, record_points=4096)
    coarse = model.run(parameters, stimulus, tmp_path / "64", steps=64)
    fine = model.run(parameters, stimulus, tmp_path / "256", steps=256)
    assert coarse.codes.mean() == pytest.approx(fine.codes.mean(), abs=0.001)


@pytest.mark.parametrize("input_a, amplitude_a, cycles", [(10e-6, 0.0, 0), (-37e-6, 0.0, 0), (0.0, TONE_A, 61),
                                                         (5e-6, 45e-6, 29)])
def test_ideal_model_decides_as_the_ideal_loop(input_a, amplitude_a, cycles, tmp_path):
    # "The same codes": loop.simulate's ideal loop, driven along the model's own codes, takes the
    # same decision at 95 % of the clocks or more. Its quantizer input differs by the 200 MHz
    # op-amps' own error, a few hundredths of a code.
    parameters = model.ideal_parameters()
    points = 4096
    run = model.run(parameters, model.Stimulus(input_a, amplitude_a, cycles, points, settle_clocks=0), tmp_path,
                    quantizer_input=True)
    scale = codes_per_ampere(parameters)
    ideal = ideal_replay(ideal_loop(parameters), run.codes, amplitude_a * scale, cycles, points, input_a * scale)
    # the ideal loop's input path answers at once, the model's within nanoseconds of the first clock
    difference = (quantizer_codes(run) - ideal)[1:]
    decisions = np.searchsorted(np.arange(8) - 3.5, ideal)[1:]
    assert np.sqrt(np.mean(difference ** 2)) < 0.05
    assert np.max(np.abs(difference)) < 0.25
    assert np.mean(decisions == run.codes[1:]) >= 0.95


def test_ideal_model_sndr_matches_the_ideal_loop(tmp_path):
    # SNDR, not the same codes: with the design's noise, shared between the two, on a -6 dBFS tone
    parameters, stimulus = tone(model.ideal_parameters(), 29, DESIGN_NOISE_V_RTHZ)
    run = model.run(parameters, stimulus, tmp_path, seed=SHARED_NOISE_SEED)
    scale = codes_per_ampere(parameters)
    omega = 2 * math.pi * 29 / POINTS
    noise = shared_noise(parameters, SHARED_NOISE_SEED, POINTS + SETTLE)
    reference = loop.simulate(ideal_loop(parameters), TONE_A * scale, 29, POINTS, phase=-omega * SETTLE,
                              settle=SETTLE, noise_rms=1.0, seed=ReplayedNoise(noise))
    ours, theirs = spectrum.band_metrics(run.codes, 29), spectrum.band_metrics(reference, 29)
    print(f"ideal_model_sndr_db = {ours['sndr_db']:.2f}\nideal_loop_sndr_db = {theirs['sndr_db']:.2f}"
          f"\nmodel_record_cpu_s = {run.cpu_s:.2f}")
    assert ours["sndr_db"] == pytest.approx(theirs["sndr_db"], abs=0.5)
    assert ours["signal_db"] == pytest.approx(theirs["signal_db"], abs=0.1)


def test_design_model_matches_the_circuit_loop(tmp_path):
    # SNDR with the design's noise shared between the two, and the DC mean code
    parameters, stimulus = tone(model.design_parameters(), 61, DESIGN_NOISE_V_RTHZ)
    run = model.run(parameters, stimulus, tmp_path, seed=SHARED_NOISE_SEED)
    scale = codes_per_ampere(parameters)
    omega = 2 * math.pi * 61 / POINTS
    noise = shared_noise(parameters, SHARED_NOISE_SEED, POINTS + SETTLE)
    reference, _ = loop.simulate_circuit(circuit(parameters), TONE_A * scale, 61, POINTS, phase=-omega * SETTLE,
                                         settle=SETTLE, noise_rms=1.0, seed=ReplayedNoise(noise))
    ours, theirs = spectrum.band_metrics(run.codes, 61), spectrum.band_metrics(reference, 61)
    print(f"design_model_sndr_db = {ours['sndr_db']:.2f}\ncircuit_loop_sndr_db = {theirs['sndr_db']:.2f}")
    assert ours["sndr_db"] == pytest.approx(theirs["sndr_db"], abs=0.5)

    parameters = model.design_parameters()
    run = model.run(parameters, model.Stimulus(12e-6, record_points=8192), tmp_path)
    reference, _ = loop.simulate_circuit(circuit(parameters), 0.0, 0, 8192, offset=12e-6 * scale, settle=SETTLE)
    assert run.codes.mean() == pytest.approx(reference.mean(), abs=0.005)


def test_unit_two_percent_high_lowers_sfdr(tmp_path):
    # One-element shifting turns a unit error into a pattern at fs/8 and its multiples, which the
    # shaped quantization noise there folds into the band: the SFDR falls far, where equal units
    # leave only the quantization noise.
    parameters, stimulus = tone(model.design_parameters(), 127)
    equal = spectrum.band_metrics(model.run(parameters, stimulus, tmp_path).codes, 127)
    high = dict(parameters, unit3_a=1.02 * parameters["unit3_a"])
    mismatched = spectrum.band_metrics(model.run(high, stimulus, tmp_path).codes, 127)
    print(f"equal_units_sfdr_db = {equal['sfdr_db']:.1f}\nunit3_high_sfdr_db = {mismatched['sfdr_db']:.1f}")
    assert mismatched["sfdr_db"] < equal["sfdr_db"] - 15
    assert mismatched["sndr_db"] < equal["sndr_db"] - 15


# noise

def test_noise_has_its_stated_level(tmp_path):
    # Ten times the design's density buries the quantization noise; the in-band noise must then be
    # the density over the band's noise bins, so a factor of 2 in power moves the SNR by 3 dB.
    density = 10 * DESIGN_NOISE_V_RTHZ
    parameters, stimulus = tone(model.design_parameters(), 29, density)
    run = model.run(parameters, stimulus, tmp_path, seed=OTHER_NOISE_SEED)
    scale = codes_per_ampere(parameters)
    amplitude = TONE_A * scale
    density_codes = density / model.NOISE_SCALE_OHM * scale
    band_bins = int(spectrum.BAND_HZ / spectrum.FS_HZ * POINTS)
    noise_bins = band_bins - 1 - 3
    expected = 10 * math.log10(amplitude ** 2 / 2 / (density_codes ** 2 * noise_bins * spectrum.FS_HZ / POINTS))
    measured = spectrum.band_metrics(run.codes, 29)["sndr_db"]
    print(f"noise_expected_snr_db = {expected:.2f}\nnoise_measured_snr_db = {measured:.2f}")
    assert measured == pytest.approx(expected, abs=1.0)


def test_noise_is_seeded(tmp_path):
    parameters = dict(model.design_parameters(), noise_v_rthz=DESIGN_NOISE_V_RTHZ)
    stimulus = model.Stimulus(7e-6, record_points=2000)
    first = model.run(parameters, stimulus, tmp_path / "first", seed=SHARED_NOISE_SEED)
    again = model.run(parameters, stimulus, tmp_path / "again", seed=SHARED_NOISE_SEED)
    other = model.run(parameters, stimulus, tmp_path / "other", seed=OTHER_NOISE_SEED)
    quiet = model.run(dict(parameters, noise_v_rthz=0.0), stimulus, tmp_path / "quiet", seed=SHARED_NOISE_SEED)
    assert np.array_equal(first.codes, again.codes)
    assert not np.array_equal(first.codes, other.codes)
    assert not np.array_equal(first.codes, quiet.codes)


def test_noise_samples_are_unit_gaussian():
    samples = model.noise_samples(SHARED_NOISE_SEED, 200_000)
    assert abs(samples.mean()) < 0.01
    assert samples.std() == pytest.approx(1.0, abs=0.01)
    assert np.mean(np.abs(samples) < 1.0) == pytest.approx(0.6827, abs=0.005)
    assert not np.array_equal(samples[:100], model.noise_samples(OTHER_NOISE_SEED, 100))


# shaped noise

# the fitted +30 uA noise at ff_cold (signoff sim model_spectrum), rounded
FLICKER = {"noise_v_rthz": 70e-9, "flicker0_v_rthz": 1.06e-6, "flicker1_v_rthz": 339e-9, "flicker2_v_rthz": 126e-9,
           "flicker3_v_rthz": 55e-9, "flicker4_v_rthz": 48e-9}


def test_shaped_noise_has_the_fitted_density():
    # The sections alone, over 2^20 clocks in 32 records of 312.5 Hz bins: the power in each decade
    # from 1 kHz to 1 MHz lies within 0.5 dB of the parameters' density, so a level off by a factor
    # of two (3 dB in power) or a corner off by a decade cannot pass. The estimate scatters by about
    # 0.2 dB in the lowest decade.
    parameters = dict(model.design_parameters(), **dict(FLICKER, noise_v_rthz=0.0))
    held = model.flicker_current(parameters, SHARED_NOISE_SEED, 2 ** 20)
    rate = 2 * model.CLOCK_HZ
    length = 2 ** 16
    window = np.hanning(length)
    records = held.reshape(-1, length) * window
    power = np.mean(np.abs(np.fft.rfft(records, axis=1)) ** 2, axis=0) * 2 / (rate * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(length, 1 / rate)
    expected = (model.noise_density_v_rthz(parameters, frequency) / model.NOISE_SCALE_OHM) ** 2
    edges = np.logspace(3, 6, 4)
    for low, high in zip(edges[:-1], edges[1:]):
        band = (frequency >= low) & (frequency < high)
        error_db = 10 * math.log10(np.mean(power[band]) / np.mean(expected[band]))
        print(f"flicker_error_db_from_{low:.0f}hz = {error_db:.2f}")
        assert abs(error_db) < 0.5


def test_noise_current_adds_white_to_the_held_sections():
    parameters = dict(model.design_parameters(), **FLICKER)
    current = model.noise_current(parameters, SHARED_NOISE_SEED, 100)
    held = model.flicker_current(parameters, SHARED_NOISE_SEED, 100)
    white = model.noise_samples(SHARED_NOISE_SEED, 6400) * model.noise_sigma_a(parameters, 64)
    assert np.allclose(current, white + np.repeat(held, 32), rtol=0, atol=1e-18)
    # the sections run on their own sequence, so the white samples stay the seed's own
    assert not np.allclose(held, model.flicker_current(parameters, OTHER_NOISE_SEED, 100))


def half_clock_replay(parameters, levels, inputs):
    """Quantizer input of loop.Circuit's exact discretization with the DAC levels and an input held
    over each half clock (inputs[n] = (first half, second half), in unit currents)."""
    network = circuit(parameters)
    (first_state, first_input), (second_state, second_input) = network.steps()
    _, v2_row = network.outputs()
    state = np.zeros(len(v2_row))
    previous = levels[0]
    samples = np.empty(len(levels) - 1)
    for n, level in enumerate(levels[1:]):
        samples[n] = v2_row @ state
        state = first_state @ state + first_input[:, 0] * inputs[n, 0] + first_input[:, 1] * previous
        state = second_state @ state + second_input[:, 0] * inputs[n, 1] + second_input[:, 1] * level
        previous = level
    return samples / (model.LADDER_STEP_V / 2)


def test_model_takes_the_twins_shaped_noise(tmp_path):
    # The sections are held over each half clock, where loop.Circuit's discretization is exact, so
    # the model follows the twin's noise within its integration error and not another seed's.
    parameters = dict(model.design_parameters(), **{name: 1000 * value for name, value in FLICKER.items()})
    parameters["noise_v_rthz"] = 0.0
    points = 1500
    run = model.run(parameters, model.Stimulus(3e-6, record_points=points, settle_clocks=0), tmp_path,
                    seed=SHARED_NOISE_SEED, quantizer_input=True)
    levels = dac_levels(parameters, run.codes)
    scale = codes_per_ampere(parameters)
    twin = model.flicker_current(parameters, SHARED_NOISE_SEED, points + 1).reshape(-1, 2)
    replay = half_clock_replay(parameters, levels, (3e-6 + twin) * scale)
    other = model.flicker_current(parameters, OTHER_NOISE_SEED, points + 1).reshape(-1, 2)
    elsewhere = half_clock_replay(parameters, levels, (3e-6 + other) * scale)
    spread = np.std(twin) * scale
    print(f"twin_replay_error_codes = {np.max(np.abs(quantizer_codes(run) - replay)):.5f}\n"
          f"noise_spread_codes = {spread:.3f}")
    assert spread > 0.1
    assert np.max(np.abs(quantizer_codes(run) - replay)) < 0.005
    assert np.max(np.abs(quantizer_codes(run) - elsewhere)) > 0.05


# loop gain and phase margin

def single_pole_margin(parameters, stage):
    """Closed form for an op-amp of one pole, GBW wu: L = wu Rs C / (1 + j w (Rs + Rz) C) with cp
    left out, and the op-amp's DC gain taken as infinite."""
    p = parameters
    source = p["termination_ohm"] / 2 + p["r1_ohm"] if stage == 1 else p["r2_ohm"]
    unity = 2 * math.pi * p[f"amp{stage}_gbw_hz"]
    tau = (source + p[f"rz{stage}_ohm"]) * p[f"c{stage}_f"]
    crossover = math.sqrt((unity * source * p[f"c{stage}_f"]) ** 2 - 1) / tau
    return 180 - math.degrees(math.atan(crossover * tau)), crossover / (2 * math.pi)


def one_pole(parameters):
    """Gain 10^9, the other poles and the zero cancelled far out, cp 1e-20 F."""
    return dict(parameters, amp1_gain=1e9, amp2_gain=1e9, amp1_pole2_hz=1e13, amp2_pole2_hz=1e13,
                amp1_zero_hz=1e12, amp1_pole3_hz=1e12, amp2_zero_hz=1e12, amp2_pole3_hz=1e12,
                cp1_f=1e-20, cp2_f=1e-20)


@pytest.mark.parametrize("stage", [1, 2])
def test_phase_margin_of_a_single_pole_loop(stage):
    parameters = one_pole(model.design_parameters())
    margin, crossover = model.phase_margin(parameters, stage)
    expected_margin, expected_crossover = single_pole_margin(parameters, stage)
    assert margin == pytest.approx(expected_margin, abs=0.01)
    assert crossover == pytest.approx(expected_crossover, rel=1e-4)


def test_zero_and_poles_move_the_margin_by_their_phase():
    # At a fixed crossover a pole p takes atan(fc / p) and a zero z gives atan(fc / z) back. A pole
    # far out keeps the crossover where it was, which the test checks first.
    parameters = one_pole(model.design_parameters())
    base, crossover = model.phase_margin(parameters, 1)
    pole = 40 * crossover
    lagged, moved = model.phase_margin(dict(parameters, amp1_pole2_hz=pole), 1)
    assert moved == pytest.approx(crossover, rel=2e-3)
    assert lagged == pytest.approx(base - math.degrees(math.atan(crossover / pole)), abs=0.05)
    zero = 2 * crossover
    led, lead_crossover = model.phase_margin(dict(parameters, amp1_zero_hz=zero, amp1_pole3_hz=20 * zero), 1)
    # the zero also lifts the gain, so the crossover moves out; the margin follows at the new one
    expected = (180 + math.degrees(np.angle(model.loop_gain(dict(parameters, amp1_zero_hz=zero,
                                                                 amp1_pole3_hz=20 * zero), 1, lead_crossover))))
    assert led == pytest.approx(expected, abs=1e-6)
    assert led > base + 10
    doubled, _ = model.phase_margin(dict(parameters, amp1_zero_hz=2 * zero, amp1_pole3_hz=20 * zero), 1)
    assert base < doubled < led - 3


def test_phase_margin_against_the_circuit_loop():
    # loop.Circuit's own matrices, broken at opamp1's input by a state-space evaluation: the op-amp
    # driven from outside without its inversion and VG read, at the crossover that phase_margin finds
    parameters = dict(model.design_parameters(), **FITTED_OPAMPS)
    margin, crossover = model.phase_margin(parameters, 1)
    network = circuit(parameters)
    a, _ = network.matrices()
    count = len(a)
    s = 2j * math.pi * crossover
    opened = a.copy()
    stage = 2
    drive = -opened[stage, 0]
    opened[stage, 0] = 0.0
    excitation = np.zeros(count)
    excitation[stage] = drive
    response = np.linalg.solve(s * np.eye(count) - opened, excitation)
    loop_gain = response[0]
    assert abs(loop_gain) == pytest.approx(1.0, rel=1e-3)
    assert 180 + math.degrees(np.angle(loop_gain)) == pytest.approx(margin, abs=0.05)


def test_phase_margin_without_a_crossing_raises():
    parameters = dict(model.design_parameters(), amp1_gbw_hz=1e3, amp1_gain=1.0)
    with pytest.raises(model.ModelError):
        model.phase_margin(parameters, 1)


# forced DAC selection and the waveform

def test_forced_step_gives_the_charge_of_one_unit(tmp_path):
    # Unit 4 joins units 0 to 3 from falling edge 2 for one clock: each side's current moves by
    # one unit, so V1 moves by 2 I_u T / C1 differential (70.3 mV) and holds, near-ideal op-amps.
    # The step starts on the falling edge, half a clock after the rising one.
    parameters = model.ideal_parameters()
    select = tmp_path / "select.txt"
    select.write_text("0f\n0f\n1f\n0f\n")
    waveform = tmp_path / "waveform.txt"
    run = model.run(parameters, model.Stimulus(record_points=6, settle_clocks=0), tmp_path, select_file=select,
                    waveform_file=waveform)
    data = model.read_waveform(waveform)
    time, v1 = data[:, 0], data[:, 1]
    period = 1 / model.CLOCK_HZ
    step = 2.5 * period
    plateau = 2 * 1.8e-6 * period / 5e-12
    assert run.codes.size == 6
    assert abs(np.interp(step - 2e-9, time, v1)) < 1e-4
    assert np.interp(step + 2e-9, time, v1) > 0.01
    assert np.interp(step + period + 20e-9, time, v1) == pytest.approx(plateau, rel=0.005)
    assert np.interp(step + 2 * period, time, v1) == pytest.approx(plateau, rel=0.005)
    # V2 then falls at V1 / (R2 C2), less about 1 % that opamp2's 200 MHz keep at its virtual ground
    v2 = data[:, 2]
    slope = (np.interp(step + 2.5 * period, time, v2) - np.interp(step + 1.5 * period, time, v2)) / period
    assert slope == pytest.approx(-np.interp(step + 2 * period, time, v1) / (51.25e3 * 2e-12), rel=0.02)


@pytest.mark.parametrize("text", ["0f\n1g\n", "0f\n123\n", "\n", "0f\n0x1f\n"])
def test_model_rejects_a_bad_selection(text, tmp_path):
    select = tmp_path / "select.txt"
    select.write_text(text)
    with pytest.raises(model.ModelError, match="model exited with 1: model: "):
        model.run(model.design_parameters(), model.Stimulus(record_points=4, settle_clocks=0), tmp_path,
                  select_file=select)


def test_waveform_reader_rejects_a_bad_file(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text("1e-9 0.1 0.2\n2e-9 0.1\n")
    with pytest.raises(model.ModelError):
        model.read_waveform(path)
    path.write_text("2e-9 0.1 0.2\n1e-9 0.1 0.2\n")
    with pytest.raises(model.ModelError):
        model.read_waveform(path)
    with pytest.raises(model.ModelError):
        model.read_waveform(tmp_path / "missing.txt")


def test_without_noise_silences_white_and_flicker_only():
    parameters = model.design_parameters()
    parameters["noise_v_rthz"] = 90e-9
    for k in range(model.FLICKER_SECTIONS):
        parameters[f"flicker{k}_v_rthz"] = 50e-9 * (k + 1)
    silent = model.without_noise(parameters)
    assert np.all(model.noise_density_v_rthz(silent, np.array([100.0, 1e3, 1e5])) == 0)
    assert model.noise_density_v_rthz(parameters, 1e3) > 90e-9
    assert {name for name in parameters if silent[name] != parameters[name]} == (
        {"noise_v_rthz"} | {f"flicker{k}_v_rthz" for k in range(model.FLICKER_SECTIONS)})
