# ==============================================================================
# startup_small.py          start-up phase model for the logic testbench
# ==============================================================================
"""Tank, divider, detector and injection of hodpulse, advanced one logic cycle
at a time.  The tank phase theta is kept in tank cycles and is continuous, and
a tank crossing (rising zero crossing) falls where theta is a whole number.
history holds, for every reference edge, the tank phase against the pulse's
null before the pulse, in ps and positive when the tank leads."""

import math

# ------------------------------------------------------------------------------
# Parameters and their defaults
# ------------------------------------------------------------------------------

DEFAULTS = {
    # tank and reference
    "fref_hz":          125e6,      # reference frequency
    "inductance_h":     1e-9,       # L
    "c_fixed_f":        1.320e-12,  # tank capacitance at band 0
    "c_unit_f":         9.39e-15,   # band capacitor unit
    "fine_range_hz":    25e6,       # R8, fine range at gain 8
    "fixed_pull":       1.3,        # FIXED, in fine ranges
    "range_exponent":   0.0,        # R grows as (f_band / 32 fREF) to this power
    "gain_offset":      9,          # OFFSET, tail units beside the gain code
    "drift_start_s":    0.0,
    "drift_rate_hz_s":  0.0,
    "tank_phase":       0.0,        # theta at t = 0, tank cycles

    # injection
    "beta":             0.32,
    "null_ps":          0.0,        # crossing after the reference edge that a pulse leaves alone

    # divider and detector
    "divider_phase_ns": 0.0,        # divider count at t = 0, as a time
    "strobe_ps":        0.0,        # strobe after the reference edge at the centre trim
    "trim_centre":      8,
    "trim_step_ps":     1.65,
}

BANDS = 64
FINE_UNITS = 64
GAINS = 16
RATIO = 32


def wrap(phase):
    """Phase in cycles to [-0.5, 0.5)."""
    return phase - math.floor(phase + 0.5)


def _flag(name, value):
    if value not in (0, 1):
        raise ValueError(f"{name} must be 0 or 1, got {value!r}")


def _code(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} must be an integer code from {low} to {high}, got {value!r}")


class StartupSmall:
    def __init__(self, **changes):
        for name in changes:
            if name not in DEFAULTS:
                raise ValueError(f"unknown parameter {name}")
        values = {**DEFAULTS, **changes}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
            setattr(self, name, value)

        # nonsensical values
        for name in ("fref_hz", "inductance_h", "c_fixed_f", "c_unit_f", "fine_range_hz",
                     "gain_offset", "trim_step_ps"):
            if values[name] <= 0:
                raise ValueError(f"{name} must be positive, got {values[name]!r}")
        for name in ("fixed_pull", "drift_start_s", "range_exponent"):
            if values[name] < 0:
                raise ValueError(f"{name} must not be negative, got {values[name]!r}")
        if not 0.0 < self.beta < 1.0:
            raise ValueError(f"beta must lie between 0 and 1, got {self.beta!r}")
        if not isinstance(self.trim_centre, int):
            raise ValueError(f"trim_centre must be an integer code, got {self.trim_centre!r}")
        if not 0.0 <= self.divider_phase_ns <= 1e9 / self.fref_hz:
            raise ValueError(f"divider_phase_ns must lie within one reference period, "
                             f"got {self.divider_phase_ns!r}")

        # state at t = 0, divider running
        self.time = 0.0
        self.theta = float(self.tank_phase)
        self.theta_release = self.theta - self.divider_phase_ns * 1e-9 * RATIO * self.fref_hz
        self.div_rst = False
        self.history = []

    # --------------------------------------------------------------------------
    # Frequency map
    # --------------------------------------------------------------------------

    def band_frequency(self, band):
        """f_band = 1 / (2 pi sqrt(L (C_fixed + band C_unit)))"""
        capacitance = self.c_fixed_f + band * self.c_unit_f
        return 1.0 / (2.0 * math.pi * math.sqrt(self.inductance_h * capacitance))

    def fine_range(self, gain, band=None):
        """R(gain) = R8 (OFFSET + gain) / (OFFSET + 8), times (f_band / 32 fREF) ** exponent
        where a band is given and the exponent is not zero."""
        spread = self.fine_range_hz * (self.gain_offset + gain) / (self.gain_offset + 8)
        if band is None or self.range_exponent == 0.0:
            return spread
        return spread * (self.band_frequency(band) / (RATIO * self.fref_hz)) ** self.range_exponent

    def drift(self, time=None):
        elapsed = (self.time if time is None else time) - self.drift_start_s
        return self.drift_rate_hz_s * elapsed if elapsed > 0 else 0.0

    def frequency(self, band, fine, gain):
        """f = f_band - R(gain) (FIXED + fine / 63) + drift, at the present time."""
        pull = self.fine_range(gain, band) * (self.fixed_pull + fine / 63.0)
        return self.band_frequency(band) - pull + self.drift()

    def ideal_fine(self, band, gain):
        """Fractional fine code at which f = 32 fREF, possibly outside 0 to 64."""
        excess = self.band_frequency(band) + self.drift() - RATIO * self.fref_hz
        return 63.0 * (excess / self.fine_range(gain, band) - self.fixed_pull)

    def bracketing_band(self, gain, fine):
        """Band whose frequency is at or above 32 fREF while the next band's is below."""
        target = RATIO * self.fref_hz
        for band in range(BANDS - 1):
            if self.frequency(band, fine, gain) >= target > self.frequency(band + 1, fine, gain):
                return band
        return None

    # --------------------------------------------------------------------------
    # Injection and detector
    # --------------------------------------------------------------------------

    def g(self, phi):
        """Phase removed by one pulse, phi in cycles from the null."""
        return self.beta * phi

    def strobe_delay_ps(self, trim):
        return self.strobe_ps + (trim - self.trim_centre) * self.trim_step_ps

    def offset_ps(self, trim):
        """Strobe against the null, which strobe calibration brings to zero."""
        return self.strobe_delay_ps(trim) - self.null_ps

    def to_ps(self, phase_cycles):
        return phase_cycles / (RATIO * self.fref_hz) * 1e12

    # --------------------------------------------------------------------------
    # Divider
    # --------------------------------------------------------------------------

    def count(self):
        """Divider count 0 to 31 now.  In reset only d2 toggles, so the count is the
        tank's cycle parity, 0 while d2 is high."""
        if self.div_rst:
            return math.floor(self.theta) % 2
        return math.floor(self.theta - self.theta_release) % RATIO

    # --------------------------------------------------------------------------
    # Time steps
    # --------------------------------------------------------------------------

    def reference_edge(self, frequency, inj_en, strobe_s, release):
        """Pulse, divider release and strobe of one reference edge; returns early."""
        before = self.theta
        phi = wrap(before + frequency * self.null_ps * 1e-12)
        self.history.append(self.to_ps(phi))
        if inj_en:
            self.theta -= self.g(phi)

        # d2 rises at even whole cycles of theta
        if release:
            self.theta_release = 2.0 * math.floor(self.theta / 2.0) + 2.0
        if self.div_rst:
            return False

        # a strobe ahead of the edge sees the tank before the pulse
        sampled = (self.theta if strobe_s >= 0 else before) + frequency * strobe_s
        return ((sampled - self.theta_release) / RATIO) % 1.0 < 0.5

    def logic_cycle(self, band, fine, gain, trim, inj_en, div_rst):
        """Two reference cycles with the logic's outputs held.  Returns early from
        the strobe of the first edge, which the detector retimes half a reference
        cycle later, and the divider count at the next rising edge of clk_logic."""
        _code("band", band, 0, BANDS - 1)
        _code("fine", fine, 0, FINE_UNITS)
        _code("gain", gain, 0, GAINS - 1)
        _flag("inj_en", inj_en)
        _flag("div_rst", div_rst)
        if isinstance(trim, bool) or not isinstance(trim, int):
            raise ValueError(f"trim must be an integer code, got {trim!r}")

        # outputs held for the cycle, drift taken at its start
        frequency = self.frequency(band, fine, gain)
        period = 1.0 / self.fref_hz
        strobe_s = self.strobe_delay_ps(trim) * 1e-12
        release = self.div_rst and not div_rst
        self.div_rst = bool(div_rst)

        early = self.reference_edge(frequency, inj_en, strobe_s, release)
        self.theta += frequency * period
        self.time += period
        self.reference_edge(frequency, inj_en, strobe_s, False)
        self.theta += frequency * period
        self.time += period
        return early, self.count()
