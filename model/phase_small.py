# ==============================================================================
# phase_small.py            small phase model for the logic testbench
# ==============================================================================
"""Per reference cycle: the tank phase drifts by the frequency error, then the
injection pulse removes a fraction beta of it.  Phase is in radians at the
tank frequency; a positive phase means the oscillator leads."""

import math


class PhaseSmall:
    def __init__(self, f_free_hz, kfine_hz=0.4e6, beta=0.32, fref_hz=125e6, phi0=0.0):
        if not 0.0 < beta < 1.0:
            raise ValueError(f"beta must lie between 0 and 1, got {beta}")
        self.f_free = f_free_hz
        self.kfine = kfine_hz
        self.beta = beta
        self.fref = fref_hz
        self.phi = phi0
        self.history = []

    def frequency(self, code):
        return self.f_free - self.kfine * code

    def ideal_code(self):
        """Fractional fine code at which the free-running tank sits on 32 x fREF."""
        return (self.f_free - 32.0 * self.fref) / self.kfine

    def reference_cycle(self, code):
        """One reference cycle at this code; returns the early decision at the strobe."""
        self.phi += 2.0 * math.pi * 32.0 * (self.frequency(code) / (32.0 * self.fref) - 1.0)
        early = self.phi > 0.0
        self.phi *= 1.0 - self.beta
        self.history.append(self.phi)
        return early

    def logic_cycle(self, code):
        """Two reference cycles at one code. The logic samples the strobe of the
        first, since the detector retimes it half a reference cycle later."""
        early = self.reference_cycle(code)
        self.reference_cycle(code)
        return early

    def to_ps(self, phi):
        return phi / (2.0 * math.pi * 32.0 * self.fref) * 1e12
