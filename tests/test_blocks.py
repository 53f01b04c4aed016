import math

import numpy as np
import pytest

from korsense import blocks, model

FREQUENCY = np.linspace(0.0, 100e6, 21)


FIT_FREQUENCY = np.logspace(6, math.log10(300e6), 51)


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def zero_and_poles(frequency, dc_gain, first_pole, zero, second_pole, third_pole):
    s = 1j * np.asarray(frequency)
    return dc_gain * (1 + s / zero) / ((1 + s / first_pole) * (1 + s / second_pole) * (1 + s / third_pole))


# op-amp fit

# opamp1 as fitted at ff_cold, rounded: the zero below the crossover and two poles near 500 MHz
OPAMP1 = (12e3, 7.8e3, 90e6, 420e6, 540e6)


def test_amplifier_fits_a_known_zero_and_poles_back():
    fit = blocks.amplifier(FREQUENCY, zero_and_poles(FREQUENCY, *OPAMP1), FIT_FREQUENCY,
                           zero_and_poles(FIT_FREQUENCY, *OPAMP1))
    assert fit["gain"] == pytest.approx(12e3, rel=1e-12)
    assert fit["gbw_hz"] == pytest.approx(12e3 * 7.8e3, rel=1e-3)
    assert fit["zero_hz"] == pytest.approx(90e6, rel=1e-3)
    assert (fit["pole2_hz"], fit["pole3_hz"]) == pytest.approx((420e6, 540e6), rel=1e-2)
    assert fit["error_deg"] < 0.01 and fit["error_db"] < 0.01


def test_amplifier_fits_two_poles_and_a_zero_back():
    # No third pole: the fit holds its third pole at 3 GHz at most, which would cost 5.7 deg at
    # 300 MHz on its own, so the zero and the second pole move to make up for it. Weighted by the
    # first integrator's loop, as the block runs fit, the margin from the fit stays within a tenth
    # of a degree of the true one.
    design = model.design_parameters()
    true = dict(design, amp1_gain=2e4, amp1_gbw_hz=6e7, amp1_zero_hz=120e6, amp1_pole2_hz=250e6, amp1_pole3_hz=1e15)
    response = model.amplifier_gain(true, 1, FIT_FREQUENCY)
    fit = blocks.amplifier(FREQUENCY, two_pole(FREQUENCY, 2e4, 3e3, 250e6), FIT_FREQUENCY, response,
                           model.feedback_factor(design, 1, FIT_FREQUENCY))
    assert fit["gbw_hz"] == pytest.approx(6e7, rel=2e-3)
    assert fit["band_error_deg"] < 2 and fit["band_error_db"] < 0.5
    fitted = dict(true, **{f"amp1_{key}": fit[key] for key in ("gain", "gbw_hz", "zero_hz", "pole2_hz", "pole3_hz")})
    assert model.phase_margin(fitted, 1)[0] == pytest.approx(model.phase_margin(true, 1)[0], abs=0.1)
    # the zero moved by a factor of two is another response, and another margin
    doubled = dict(true, amp1_zero_hz=240e6)
    refit = blocks.amplifier(FREQUENCY, two_pole(FREQUENCY, 2e4, 3e3, 250e6), FIT_FREQUENCY,
                             model.amplifier_gain(doubled, 1, FIT_FREQUENCY), model.feedback_factor(design, 1, FIT_FREQUENCY))
    refitted = dict(true, **{f"amp1_{key}": refit[key] for key in ("gain", "gbw_hz", "zero_hz", "pole2_hz", "pole3_hz")})
    assert model.phase_margin(refitted, 1)[0] == pytest.approx(model.phase_margin(doubled, 1)[0], abs=0.1)
    assert model.phase_margin(fitted, 1)[0] - model.phase_margin(refitted, 1)[0] > 3


def test_right_half_plane_zero_fits_badly():
    # the fit has a left-half-plane zero only: a zero of the wrong sign shows as a large error
    s = 1j * FIT_FREQUENCY
    response = 1.2e4 * (1 - s / 90e6) / ((1 + s / 7.8e3) * (1 + s / 420e6) * (1 + s / 540e6))
    fit = blocks.amplifier(FREQUENCY, zero_and_poles(FREQUENCY, *OPAMP1), FIT_FREQUENCY, response)
    assert fit["error_deg"] > 10


def test_amplifier_with_inverted_gain_raises():
    with pytest.raises(blocks.BlockError):
        blocks.amplifier(FREQUENCY, -two_pole(FREQUENCY, 2e4, 3e3, 250e6), FIT_FREQUENCY,
                         zero_and_poles(FIT_FREQUENCY, *OPAMP1))
    with pytest.raises(blocks.BlockError, match="integrator"):
        blocks.amplifier(FREQUENCY, two_pole(FREQUENCY, 2e4, 3e3, 250e6), FIT_FREQUENCY,
                         -zero_and_poles(FIT_FREQUENCY, *OPAMP1))


def test_amplifier_without_its_points_raises():
    frequency = np.linspace(1e6, 100e6, 21)
    with pytest.raises(blocks.BlockError, match="0 Hz"):
        blocks.amplifier(frequency, two_pole(frequency, 2e4, 3e3, 250e6), FIT_FREQUENCY,
                         zero_and_poles(FIT_FREQUENCY, *OPAMP1))
    short = FIT_FREQUENCY[:5]
    with pytest.raises(blocks.BlockError, match="too few"):
        blocks.amplifier(FREQUENCY, two_pole(FREQUENCY, 2e4, 3e3, 250e6), short, zero_and_poles(short, *OPAMP1))
    garbled = zero_and_poles(FIT_FREQUENCY, *OPAMP1)
    garbled[20] = np.nan
    with pytest.raises(blocks.BlockError, match="too few"):
        blocks.amplifier(FREQUENCY, two_pole(FREQUENCY, 2e4, 3e3, 250e6), FIT_FREQUENCY, garbled)


def test_phase_at_interpolates_and_stays_in_its_sweep():
    response = zero_and_poles(FIT_FREQUENCY, *OPAMP1)
    exact = math.degrees(np.angle(zero_and_poles(57e6, *OPAMP1)))
    assert blocks.phase_at(FIT_FREQUENCY, response, 57e6) == pytest.approx(exact, abs=0.05)
    with pytest.raises(blocks.BlockError):
        blocks.phase_at(FIT_FREQUENCY, response, 1e9)


# RC networks

def test_series_rc_known_answer():
    omega = 2 * math.pi * 5e6
    r, c = blocks.series_rc(11.69e3 + 1 / (1j * omega * 5e-12), 5e6)
    assert r == pytest.approx(11.69e3, rel=1e-12)
    assert c == pytest.approx(5e-12, rel=1e-12)


def test_inductive_branch_raises():
    with pytest.raises(blocks.BlockError):
        blocks.series_rc(1e3 + 2e3j, 5e6)


def test_resistance_needs_a_positive_result():
    assert blocks.resistance(0.1, 2.7e-6) == pytest.approx(37037.04, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.resistance(0.1, -2.7e-6)
    with pytest.raises(blocks.BlockError):
        blocks.resistance(0.1, 0.0)


def test_virtual_ground_capacitance_known_answer():
    omega = 2 * np.pi * FREQUENCY
    r, c = 40e3, 5e-12
    node = np.full(FREQUENCY.size, 0.2 + 0.1j)
    source = np.full(FREQUENCY.size, 0.05 + 0j)
    middle = np.full(FREQUENCY.size, -0.3 + 0.4j)
    # 0.1 pF on the network side and 0.3 pF at the op-amp input, whose node differs by the injection
    rest = 1j * omega * 0.1e-12 * node
    through = rest - (source - node) / r - (middle - node) * 1j * omega * c
    injected = np.where(omega > 0, -through / (1j * np.where(omega > 0, omega, 1) * 0.3e-12), 1.0)
    zero = np.zeros(FREQUENCY.size, dtype=complex)
    vectors = {"frequency": FREQUENCY, "g": node, "i": injected, "s": source, "m": middle, "t": through, "0": zero}
    value = blocks.virtual_ground_capacitance(vectors, ("g", "0"), ("i", "0"), ("s", "0"), ("m", "0"),
                                              ("t", "0"), r, c)
    assert value == pytest.approx(0.4e-12, rel=1e-9)
    # the same currents read against twice the integrating capacitor leave a negative capacitance
    with pytest.raises(blocks.BlockError):
        blocks.virtual_ground_capacitance(vectors, ("g", "0"), ("i", "0"), ("s", "0"), ("m", "0"),
                                          ("t", "0"), r, 2 * c)


# thresholds

def test_thresholds_from_taps():
    taps = [0.7 + 0.066 * k for k in range(8)]
    thresholds = blocks.thresholds_from_taps(taps)
    assert thresholds[7] == pytest.approx(7 * 0.066)
    assert thresholds[0] == pytest.approx(-7 * 0.066)
    assert thresholds[4] == pytest.approx(0.066)
    with pytest.raises(blocks.BlockError):
        blocks.thresholds_from_taps(list(reversed(taps)))
    with pytest.raises(blocks.BlockError):
        blocks.thresholds_from_taps(taps[:7])


def test_thresholds_from_search():
    offsets = [-1.0, 0.0, 0.5, 0.0, 3.0, 0.0, 0.0, 9.5]
    thresholds = blocks.thresholds_from_search(offsets, 437.5)
    # the outer comparators sit at the whole span, T7 - T0, from the centre
    assert thresholds[7] == pytest.approx(0.4375 + 0.0095)
    assert thresholds[0] == pytest.approx(-0.4375 - 0.001)
    assert thresholds[4] == pytest.approx(0.0625 + 0.003)
    with pytest.raises(blocks.BlockError):
        blocks.thresholds_from_search(offsets, -437.5)


def test_offsets_that_reorder_the_thresholds_raise():
    with pytest.raises(blocks.BlockError):
        blocks.thresholds_from_search([0, 0, 0, 70.0, -70.0, 0, 0, 0], 437.5)


# noise

def test_band_rms_of_white_noise():
    frequency = np.logspace(0, 4.6, 47)
    assert blocks.band_rms(frequency, np.full(47, 1e-7), 1.0, 40e3) == pytest.approx(1e-7 * math.sqrt(39999))


def test_band_rms_of_flicker_noise_on_a_coarse_grid():
    frequency = np.logspace(0, 4.6, 6)
    density = 1e-6 / np.sqrt(frequency)
    assert blocks.band_rms(frequency, density, 1.0, 40e3) == pytest.approx(1e-6 * math.sqrt(math.log(40e3)), rel=1e-9)


def test_band_rms_outside_its_spectrum_raises():
    frequency = np.logspace(1, 4.6, 37)
    with pytest.raises(blocks.BlockError):
        blocks.band_rms(frequency, np.full(37, 1e-7), 1.0, 40e3)
    with pytest.raises(blocks.BlockError):
        blocks.band_rms(frequency, np.zeros(37), 10.0, 40e3)


NOISE_FREQUENCY = np.logspace(0, 6, 61)


def test_noise_fit_takes_white_and_sections_back():
    levels = [900e-9, 300e-9, 120e-9, 50e-9, 40e-9]
    density = blocks.flicker_density(NOISE_FREQUENCY, 70e-9, levels)
    white, fitted, error_db = blocks.fit_noise(NOISE_FREQUENCY, density)
    assert white == pytest.approx(70e-9, rel=1e-3)
    assert fitted == pytest.approx(levels, rel=1e-2)
    assert error_db < 0.01


def test_noise_fit_follows_flicker_within_a_db():
    # 1/f in power with a corner near 5 kHz, as the front end's; one section a decade ripples
    # by a few tenths of a dB about it
    density = 70e-9 * np.sqrt(1 + 5e3 / NOISE_FREQUENCY)
    white, levels, error_db = blocks.fit_noise(NOISE_FREQUENCY, density)
    assert error_db < 1.0
    band = (NOISE_FREQUENCY >= 100) & (NOISE_FREQUENCY <= 1e6)
    fitted = blocks.flicker_density(NOISE_FREQUENCY[band], white, levels)
    assert np.max(np.abs(20 * np.log10(fitted / density[band]))) == pytest.approx(error_db, abs=1e-9)
    # half the flicker is a different spectrum, 1.6 dB off at 312 Hz
    _, halved, _ = blocks.fit_noise(NOISE_FREQUENCY, 70e-9 * np.sqrt(1 + 2.5e3 / NOISE_FREQUENCY))
    assert blocks.flicker_density(312.0, white, halved) < 0.85 * blocks.flicker_density(312.0, white, levels)


@pytest.mark.parametrize("case", ["negative", "zero", "short"])
def test_noise_fit_of_a_bad_spectrum_raises(case):
    density = 70e-9 * np.sqrt(1 + 5e3 / NOISE_FREQUENCY)
    frequency = NOISE_FREQUENCY
    if case == "negative":
        density[40] = -density[40]
    elif case == "zero":
        density[30] = 0.0
    else:
        frequency, density = frequency[:22], density[:22]
    with pytest.raises(blocks.BlockError):
        blocks.fit_noise(frequency, density)


# ngspice output

def test_printed_figures():
    output = "Doing analysis\ndc_tap0 = 7.2634940611e-01\nerrorraw   -6.1e-06\ndc_unit0 = 1.8e-06\n"
    assert blocks.printed(output, ["dc_tap0", "dc_unit0"]) == {"dc_tap0": 0.72634940611, "dc_unit0": 1.8e-06}


@pytest.mark.parametrize("output", [
    "dc_tap0 = 0.7\n",
    "dc_tap0 = 0.7\ndc_unit0 = 1.2.3\n",
    "dc_tap0 = 0.7\ndc_unit0 = nan\n",
    "dc_tap0 = 0.7\ndc_tap0 = 0.7\ndc_unit0 = 1e-6\n",
])
def test_missing_garbled_or_repeated_figures_raise(output):
    with pytest.raises(blocks.BlockError):
        blocks.printed(output, ["dc_tap0", "dc_unit0"])


def test_failure_lines():
    assert blocks.FAILURES.search("Error: no such vector dc_unit0")
    assert blocks.FAILURES.search("AC operating point failed -")
    assert blocks.FAILURES.search("Warning: no such plot named noise2")
    assert not blocks.FAILURES.search("errorraw                          -6.19987e-06")
    assert not blocks.FAILURES.search("Note: Dynamic gmin stepping completed")


def write_vectors(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in rows))


def test_read_vectors(tmp_path):
    path = tmp_path / "ac.txt"
    write_vectors(path, ["frequency", "v(a)", "v(a)", "i(b)", "i(b)"], [[0, 1, 0, 2, 0], [5e6, 0.5, -0.5, 1, 1]])
    vectors = blocks.read_vectors(path, ["v(a)", "i(b)"])
    assert vectors["v(a)"][1] == 0.5 - 0.5j
    assert vectors["i(b)"][1] == 1 + 1j
    assert list(vectors["frequency"]) == [0, 5e6]


def test_read_vectors_failures(tmp_path):
    path = tmp_path / "ac.txt"
    with pytest.raises(blocks.BlockError, match="no data file"):
        blocks.read_vectors(path, ["v(a)"])
    write_vectors(path, ["frequency", "v(b)", "v(b)"], [[0, 1, 0], [5e6, 1, 1]])
    with pytest.raises(blocks.BlockError):
        blocks.read_vectors(path, ["v(a)"])
    path.write_text("frequency v(a) v(a)\n0 1 0\n5e6 x 1\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_vectors(path, ["v(a)"])
    write_vectors(path, ["frequency", "v(a)", "v(a)"], [[0, 1, 0]])
    with pytest.raises(blocks.BlockError):
        blocks.read_vectors(path, ["v(a)"])


# parameter file

def full_set():
    return {name: float(index + 1) for index, name in enumerate(blocks.PARAMETERS)}


def test_parameter_text_lists_every_name_once():
    text = blocks.parameter_text(full_set(), "test")
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert [line.split(" = ")[0] for line in lines] == blocks.PARAMETERS
    assert f"noise_v_rthz = {blocks.PARAMETERS.index('noise_v_rthz') + 1}\n" in text


@pytest.mark.parametrize("change", ["missing", "unknown", "nan"])
def test_incomplete_parameter_set_raises(change):
    values = full_set()
    if change == "missing":
        del values["cp1_f"]
    elif change == "unknown":
        values["cp3_f"] = 1.0
    else:
        values["unit3_a"] = math.nan
    with pytest.raises(blocks.BlockError):
        blocks.parameter_text(values, "test")


# the whole set, with ngspice replaced by known circuits

# gain, first pole, zero, second and third pole
AMP1 = (2e4, 3e3, 90e6, 420e6, 540e6)
AMP2 = (1.5e4, 2e3, 400e6, 180e6, 2e9)
NOISE_HIGH = [9e-11, 3e-11, 1e-11, 5e-12, 3e-12]
R1, C1, RZ1 = 37e3, 5e-12, 11.7e3
R2, C2, RZ2 = 51e3, 2e-12, 86e3


def injection_run(amp, r, c, cp_outside, cp_input):
    """Differential vectors of an injection run: 1 V between the virtual ground and the op-amp
    input, the input resistor's far end and the integrating capacitor's far end at AC ground."""
    omega = 2 * np.pi * FREQUENCY
    outside = 1 / r + 1j * omega * (c + cp_outside)
    inside = 1j * omega * cp_input
    ground = -inside / (outside + inside)
    op_input = ground + 1
    return {"out": zero_and_poles(FREQUENCY, *amp) * op_input, "in": op_input, "ground": ground,
            "through": -inside * op_input}


def write_fit(path, names, amp):
    """The fit sweep of an injection run: the op-amp's input and output, differential."""
    output, into = names[:2], names[2:]
    rows = []
    for frequency, gain in zip(FIT_FREQUENCY, zero_and_poles(FIT_FREQUENCY, *amp)):
        halves = {output[0]: gain / 2, output[1]: -gain / 2, into[0]: 0.5, into[1]: -0.5}
        rows.append([frequency] + [part for name in names for part in (halves[name].real, halves[name].imag)])
    path.write_text(" ".join(["frequency"] + [name for name in names for _ in range(2)]) + "\n"
                    + "".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in rows))


def write_run(path, names, columns):
    rows = []
    for index, frequency in enumerate(FREQUENCY):
        row = [frequency]
        for name in names:
            row += [columns[name][index].real, columns[name][index].imag]
        rows.append(row)
    write_vectors(path, ["frequency"] + [name for name in names for _ in range(2)], rows)


def halves(columns, p, n, value):
    columns[p] = value / 2
    columns[n] = -value / 2


def fake_front_end(folder):
    omega = 2 * np.pi * np.where(FREQUENCY > 0, FREQUENCY, 1)
    zero = np.zeros(FREQUENCY.size, dtype=complex)
    first = injection_run(AMP1, R1, C1, 0.1e-12, 0.3e-12)
    columns = {"i(vt1gn)": 1 / (RZ1 + 1 / (1j * omega * C1)), "i(vt2gn)": 1 / (RZ2 + 1 / (1j * omega * C2))}
    halves(columns, "v(v1p)", "v(v1n)", first["out"])
    halves(columns, "v(inp1)", "v(inn1)", first["in"])
    halves(columns, "v(vg1p)", "v(vg1n)", first["ground"])
    halves(columns, "i(vinj1p)", "i(vinj1n)", first["through"])
    for name in ("v(iinp)", "v(iinn)", "v(xrc1.zp)", "v(xrc1.zn)"):
        columns[name] = zero
    write_run(folder / "amp1_ac.txt", blocks.AMP1_VECTORS, columns)
    write_fit(folder / "amp1_fit.txt", blocks.AMP1_VECTORS[:4], AMP1)

    second = injection_run(AMP2, R2, C2, 0.02e-12, 0.1e-12)
    columns = {}
    halves(columns, "v(v2p)", "v(v2n)", second["out"])
    halves(columns, "v(inp2)", "v(inn2)", second["in"])
    halves(columns, "v(vg2p)", "v(vg2n)", second["ground"])
    halves(columns, "i(vinj2p)", "i(vinj2n)", second["through"])
    for name in ("v(v1p)", "v(v1n)", "v(xrc2.zp)", "v(xrc2.zn)"):
        columns[name] = zero
    write_run(folder / "amp2_ac.txt", blocks.AMP2_VECTORS, columns)
    write_fit(folder / "amp2_fit.txt", blocks.AMP2_VECTORS[:4], AMP2)

    # white at mid code, white and flicker at +30 uA
    frequency = np.logspace(0, 6, 61)
    (folder / "noise_mid.txt").write_text("frequency inoise_spectrum\n"
                                          + "".join(f"{f:.8e} 1e-11\n" for f in frequency))
    high = blocks.flicker_density(frequency, 1e-11, NOISE_HIGH)
    (folder / "noise_high.txt").write_text("frequency inoise_spectrum\n"
                                           + "".join(f"{f:.8e} {d:.10e}\n" for f, d in zip(frequency, high)))
    dc = {f"dc_unit{k}": 1.8e-6 + 1e-9 * k for k in range(8)}
    dc.update({f"dc_tap{k}": 0.7 + 0.0625 * k for k in range(8)})
    dc.update({"dc_termination_v": 0.02, "dc_termination_i": 2e-6, "dc_r1_v": 0.1, "dc_r1_i": 0.1 / R1,
               "dc_r2_v": 0.1, "dc_r2_i": 0.1 / R2})
    return "".join(f"{name} = {value:.10e}\n" for name, value in dc.items())


def test_measure_maps_every_figure(tmp_path, monkeypatch):
    def run(folder, name, text):
        assert name == "front_end"
        return fake_front_end(folder), 1.5

    monkeypatch.setattr(blocks, "run", run)
    values, notes, cpu, fits = blocks.measure({"header": "h", "netlist": "n", "vdd": 1.8}, tmp_path)
    assert values["termination_ohm"] == pytest.approx(10e3)
    assert (values["r1_ohm"], values["c1_f"], values["rz1_ohm"]) == pytest.approx((R1, C1, RZ1))
    assert (values["r2_ohm"], values["c2_f"], values["rz2_ohm"]) == pytest.approx((R2, C2, RZ2))
    assert values["cp1_f"] == pytest.approx(0.4e-12, rel=1e-6)
    assert values["cp2_f"] == pytest.approx(0.12e-12, rel=1e-6)
    for name, amp in (("amp1", AMP1), ("amp2", AMP2)):
        assert values[f"{name}_gain"] == pytest.approx(amp[0])
        assert values[f"{name}_gbw_hz"] == pytest.approx(amp[0] * amp[1], rel=1e-3)
        assert values[f"{name}_zero_hz"] == pytest.approx(amp[2], rel=1e-2)
        assert (values[f"{name}_pole2_hz"], values[f"{name}_pole3_hz"]) == pytest.approx(sorted(amp[3:]), rel=1e-2)
    assert values["threshold7_v"] == pytest.approx(0.4375)
    assert values["threshold3_v"] == pytest.approx(-0.0625)
    assert [values[f"unit{k}_a"] for k in range(8)] == pytest.approx([1.8e-6 + 1e-9 * k for k in range(8)])
    # the +30 uA spectrum has the more noise, and its shape is taken back
    assert fits["noise"]["code"] == "high"
    assert values["noise_v_rthz"] == pytest.approx(1e-7, rel=1e-3)
    assert [values[f"flicker{k}_v_rthz"] for k in range(5)] == pytest.approx([1e4 * x for x in NOISE_HIGH], rel=1e-2)
    assert [values[f"flicker{k}_hz"] for k in range(5)] == pytest.approx(blocks.FLICKER_HZ)
    assert values["delay_clocks"] == 0.5
    assert cpu == {"front_end": 1.5}
    assert blocks.parameter_text(values, "test").count(" = ") == len(blocks.PARAMETERS)
    assert any("ladder taps" in note for note in notes)


def test_measure_with_a_figure_missing_raises(tmp_path, monkeypatch):
    def run(folder, name, text):
        return fake_front_end(folder).replace("dc_unit5", "dc_unitx"), 1.0

    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(blocks.BlockError, match="dc_unit5"):
        blocks.measure({"header": "h", "netlist": "n", "vdd": 1.8}, tmp_path)


def test_measure_with_a_failed_search_raises(tmp_path, monkeypatch):
    def run(folder, name, text):
        if name == "front_end":
            return fake_front_end(folder), 1.0
        return "a trip point fell outside its search window of +-40 mV\n", 30.0

    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(blocks.BlockError, match="trip0_offset_mv"):
        blocks.measure({"header": "h", "netlist": "n", "vdd": 1.8}, tmp_path, trip_search=True)


def test_measure_takes_the_searched_thresholds(tmp_path, monkeypatch):
    search = "".join(f"trip{k}_offset_mv = {k - 3:.1f}\n" for k in range(8)) + "span_mv = 465.0\n"

    def run(folder, name, text):
        return (fake_front_end(folder), 1.0) if name == "front_end" else (search, 30.0)

    monkeypatch.setattr(blocks, "run", run)
    values, notes, cpu, _ = blocks.measure({"header": "h", "netlist": "n", "vdd": 1.8}, tmp_path, trip_search=True)
    assert values["threshold7_v"] == pytest.approx(0.465 + 0.004)
    assert values["threshold0_v"] == pytest.approx(-0.465 - 0.003)
    assert cpu == {"front_end": 1.0, "trip_search": 30.0}


def test_weighted_fit_passes_over_a_notch_far_past_the_crossover():
    # opamp2 at ff_hot has a notch near 300 MHz that no zero and two poles follow. Weighted by the
    # integrator's loop, the fit holds the phase near the crossover and leaves the notch.
    s = 1j * FIT_FREQUENCY
    notch = (1 + s / (350e6 * 8) + (s / 350e6) ** 2) / (1 + s / 1e9) ** 2
    response = zero_and_poles(FIT_FREQUENCY, 9e3, 3.3e3, 4e9, 120e6, 2e10) * notch
    parameters = {"termination_ohm": 10e3, "r1_ohm": 35.85e3, "r2_ohm": 51.25e3, "rz2_ohm": 86.3e3, "c2_f": 2e-12,
                  "cp2_f": 0.12e-12}
    feedback = model.feedback_factor(parameters, 2, FIT_FREQUENCY)
    plain = blocks.amplifier(FREQUENCY, two_pole(FREQUENCY, 9e3, 3.3e3, 120e6), FIT_FREQUENCY, response)
    weighted = blocks.amplifier(FREQUENCY, two_pole(FREQUENCY, 9e3, 3.3e3, 120e6), FIT_FREQUENCY, response, feedback)
    near = (FIT_FREQUENCY > 5e6) & (FIT_FREQUENCY < 30e6)

    def phase_error(fit):
        fitted = blocks.amplifier_response(FIT_FREQUENCY, fit["gain"], fit["gbw_hz"], fit["zero_hz"], fit["pole2_hz"],
                                           fit["pole3_hz"])
        return np.max(np.abs(np.angle(fitted / response, deg=True))[near])

    assert weighted["band_error_db"] > 3
    assert phase_error(weighted) < 0.5
    assert phase_error(weighted) < phase_error(plain)


def test_measure_without_the_noise_at_30ua_raises(tmp_path, monkeypatch):
    def run(folder, name, text):
        output = fake_front_end(folder)
        (folder / "noise_high.txt").unlink()
        return output, 1.0

    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(blocks.BlockError, match="noise_high"):
        blocks.measure({"header": "h", "netlist": "n", "vdd": 1.8}, tmp_path)


def test_measure_with_a_garbled_fit_sweep_raises(tmp_path, monkeypatch):
    def run(folder, name, text):
        output = fake_front_end(folder)
        lines = (folder / "amp1_fit.txt").read_text().splitlines()
        lines[7] = lines[7].replace("e", "x", 1)
        (folder / "amp1_fit.txt").write_text("\n".join(lines) + "\n")
        return output, 1.0

    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(blocks.BlockError, match="amp1_fit"):
        blocks.measure({"header": "h", "netlist": "n", "vdd": 1.8}, tmp_path)


@pytest.mark.parametrize("output, figure", [
    ("pm_deg = 64.6\nloop_crossover_mhz = 55.9\n", 64.6),
    ("loop crossing not unique or phase not lagging, no pm_deg\nloop_crossover_mhz = 55.9\n", None),
    ("pm_deg = 64.6\n", None),
])
def test_transistor_phase_margin_reads_the_loop_deck(output, figure, tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run", lambda folder, name, text: (output, 5.0))
    if figure is None:
        with pytest.raises(blocks.BlockError):
            blocks.transistor_phase_margin({"header": "h", "netlist": "n"}, tmp_path)
    else:
        assert blocks.transistor_phase_margin({"header": "h", "netlist": "n"}, tmp_path) == (64.6, 55.9e6, 5.0)


def test_loop_deck_stops_before_the_common_mode_loop():
    text = blocks.opamp1_loop_deck({"header": "h.spice", "netlist": "n.spice"})
    assert "pm_deg" in text and "cmfc" not in text
    assert text.rstrip().endswith(".endc\n.end")
    assert text.count(".control") == 1
