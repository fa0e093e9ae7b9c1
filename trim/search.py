"""Successive approximation of the trim code on the sign of the in-phase residual."""

import numpy as np

BITS = 6
FULL_SCALE = (1 << BITS) - 1
MOST_TRANSIENTS = 10
SIGNAL_OVER_RESIDUAL = 100

# NOMINAL SENSOR
MOTIONAL_C = 20e-15
RESONANCE = 10e6
NOMINAL_C0 = 5e-12


class TrimError(Exception):
    """The search cannot give a code that it can stand behind."""


def apparent_capacitance(frequency, cm=MOTIONAL_C, f0=RESONANCE):
    """Capacitance that the motional branch shows away from its resonance, with Rm neglected."""
    return -cm / ((frequency / f0) ** 2 - 1)


def motional_correction(frequency, c0=NOMINAL_C0):
    """Shift of the in-phase residual that takes out the motional branch, over the reference amplitude.

    The reference and the motional current both flow from DRIVE through the conveyor and the TIA,
    so their ratio is (C0 + Ca) to Ca whatever the gain. The residual's step over one code would
    need the unit's value, which moves by 15 % over the cap corners. A tester knows only the
    nominal C0, which leaves the shift 7 fF (0.15 LSB) off at C0 3.75 or 6.25 pF. A resonance at
    9.7 or 10.3 MHz leaves another 3.9 fF too much or 4.7 fF too little at 13 MHz.
    """
    motional = apparent_capacitance(frequency)
    if not c0 > 10 * abs(motional):
        raise TrimError(f"C0 of {c0:.3g} F is too small beside the motional branch's {motional:.3g} F")
    return -motional / (c0 + motional)


class Search:
    """Trim search over a measurement that returns the output tone at a code.

    reference() is the output with only EXC_P driven; measure(code) the output with both phases
    at that code. A residual in phase with the reference means too little compensation.
    correction is added to every residual in phase with the reference, as a fraction of the
    reference's amplitude.
    """

    def __init__(self, reference, measure, correction=0.0):
        self._reference, self._measure, self.correction = reference, measure, correction
        self.reference = None
        self.transients = 0
        self.tones = {}

    def _count(self):
        self.transients += 1
        if self.transients > MOST_TRANSIENTS:
            raise TrimError(f"the search needs more than {MOST_TRANSIENTS} transients")

    def tone(self, code):
        if code not in self.tones:
            self._count()
            self.tones[code] = self._measure(code)
        return self.tones[code]

    def residual(self, code):
        """Corrected residual at a code as a phasor in the reference's frame, in phase as real part."""
        tone = self.tone(code)
        return tone.phasor * np.exp(-1j * self.reference.phase) + self.correction * self.reference.amplitude

    def run(self):
        self._count()
        self.reference = reference = self._reference()
        if not reference.amplitude > SIGNAL_OVER_RESIDUAL * reference.residual:
            raise TrimError(f"missing waveform: the single-phase output ({reference.amplitude:.3g}) does not "
                            f"stand {SIGNAL_OVER_RESIDUAL} times above its fit residual ({reference.residual:.3g})")

        code = 0
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            if self.residual(trial).real > 0:
                code = trial

        candidates = [code] + ([code + 1] if code < FULL_SCALE else [])
        best = min(candidates, key=lambda each: abs(self.residual(each)))
        if best in (0, FULL_SCALE):
            raise TrimError(f"code {best} is out of range: C0 lies outside the array's span")
        level = abs(self.residual(best))
        for neighbour in (best - 1, best + 1):
            if not abs(self.residual(neighbour)) > level:
                raise TrimError(f"code {best} is no strict minimum: code {neighbour} gives "
                                f"{abs(self.residual(neighbour)):.4g} against {level:.4g}")
        return best
