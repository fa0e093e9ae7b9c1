from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError
from model import characterize, fit

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(4, np.log10(30e6), 141)
BAND = (1e6, 30e6)


def write_table(path, frequency, columns):
    names = list(columns)
    rows = [" frequency " + " ".join(f"{name}_re {name}_im" for name in names)]
    for index, value in enumerate(frequency):
        parts = [f"{value:.10e}"]
        for name in names:
            parts += [f"{columns[name][index].real:.12e}", f"{columns[name][index].imag:.12e}"]
        rows.append(" " + " ".join(parts))
    path.write_text("\n".join(rows) + "\n")


# SMALL-SIGNAL FITS

def test_single_pole_recovers_gain_and_pole():
    response = fit.single_pole(FREQUENCY, 0.98, 150e6)
    result = fit.fit_single_pole("conveyor_gain", FREQUENCY, response, BAND)
    assert result.values["gain"] == pytest.approx(0.98, rel=1e-6)
    assert result.values["pole_hz"] == pytest.approx(150e6, rel=1e-4)
    assert result.rms_magnitude < 1e-6 and result.rms_phase_deg < 1e-4


def test_single_pole_sees_a_factor_of_two_and_a_swapped_sign():
    response = fit.single_pole(FREQUENCY, 0.98, 150e6)
    double = fit.fit_single_pole("double", FREQUENCY, 2 * response, BAND)
    inverted = fit.fit_single_pole("inverted", FREQUENCY, -response, BAND)
    assert double.values["gain"] == pytest.approx(1.96, rel=1e-6)
    assert inverted.values["gain"] == pytest.approx(-0.98, rel=1e-6)
    assert inverted.values["pole_hz"] == pytest.approx(150e6, rel=1e-4)


def test_pole_beyond_the_band_stops_at_the_ceiling():
    result = fit.fit_single_pole("flat", FREQUENCY, np.full(FREQUENCY.shape, 0.98 + 0j), BAND)
    assert result.values["pole_hz"] == pytest.approx(fit.POLE_CEILING_HZ, rel=0.05)
    assert result.rms_magnitude < 2e-3


def test_two_poles_recover_transimpedance():
    response = fit.two_poles(FREQUENCY, 2020.0, 300e6, 900e6)
    result = fit.fit_two_poles("tia", FREQUENCY, response, BAND)
    assert result.values["gain"] == pytest.approx(2020.0, rel=1e-5)
    assert result.values["pole1_hz"] == pytest.approx(300e6, rel=2e-3)
    assert result.values["pole2_hz"] == pytest.approx(900e6, rel=2e-2)
    assert fit.fit_two_poles("tia", FREQUENCY, -response, BAND).values["gain"] == pytest.approx(-2020.0, rel=1e-5)


def test_band_pass_recovers_the_follower():
    response = fit.band_pass(FREQUENCY, 0.83, 400e6, 720e3)
    result = fit.fit_band_pass("driver_p_gain", FREQUENCY, response, (1e5, 30e6))
    assert result.values["gain"] == pytest.approx(0.83, rel=1e-5)
    assert result.values["highpass_hz"] == pytest.approx(720e3, rel=1e-4)
    assert result.values["pole_hz"] == pytest.approx(400e6, rel=1e-2)
    assert fit.fit_band_pass("double", FREQUENCY, 2 * response, (1e5, 30e6)).values["gain"] == pytest.approx(1.66, rel=1e-5)


def test_inverted_follower_fails():
    response = fit.band_pass(FREQUENCY, 0.83, 400e6, 720e3)
    with pytest.raises(MeasureError, match="not positive"):
        fit.fit_band_pass("driver_p_gain", FREQUENCY, -response, (1e5, 30e6))


def test_series_rl_and_rc():
    impedance = fit.series_rl(FREQUENCY, 20.5, 99e-9)
    result = fit.fit_series_rl("driver_p_zout", FREQUENCY, impedance, (7e6, 15e6))
    assert result.values["r"] == pytest.approx(20.5, rel=1e-6)
    assert result.values["l"] == pytest.approx(99e-9, rel=1e-6)
    assert fit.fit_series_rl("double", FREQUENCY, 2 * impedance, (7e6, 15e6)).values["r"] == pytest.approx(41.0, rel=1e-6)
    admittance = fit.series_rc_admittance(FREQUENCY, 10.5, 5.35e-12)
    result = fit.fit_series_rc("array_30", FREQUENCY, admittance, BAND)
    assert result.values["c"] == pytest.approx(5.35e-12, rel=1e-6)
    assert result.values["r"] == pytest.approx(10.5, rel=1e-4)


def test_array_with_a_small_lead_keeps_its_resistance_at_zero():
    admittance = fit.series_rc_admittance(FREQUENCY, -0.8, 3.84e-12)
    result = fit.fit_series_rc("array_0", FREQUENCY, admittance, BAND)
    assert result.values["r"] == 0.0
    assert result.values["c"] == pytest.approx(3.84e-12, rel=1e-3)


def test_array_with_a_parallel_leak_is_a_poor_fit():
    admittance = fit.series_rc_admittance(FREQUENCY, 10.5, 5.35e-12) + 25e-6
    with pytest.raises(MeasureError, match="poor fit"):
        fit.fit_series_rc("array_30", FREQUENCY, admittance, BAND)


def test_dummy_recovers_what_the_conveyor_does_not_see():
    s = 2j * np.pi * FREQUENCY
    through = 0.92 * np.exp(-0.05j) * fit.series_rc_admittance(FREQUENCY, 0.0, 4.99e-12)
    seen = through - (-4.8e-7 + s * 75e-15)
    result = fit.fit_dummy("dummy_30", FREQUENCY, seen, through, (8e6, 14e6))
    assert result.values["c"] == pytest.approx(75e-15, rel=1e-6)
    assert result.values["g"] == pytest.approx(-4.8e-7, rel=1e-5)

    doubled = fit.fit_dummy("dummy_30", FREQUENCY, through - 2 * (through - seen), through, (8e6, 14e6))
    assert doubled.values["c"] == pytest.approx(150e-15, rel=1e-6)
    added = fit.fit_dummy("dummy_30", FREQUENCY, through + (through - seen), through, (8e6, 14e6))
    assert added.values["c"] == pytest.approx(-75e-15, rel=1e-6)
    assert added.values["g"] == pytest.approx(4.8e-7, rel=1e-5)


def test_dummy_with_a_resonance_left_in_is_a_poor_fit():
    s = 2j * np.pi * FREQUENCY
    through = fit.series_rc_admittance(FREQUENCY, 0.0, 4.99e-12)
    resonant = 1 / (300 + s * 100e-6 + 1 / (s * 2.53e-12))
    with pytest.raises(MeasureError, match="poor fit"):
        fit.fit_dummy("dummy_30", FREQUENCY, through - resonant, through, (8e6, 14e6))


def test_dummy_share_of_the_wrong_shape_is_a_poor_fit():
    # A share with its own pole at 11 MHz moves seen by about 1 %, which the fit on seen alone
    # would pass.
    s = 2j * np.pi * FREQUENCY
    through = fit.series_rc_admittance(FREQUENCY, 0.0, 4.99e-12)
    share = s * 75e-15 / (1 + s / (2 * np.pi * 11e6))
    with pytest.raises(MeasureError, match="poor fit, dummy_30 share"):
        fit.fit_dummy("dummy_30", FREQUENCY, through - share, through, (8e6, 14e6))


def test_dummy_on_another_sweep_fails():
    through = fit.series_rc_admittance(FREQUENCY, 0.0, 4.99e-12)
    with pytest.raises(MeasureError, match="differ in length"):
        fit.fit_dummy("dummy_30", FREQUENCY, 0.99 * through, through[:-1], (8e6, 14e6))


def test_resonant_response_is_a_poor_fit():
    s = 2j * np.pi * FREQUENCY
    resonance = 2 * np.pi * 20e6
    response = 2000 * resonance ** 2 / (s ** 2 + s * resonance / 3 + resonance ** 2)
    with pytest.raises(MeasureError, match="poor fit"):
        fit.fit_single_pole("tia", FREQUENCY, response, BAND)


def test_unequal_inputs_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        fit.fit_single_pole("tia", FREQUENCY, fit.single_pole(FREQUENCY[:-1], 1.0, 1e8), BAND)
    with pytest.raises(MeasureError, match="does not cover"):
        fit.fit_single_pole("tia", FREQUENCY[FREQUENCY > 2e6], fit.single_pole(FREQUENCY[FREQUENCY > 2e6], 1.0, 1e8), BAND)
    with pytest.raises(MeasureError, match="not finite"):
        response = fit.single_pole(FREQUENCY, 1.0, 1e8)
        response[100] = np.nan
        fit.fit_single_pole("tia", FREQUENCY, response, BAND)
    with pytest.raises(MeasureError, match="rising"):
        fit.fit_single_pole("tia", FREQUENCY[::-1], fit.single_pole(FREQUENCY, 1.0, 1e8), BAND)


def test_driver_runs_on_different_sweeps_fail(tmp_path):
    impedance = fit.series_rl(FREQUENCY, 20.0, 1e-7)
    write_table(tmp_path / "driver_p_zout.txt", FREQUENCY, {"v": impedance, "i": -np.ones_like(impedance)})
    shifted = FREQUENCY * 1.01
    ones = np.ones(shifted.shape, dtype=complex)
    write_table(tmp_path / "driver_p_gain.txt", shifted, {"e": ones, "v": 0.8 * ones, "i": 0 * ones})
    with pytest.raises(MeasureError, match="different sweeps"):
        characterize.driver_fits(tmp_path, "p")


def test_driver_open_circuit_gain_through_its_own_impedance(tmp_path):
    impedance = fit.series_rl(FREQUENCY, 20.0, 1e-7)
    open_circuit = fit.band_pass(FREQUENCY, 0.83, 500e6, 700e3)
    load = 300.0 + 1 / (2j * np.pi * FREQUENCY * 5e-12)
    current = open_circuit / (impedance + load)
    write_table(tmp_path / "driver_n_zout.txt", FREQUENCY, {"v": impedance, "i": -np.ones_like(impedance)})
    write_table(tmp_path / "driver_n_gain.txt", FREQUENCY,
                {"e": -np.ones_like(impedance), "v": -current * load, "i": -current})
    gain, zout = characterize.driver_fits(tmp_path, "n")
    assert gain.values["gain"] == pytest.approx(0.83, rel=1e-4)
    assert zout.values["r"] == pytest.approx(20.0, rel=1e-6)


# SIMULATION OUTPUT

def test_missing_array_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        characterize.array_fit(tmp_path, 5)


def test_garbled_array_run_fails(tmp_path):
    (tmp_path / "array_0.txt").write_text((CASES / "garbled_array.txt").read_text())
    with pytest.raises(MeasureError, match="not a number"):
        characterize.array_fit(tmp_path, 0)


def test_conveyor_run_without_the_tia_output_fails(tmp_path):
    (tmp_path / "conveyor.txt").write_text((CASES / "conveyor_without_tia.txt").read_text())
    nominal = fit.Fit("array_30", {"r": 10.0, "c": 5.35e-12}, 0, 0, 0, 0, BAND)
    with pytest.raises(MeasureError, match="no column vo_re"):
        characterize.conveyor_fits(tmp_path, nominal, 1.6e-12, 0.6e-12)


def conveyor_run():
    """A test current into A split over a known conveyor, sensor path, array and A's capacitance."""
    frequency = np.logspace(6, np.log10(30e6), 60)
    s = 2j * np.pi * frequency
    conveyor = fit.series_rl(frequency, 27.5, 190e-9)
    array = fit.series_rc_admittance(frequency, 10.0, 5.35e-12)
    sensor = 1 / 300 + s * 5e-12
    cin = 2.4e-12
    voltage = 1 / (1 / conveyor + array + sensor + s * cin)
    gain = fit.single_pole(frequency, 0.98, 300e6)
    into_conveyor = voltage / conveyor
    return frequency, voltage, -sensor * voltage, gain * into_conveyor, array, cin


def test_conveyor_fits_recover_impedance_gain_and_transimpedance(tmp_path):
    frequency, voltage, sensor_current, differential, _, cin = conveyor_run()
    tia = fit.two_poles(frequency, 2020.0, 400e6, 450e6)
    write_table(tmp_path / "conveyor.txt", frequency,
                {"va": voltage, "vn": 0 * voltage, "is": sensor_current, "ip": differential / 2,
                 "in": -differential / 2, "vo": tia * differential})
    nominal = fit.Fit("array_30", {"r": 10.0, "c": 5.35e-12}, 0, 0, 0, 0, BAND)
    zin, gain, transimpedance, total, _ = characterize.conveyor_fits(tmp_path, nominal, 1.6e-12, 0.8e-12)
    assert total == pytest.approx(cin)
    assert zin.values["r"] == pytest.approx(27.5, rel=1e-5)
    assert zin.values["l"] == pytest.approx(190e-9, rel=1e-5)
    assert gain.values["gain"] == pytest.approx(0.98, rel=1e-5)
    assert gain.values["pole_hz"] == pytest.approx(300e6, rel=1e-3)
    assert transimpedance.values["gain"] == pytest.approx(2020.0, rel=1e-5)


# ARRAY'S DRIVEN SIDE AND DUMMY INPUT
# A stand-in core: each bit's branch to A, its bottom plate's load on drive_n with the plates of
# bits 0 and 1 and of bits 4 and 5 coupled, and B's share of drive_n and of each set bit.

TONE = np.logspace(6, np.log10(30e6), 60)
FIXED, UNIT = 3.6e-12, 46e-15
BOTTOM_FIXED, BOTTOM_UNIT, SWITCH = 0.9e-12, 9e-15, 2000
COUPLED = {(0, 1): 34e-15, (4, 5): 170e-15}
DUMMY_FIXED, DUMMY_UNIT, DUMMY_G = 38e-15, 1.1e-15, -2e-8


def stand_in_core(code):
    """Array, bottom load and dummy admittances; each bit's plates switch through their own device."""
    s = 2j * np.pi * TONE
    bottom = fit.series_rc_admittance(TONE, 400.0, BOTTOM_FIXED)
    for bit in range(6):
        if code >> bit & 1:
            bottom = bottom + fit.series_rc_admittance(TONE, SWITCH / (1 << bit), (1 << bit) * BOTTOM_UNIT)
    for (first, second), capacitance in COUPLED.items():
        if (code >> first & 1) != (code >> second & 1):
            bottom = bottom + s * capacitance
    array = fit.series_rc_admittance(TONE, 0.0, FIXED + code * UNIT)
    dummy = DUMMY_G * (1 + code / 63) + s * (DUMMY_FIXED + code * DUMMY_UNIT)
    return array, bottom, dummy


def write_core_runs(folder, share, chain_gain, codes):
    """The block deck's array runs of the stand-in core, drive_n at -1 V as the ammeter drives it."""
    vn = -np.ones(TONE.shape, dtype=complex)
    for code in codes:
        array, bottom, dummy = stand_in_core(code)
        write_table(folder / f"array_{code}.txt", TONE,
                    {"vn": vn, "va": 0 * vn, "ia": array * vn, "in": (array + bottom) * vn})
        write_table(folder / f"array_free_{code}.txt", TONE,
                    {"vn": vn, "vo": chain_gain * (share * array - dummy) * vn})
    return (TONE, share * np.ones(TONE.shape, dtype=complex), chain_gain * np.ones(TONE.shape, dtype=complex))


@pytest.mark.parametrize("code", [3, 30, 48, 63])
def test_bottom_load_takes_out_the_plates_that_move_together(tmp_path, code):
    write_core_runs(tmp_path, 0.92, 2000.0, characterize.MEASURED_CODES)
    result = characterize.bottom_fit(tmp_path, code, COUPLED)
    _, bottom, _ = stand_in_core(code)
    expected = fit.fit_series_rc("expected", TONE, bottom, characterize.TONE_BAND)
    assert result.values["c"] == pytest.approx(expected.values["c"], rel=1e-6)
    assert result.values["r"] == pytest.approx(expected.values["r"], rel=1e-5)
    if code & 3 == 3:
        summed = characterize.bottom_fit(tmp_path, code, {})
        assert summed.values["c"] == pytest.approx(expected.values["c"] + 2 * 34e-15, rel=0.02)


@pytest.mark.parametrize("share, chain_gain", [(0.92, 2000.0), (0.99, -2000.0), (0.99 * np.exp(0.1j), 4000.0)])
def test_dummy_fit_refers_b_to_the_conveyor_input(tmp_path, share, chain_gain):
    chain = write_core_runs(tmp_path, share, chain_gain, characterize.MEASURED_CODES)
    array = fit.Fit("array_30", {"r": 0.0, "c": FIXED + 30 * UNIT}, 0, 0, 0, 0, BAND)
    result = characterize.dummy_fit(tmp_path, 30, array, chain)
    assert result.values["c"] == pytest.approx(DUMMY_FIXED + 30 * DUMMY_UNIT, rel=1e-6)
    assert result.values["g"] == pytest.approx(DUMMY_G * (1 + 30 / 63), rel=1e-4)


def test_dummy_fit_without_the_free_run_fails(tmp_path):
    chain = write_core_runs(tmp_path, 0.92, 2000.0, characterize.MEASURED_CODES)
    (tmp_path / "array_free_16.txt").unlink()
    array = fit.Fit("array_30", {"r": 0.0, "c": FIXED + 30 * UNIT}, 0, 0, 0, 0, BAND)
    with pytest.raises(MeasureError, match="no such waveform file"):
        characterize.dummy_fit(tmp_path, 30, array, chain)


def test_dummy_fit_on_another_sweep_than_the_conveyor_fails(tmp_path):
    frequency, share, gain = write_core_runs(tmp_path, 0.92, 2000.0, characterize.MEASURED_CODES)
    array = fit.Fit("array_30", {"r": 0.0, "c": FIXED + 30 * UNIT}, 0, 0, 0, 0, BAND)
    with pytest.raises(MeasureError, match="different sweeps"):
        characterize.dummy_fit(tmp_path, 30, array, (frequency * 1.01, share, gain))
    with pytest.raises(MeasureError, match="different sweeps"):
        characterize.dummy_fit(tmp_path, 30, array, (frequency[:-1], share[:-1], gain[:-1]))


def write_path_runs(folder, frequency, drive_gain, drive_n_gain, cross, paths):
    """The excitation path runs of a circuit whose output is known from DRIVE, drive_n and each source.

    Each follower puts cross of its output on the other node, and paths holds the output per volt
    that each excitation adds past both nodes.
    """
    ones = np.ones(frequency.shape, dtype=complex)
    zero, cross = 0 * ones, cross * ones
    nodes = {"vexc_p": (0.81 * ones, 0.81 * cross, ones, zero), "vexc_n": (-0.81 * cross, -0.81 * ones, zero, -ones),
             "vfollower_p": (ones, cross, zero, zero), "vfollower_n": (cross, ones, zero, zero)}
    for source, (drive, drive_n, ep, en) in nodes.items():
        output = drive_gain * drive + drive_n_gain * drive_n + paths["p"] * ep + paths["n"] * en
        write_table(folder / f"path_{source}.txt", frequency,
                    {"ep": ep, "en": en, "vd": drive, "vn": drive_n, "vo": output})


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_excitation_paths_are_what_passes_both_nodes(tmp_path, sign):
    s = 2j * np.pi * TONE
    chain_gain = 1990.0
    paths = {"p": sign * chain_gain * (-4.9e-7 + s * 1.6e-15), "n": chain_gain * (-3.1e-7 + s * 1.4e-15)}
    write_path_runs(tmp_path, TONE, chain_gain * s * 5e-12, -chain_gain * s * 4.92e-12, 0.012 * np.exp(-0.29j), paths)
    chain = (TONE, 0.99 * np.ones(TONE.shape, dtype=complex), chain_gain * np.ones(TONE.shape, dtype=complex))
    from_p = characterize.excitation_fit(tmp_path, "p", chain)
    assert from_p.values["c"] == pytest.approx(sign * 1.6e-15, rel=1e-6)
    assert from_p.values["g"] == pytest.approx(sign * -4.9e-7, rel=1e-6)
    # EXC_N's source sits at -1 V in its run, and the path is per volt of the source.
    from_n = characterize.excitation_fit(tmp_path, "n", chain)
    assert from_n.values["c"] == pytest.approx(1.4e-15, rel=1e-6)
    assert from_n.values["g"] == pytest.approx(-3.1e-7, rel=1e-6)


def test_excitation_paths_without_a_driven_node_run_fail(tmp_path):
    s = 2j * np.pi * TONE
    zero = 0 * s
    write_path_runs(tmp_path, TONE, s * 1e-8, -s * 1e-8, 0.01, {"p": zero, "n": zero})
    chain = (TONE, np.ones(TONE.shape, dtype=complex), 2000 * np.ones(TONE.shape, dtype=complex))
    (tmp_path / "path_vfollower_n.txt").unlink()
    with pytest.raises(MeasureError, match="no such waveform file"):
        characterize.excitation_fit(tmp_path, "p", chain)
    write_path_runs(tmp_path, TONE, s * 1e-8, -s * 1e-8, 1.0, {"p": zero, "n": zero})
    with pytest.raises(MeasureError, match="did not move apart"):
        characterize.excitation_fit(tmp_path, "p", chain)


def test_excitation_path_that_swamps_the_main_one_is_a_poor_fit():
    s = 2j * np.pi * FREQUENCY
    main = s * 5e-12
    resonant = 1 / (300 + s * 100e-6 + 1 / (s * 2.53e-12))
    with pytest.raises(MeasureError, match="poor fit"):
        fit.fit_excitation("excitation_p", FREQUENCY, resonant, main, (8e6, 14e6))
    # A path of 0.2 % with its own pole would pass on the sum alone.
    with pytest.raises(MeasureError, match="poor fit, excitation_p alone"):
        fit.fit_excitation("excitation_p", FREQUENCY, s * 10e-15 / (1 + s / (2 * np.pi * 11e6)), main, (8e6, 14e6))
    small = fit.fit_excitation("excitation_p", FREQUENCY, 2 * (-4.9e-7 + s * 1.6e-15), main, (8e6, 14e6))
    assert small.values["g"] == pytest.approx(-9.8e-7, rel=1e-6)


def test_bottom_coupling_of_a_core():
    coupling = characterize.bottom_coupling(CASES / "core_netlist.spice")
    assert coupling == {(0, 1): pytest.approx(3.4e-14), (4, 5): pytest.approx(1.7e-13 + 1e-15)}


def test_wiring_capacitance_of_a_core():
    assert characterize.wiring_capacitance(CASES / "core_netlist.spice") == pytest.approx(6e-13)


def test_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt soarelle_tia a b\nC1 a b 1p\n.ends\n")
    with pytest.raises(MeasureError, match="no soarelle_core"):
        characterize.wiring_capacitance(path)


# TRANSISTOR REFERENCE

def reference_run(path, transimpedance=1990.0, delay=0.35e-6, tau=60e-9, sign=1.0, stop=5e-6, burst=None,
                  kick=None):
    frequency = characterize.REFERENCE_FREQUENCY
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    enable = characterize.ENABLE_TIME
    current = 117e-6 * np.cos(2 * np.pi * frequency * time) + 10e-6
    share = fit.wake_envelope(time - enable, delay, tau)
    if burst is not None:
        at, size = burst
        share = share + np.where(np.abs(time - enable - at) < 0.05e-6, size, 0.0)
    output = sign * transimpedance * share * 117e-6 * np.cos(2 * np.pi * frequency * time - 0.08)
    if kick is not None:
        # a differential offset that swings by `size` final amplitudes and back, over `width`
        at, size, width = kick
        output = output + size * transimpedance * 117e-6 * np.exp(-((time - enable - at) / width) ** 2)
    common = 0.9 + 0.0 * time
    rows = [" time en outp outn irm"]
    rows += [f" {t:.10e} {1.8 if t >= enable else 0.0:.4f} {c + o / 2:.10e} {c - o / 2:.10e} {i:.10e}"
             for t, c, o, i in zip(time, common, output, current)]
    path.write_text("\n".join(rows) + "\n")


def test_reference_figures_of_a_known_run(tmp_path):
    reference_run(tmp_path / "reference.txt")
    figures = characterize.reference_figures(tmp_path)
    assert figures["tz_ohm"] == pytest.approx(1990.0 * np.cos(0.08), rel=1e-4)
    assert figures["vocm_v"] == pytest.approx(0.9, abs=1e-9)
    assert figures["wake"].values["delay_s"] == pytest.approx(0.35e-6, rel=0.05)
    assert figures["wake"].values["tau_s"] == pytest.approx(60e-9, rel=0.15)


def test_burst_before_the_wake_is_left_out(tmp_path):
    # two periods of 15 % well before the rise, then quiet, as ff_cold showed
    reference_run(tmp_path / "reference.txt", delay=0.6e-6, burst=(0.3e-6, 0.15))
    wake = characterize.reference_figures(tmp_path)["wake"]
    assert wake.values["delay_s"] == pytest.approx(0.6e-6, rel=0.05)
    assert wake.values["tau_s"] == pytest.approx(60e-9, rel=0.15)


def test_periods_above_the_final_amplitude_beside_a_kick_are_capped(tmp_path):
    # a fast wake with an offset kick of 1.9 final amplitudes just after it, as ff_cold showed; the
    # calm periods beside the kick read up to 1.11 of the final amplitude
    reference_run(tmp_path / "reference.txt", delay=0.3e-6, tau=20e-9, kick=(0.45e-6, 1.9, 0.08e-6))
    wake = characterize.reference_figures(tmp_path)["wake"]
    assert wake.values["delay_s"] == pytest.approx(0.3e-6, rel=0.05)
    assert wake.values["tau_s"] < 60e-9


def test_reference_sees_a_factor_of_two_and_a_swapped_sign(tmp_path):
    reference_run(tmp_path / "reference.txt", transimpedance=3980.0)
    assert characterize.reference_figures(tmp_path)["tz_ohm"] == pytest.approx(3980.0 * np.cos(0.08), rel=1e-4)
    reference_run(tmp_path / "reference.txt", sign=-1.0)
    assert characterize.reference_figures(tmp_path)["tz_ohm"] == pytest.approx(-1990.0 * np.cos(0.08), rel=1e-4)


def test_short_reference_run_fails(tmp_path):
    reference_run(tmp_path / "reference.txt", stop=4e-6)
    with pytest.raises(MeasureError, match="ends at"):
        characterize.reference_figures(tmp_path)


def test_wake_fit_recovers_delay_and_time_constant():
    time = np.linspace(0.05e-6, 2.95e-6, 30)
    result = fit.fit_wake("wake", time, fit.window_mean(time, 0.4e-6, 0.3e-6, 0.1e-6), 0.1e-6)
    assert result.values["delay_s"] == pytest.approx(0.4e-6, rel=1e-4)
    assert result.values["tau_s"] == pytest.approx(0.3e-6, rel=1e-4)


def test_output_that_never_wakes_fails():
    time = np.linspace(0.05e-6, 2.95e-6, 30)
    with pytest.raises(MeasureError, match="does not rise"):
        fit.fit_wake("wake", time, 0.01 * np.ones_like(time), 0.1e-6)


# PARAMETER FILE

def test_parameter_file_holds_every_name_once(tmp_path):
    values = {name: 1.0 + index for index, name in enumerate(characterize.PARAMETERS)}
    path = tmp_path / "parameters.txt"
    characterize.write_parameters(path, values, "tt")
    pairs = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [name for name, _ in pairs] == list(characterize.PARAMETERS)
    assert len(set(characterize.PARAMETERS)) == len(characterize.PARAMETERS) == 149 + 4 * 64 + 4
    assert float(dict(pairs)["array_c_63"]) == values["array_c_63"]


def test_parameter_set_with_a_missing_or_unknown_name_fails(tmp_path):
    values = {name: 1.0 for name in characterize.PARAMETERS}
    del values["tia_pole2_hz"]
    with pytest.raises(MeasureError, match="tia_pole2_hz"):
        characterize.write_parameters(tmp_path / "parameters.txt", values, "tt")
    values["tia_pole2_hz"] = 1.0
    values["tia_pole3_hz"] = 1.0
    with pytest.raises(MeasureError, match="tia_pole3_hz"):
        characterize.write_parameters(tmp_path / "parameters.txt", values, "tt")
