import math
from dataclasses import dataclass

from scripts.linearity import endpoint_fit, worst  # noqa: F401  (the INL fit of the sign-off benches)

BOLTZMANN = 1.380649e-23
CODES = 32
STEP_V = 0.010           # one LSB of the ladder at VREF 320 mV
IDEAL_SENSE_OHM = 206.7  # designed sense resistor


# CONVERTER
@dataclass(frozen=True)
class Converter:
    """One side: an amplifier forcing the held voltage across the sense resistor."""

    sense_ohm: float
    loop_gain: float      # DC loop gain, inf where the fit can't resolve it
    offset_v: float       # input offset, held voltage less sense voltage at infinite gain
    zout_ohm: float       # output impedance at full scale, mid-swing
    triode_ohm: float     # contact to rail with the output device fully on

    def sense_voltage(self, held_v):
        closed_loop = 1.0 if math.isinf(self.loop_gain) else self.loop_gain / (1.0 + self.loop_gain)
        return (held_v - self.offset_v) * closed_loop

    def current(self, held_v):
        """The loop can only pull current, so a held voltage below the offset gives none."""
        return max(self.sense_voltage(held_v), 0.0) / self.sense_ohm

    def knee_v(self, held_v):
        """Headroom below which the output device can no longer carry the current."""
        return self.current(held_v) * self.triode_ohm

    def current_at(self, held_v, headroom_v, mid_headroom_v):
        """Current with headroom_v between contact and rail (VDD/2 at mid_headroom_v)."""
        regulated = self.current(held_v) + (headroom_v - mid_headroom_v) / self.zout_ohm
        return min(regulated, max(headroom_v, 0.0) / self.triode_ohm)

    def compliance_pct(self, held_v, low_v, high_v, mid_headroom_v):
        """Largest departure from the mid-swing current between two headrooms, in %."""
        middle = self.current_at(held_v, mid_headroom_v, mid_headroom_v)
        ends = [self.current_at(held_v, v, mid_headroom_v) for v in (low_v, high_v)]
        return 100.0 * max(abs(end - middle) for end in ends) / middle


def fit_loop(held_high_v, sense_high_v, held_low_v, sense_low_v):
    """Loop gain from the slope between two held voltages, and offset at the higher one.

    Above about 1e4 the slope is set more by the small change of offset with
    current than by the gain, and can come out just above 1: the gain is then
    taken as infinite and the offset absorbs the rest."""
    if held_high_v == held_low_v:
        raise ValueError("the two held voltages must differ")
    slope = (sense_high_v - sense_low_v) / (held_high_v - held_low_v)
    if not 0.5 < slope < 1.001:
        raise ValueError(f"closed-loop slope {slope} is not that of a regulating loop")
    loop_gain = math.inf if slope >= 1.0 else slope / (1.0 - slope)
    closed_loop = 1.0 if math.isinf(loop_gain) else slope
    return loop_gain, held_high_v - sense_high_v / closed_loop


def fit_triode(headroom_v, current_a, full_scale_a):
    """Contact-to-rail resistance from the points well below the knee (under half full scale)."""
    points = [(v, i) for v, i in zip(headroom_v, current_a) if v > 0 and 0 < i < 0.5 * full_scale_a]
    if not points:
        raise ValueError("no point of the sweep lies below the knee")
    return sum(v for v, _ in points) / sum(i for _, i in points)


# WHOLE SIDE
@dataclass(frozen=True)
class Side:
    """Ladder, hold and converter of one polarity."""

    ladder_v: tuple       # DAC output at each code
    hold_error_v: float   # held voltage less the ladder output, at full scale
    converter: Converter

    def held_v(self, code):
        return self.ladder_v[code] + self.hold_error_v

    def current(self, code):
        return self.converter.current(self.held_v(code))

    def transfer(self):
        return [self.current(code) for code in range(len(self.ladder_v))]

    def gain_error_pct(self):
        ideal = (len(self.ladder_v) - 1) * STEP_V / IDEAL_SENSE_OHM
        return 100.0 * (self.current(len(self.ladder_v) - 1) / ideal - 1.0)


def error_pct(model, reference):
    return 100.0 * (model - reference) / reference


# CHARGE BALANCE
def imbalance_pct(cathodic_a, anodic_a, cathodic_s, anodic_s):
    """|Qc - Qa| / Qc of one biphasic pulse."""
    charge_cathodic = cathodic_a * cathodic_s
    return 100.0 * abs(charge_cathodic - anodic_a * anodic_s) / charge_cathodic


def worst_imbalance_pct(cathodic_a, anodic_a, width_s, timing_s):
    """Imbalance with each phase width off by up to timing_s, in the worse direction."""
    return max(imbalance_pct(cathodic_a, anodic_a, width_s + c, width_s + a)
               for c in (-timing_s, timing_s) for a in (-timing_s, timing_s))


# NOISE
def sampled_noise_v(capacitance_f, temperature_c):
    """kT/C noise frozen on a hold capacitor at each sample, rms volts."""
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance_f)


def combined_rms(*terms):
    return math.sqrt(sum(term * term for term in terms))
