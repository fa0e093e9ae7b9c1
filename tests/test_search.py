import numpy as np
import pytest

from meas.fit import Tone
from trim.search import FULL_SCALE, MOST_TRANSIENTS, Search, TrimError, apparent_capacitance, motional_correction
from trim.tester import TRIM_FREQUENCY

UNIT = 46e-15
FIXED = 3.6e-12


class Array:
    """Output tone of an ideal array at a code, as a residual capacitance times a gain.

    motional is the capacitance that the sensor's motional branch adds at the measuring frequency.
    """

    def __init__(self, c0, noise=0.0, gain=1e9, motional=0.0):
        self.c0, self.noise, self.gain, self.motional, self.calls = c0, noise, gain, motional, []

    def reference(self):
        return Tone((self.c0 + self.motional) * self.gain, 0.3, 0.9, self.noise)

    def measure(self, code):
        self.calls.append(code)
        residual = (self.c0 + self.motional - FIXED - code * UNIT) * self.gain
        return Tone(abs(residual), 0.3 if residual >= 0 else 0.3 + np.pi, 0.9, self.noise)


@pytest.mark.parametrize("position, expected", [(17.3, 17), (17.7, 18), (40.2, 40), (40.8, 41), (1.4, 1), (61.6, 62)])
def test_minimum_is_found_from_either_side(position, expected):
    array = Array(FIXED + position * UNIT)
    search = Search(array.reference, array.measure)
    assert search.run() == expected
    assert search.transients <= MOST_TRANSIENTS


def test_neighbours_are_measured_on_both_sides():
    array = Array(FIXED + 22.6 * UNIT)
    search = Search(array.reference, array.measure)
    best = search.run()
    assert best == 23
    assert {22, 23, 24} <= set(search.tones)
    assert search.tones[22].amplitude != search.tones[24].amplitude


@pytest.mark.parametrize("position", [-3.0, 0.2, 62.9, 70.0])
def test_out_of_range_fails(position):
    array = Array(FIXED + position * UNIT)
    with pytest.raises(TrimError, match="out of range"):
        Search(array.reference, array.measure).run()


def test_dead_output_fails():
    dead = Tone(0.0, 0.0, 0.9, 0.0)
    with pytest.raises(TrimError, match="missing waveform"):
        Search(lambda: dead, lambda code: dead).run()


def test_noisy_reference_fails():
    array = Array(FIXED + 30 * UNIT, noise=0.02 * 5e-12 * 1e9)
    with pytest.raises(TrimError, match="missing waveform"):
        Search(array.reference, array.measure).run()


def test_flat_minimum_fails():
    def measure(code):
        return Tone(1e-3, 0.3 if code < 30 else 0.3 + np.pi, 0.9, 0.0)

    with pytest.raises(TrimError, match="no strict minimum"):
        Search(lambda: Tone(5e-3, 0.3, 0.9, 0.0), measure).run()


def test_swapped_sign_is_caught():
    array = Array(FIXED + 20.2 * UNIT)

    def swapped(code):
        tone = array.measure(code)
        return Tone(tone.amplitude, tone.phase + np.pi, tone.offset, tone.residual)

    with pytest.raises(TrimError):
        Search(array.reference, swapped).run()


# MOTIONAL BRANCH AT THE TRIM FREQUENCY

def motional_admittance(frequency, f0, rm=300.0, cm=20e-15):
    omega = 2 * np.pi * frequency
    lm = 1 / ((2 * np.pi * f0) ** 2 * cm)
    return 1 / (rm + 1j * omega * lm + 1 / (1j * omega * cm))


def test_apparent_capacitance_of_the_motional_branch():
    assert apparent_capacitance(TRIM_FREQUENCY) == pytest.approx(-28.99e-15, rel=1e-3)
    for f0 in (9.7e6, 10e6, 10.3e6):
        admittance = motional_admittance(TRIM_FREQUENCY, f0)
        assert apparent_capacitance(TRIM_FREQUENCY, f0=f0) == pytest.approx(
            admittance.imag / (2 * np.pi * TRIM_FREQUENCY), rel=1e-4)
    assert apparent_capacitance(TRIM_FREQUENCY, f0=9.7e6) == pytest.approx(-25.12e-15, rel=1e-3)
    assert apparent_capacitance(TRIM_FREQUENCY, f0=10.3e6) == pytest.approx(-33.73e-15, rel=1e-3)


def best_at_check(c0):
    """Code with the least residual at the check, where the motional branch is open."""
    return min(range(FULL_SCALE + 1), key=lambda code: abs(c0 - FIXED - code * UNIT))


# At 13 MHz the branch reads 0.55 to 0.73 LSB below C0, so from 17.7 and 40.75 LSB the plain
# search lands one code short. From 18.3 and 45.3 LSB both agree, and a doubled shift goes one over.
@pytest.mark.parametrize("f0", [9.7e6, 10e6, 10.3e6])
@pytest.mark.parametrize("position, uncorrected", [(17.7, 17), (40.75, 40), (18.3, 18), (45.3, 45)])
def test_correction_picks_the_best_code_at_the_check(f0, position, uncorrected):
    c0 = FIXED + position * UNIT
    array = Array(c0, motional=apparent_capacitance(TRIM_FREQUENCY, f0=f0))
    assert Search(array.reference, array.measure).run() == uncorrected

    search = Search(array.reference, array.measure, motional_correction(TRIM_FREQUENCY))
    assert search.run() == best_at_check(c0) == round(position)
    assert search.transients <= MOST_TRANSIENTS


def test_correction_keeps_the_range_guard():
    for position in (0.2, 62.9):
        c0 = FIXED + position * UNIT
        array = Array(c0, motional=apparent_capacitance(TRIM_FREQUENCY))
        with pytest.raises(TrimError, match=f"code {round(position)} is out of range"):
            Search(array.reference, array.measure, motional_correction(TRIM_FREQUENCY)).run()


def test_correction_refuses_a_c0_beside_the_motional_branch():
    with pytest.raises(TrimError, match="too small"):
        motional_correction(TRIM_FREQUENCY, c0=20e-15)
    assert motional_correction(TRIM_FREQUENCY) == pytest.approx(28.99e-15 / (5e-12 - 28.99e-15), rel=1e-3)
