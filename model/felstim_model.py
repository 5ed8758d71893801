import math
from dataclasses import dataclass

from scripts.linearity import endpoint_fit, worst  # noqa: F401  (the INL fit of the sign-off benches)

BOLTZMANN = 1.380649e-23
CODES = 32
STEP_V = 0.010           # one LSB of the ladder at VREF 320 mV
IDEAL_SENSE_OHM = 206.7  # designed sense resistor
COMPLIANCE_DROP = 0.02   # current lost at the compliance limit


# CONVERTER
@dataclass(frozen=True)
class Converter:
    """One side: an amplifier forcing the held voltage across the sense resistor."""

    sense_ohm: float
    loop_gain: float      # DC loop gain, inf where the fit can't resolve it
    offset_v: float       # input offset, held voltage less sense voltage at infinite gain
    zout_ohm: float       # output impedance at full scale, mid-swing
    triode_ohm: float     # loop node to rail with the output device fully on

    def sense_voltage(self, held_v):
        closed_loop = 1.0 if math.isinf(self.loop_gain) else self.loop_gain / (1.0 + self.loop_gain)
        return (held_v - self.offset_v) * closed_loop

    def current(self, held_v):
        """The loop can only pull current, so a held voltage below the offset gives none."""
        return max(self.sense_voltage(held_v), 0.0) / self.sense_ohm

    def knee_v(self, held_v, series_ohm=0.0):
        """Headroom below which the output device can no longer carry the current."""
        return self.current(held_v) * (self.triode_ohm + series_ohm)

    def current_at(self, held_v, headroom_v, mid_headroom_v, series_ohm=0.0):
        """Current with headroom_v from the rail to the far end of series_ohm.

        The loop node sits series_ohm times the current inside that end, and the
        output impedance is taken about mid_headroom_v at the loop node."""
        if series_ohm < 0.0:
            raise ValueError(f"series resistance {series_ohm} is negative")
        regulated = self.current(held_v) + (headroom_v - self.current(held_v) * series_ohm
                                            - mid_headroom_v) / self.zout_ohm
        return min(regulated, max(headroom_v, 0.0) / (self.triode_ohm + series_ohm))

    def compliance_pct(self, held_v, low_v, high_v, mid_headroom_v, series_ohm=0.0):
        """Largest departure from the mid-swing current between two headrooms, in %."""
        middle = self.current_at(held_v, mid_headroom_v, mid_headroom_v, series_ohm)
        ends = [self.current_at(held_v, v, mid_headroom_v, series_ohm) for v in (low_v, high_v)]
        return 100.0 * max(abs(end - middle) for end in ends) / middle

    def edge_v(self, held_v, mid_headroom_v, series_ohm=0.0, drop=COMPLIANCE_DROP):
        """Headroom at which the current has fallen by drop from its value with the loop node at mid-swing.

        The current leaves on whichever branch falls first, the output impedance
        or the fully-on output device in series with series_ohm."""
        target = (1.0 - drop) * self.current(held_v)
        on_impedance = (mid_headroom_v + self.current(held_v) * series_ohm
                        + (target - self.current(held_v)) * self.zout_ohm)
        on_triode = target * (self.triode_ohm + series_ohm)
        return max(on_impedance, on_triode)


def compliance_v(converter, held_v, supply_v, mid_headroom_v, stimulating_ohm, return_ohm):
    """Largest electrode voltage, return contact to stimulating contact, before the current leaves 2%.

    The stimulating switch and the return switch carry the current in series
    with the electrode, between the loop node and the other rail."""
    return supply_v - converter.edge_v(held_v, mid_headroom_v, stimulating_ohm + return_ohm)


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
    """Loop node to rail resistance from the points well below the knee (under half full scale)."""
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


# CONTACTS
@dataclass(frozen=True)
class Electrode:
    """Access resistance in series with a faradaic resistance across the double layer."""

    access_ohm: float
    faradaic_ohm: float
    double_layer_f: float

    def __post_init__(self):
        for name, value in self.__dict__.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0):
                raise ValueError(f"electrode {name} = {value!r} is not a positive number")

    def voltage(self, current_a, time_s):
        """Voltage after time_s of a constant current, from discharged."""
        time_constant = self.faradaic_ohm * self.double_layer_f
        return current_a * (self.access_ohm + self.faradaic_ohm * (1.0 - math.exp(-time_s / time_constant)))


SPECIFICATION_LOAD = Electrode(access_ohm=1e3, faradaic_ohm=10e3, double_layer_f=100e-9)
GANG_STEPS = 2000


def gang_share(total_a, paths, width_s, steps=GANG_STEPS):
    """Current of each contact and the gang voltage at the end of a phase of total_a.

    Each path is (switch ohm, Electrode) from the loop node to the tissue, and
    every double layer starts discharged. The loop holds the sum at total_a.
    Backward Euler, so that any step count is stable."""
    if not paths:
        raise ValueError("a gang needs at least one contact")
    if width_s < 0.0 or steps < 1:
        raise ValueError(f"phase of {width_s} s in {steps} steps")
    for switch_ohm, electrode in paths:
        if (not isinstance(switch_ohm, (int, float)) or not math.isfinite(switch_ohm) or switch_ohm < 0.0
                or not isinstance(electrode, Electrode)):
            raise ValueError(f"path ({switch_ohm!r}, {electrode!r}) is not a switch and an electrode")
    series = [switch_ohm + electrode.access_ohm for switch_ohm, electrode in paths]
    step = width_s / steps

    # implicit step of each double layer against the common node
    charge = [step / (electrode.double_layer_f * r) for (_, electrode), r in zip(paths, series)]
    keep = [1.0 + step / (electrode.double_layer_f * electrode.faradaic_ohm) + c
            for (_, electrode), c in zip(paths, charge)]
    layer_v = [0.0] * len(paths)
    for _ in range(steps):
        node_v = ((total_a + sum(v / (k * r) for v, k, r in zip(layer_v, keep, series)))
                  / sum((1.0 - c / k) / r for c, k, r in zip(charge, keep, series)))
        layer_v = [(v + c * node_v) / k for v, c, k in zip(layer_v, charge, keep)]

    node_v = (total_a + sum(v / r for v, r in zip(layer_v, series))) / sum(1.0 / r for r in series)
    return [(node_v - v) / r for v, r in zip(layer_v, series)], node_v


def gang_ohm(paths, width_s):
    """Gang voltage per ampere of the total at the end of the phase, since the network is linear."""
    return gang_share(1.0, paths, width_s)[1]


def gang_total(converter, held_v, supply_v, mid_headroom_v, return_ohm, paths, width_s):
    """Current that the loop drives through the return switch and the gang at the end of the phase."""
    return converter.current_at(held_v, supply_v, mid_headroom_v, return_ohm + gang_ohm(paths, width_s))


def gang_margin_v(converter, held_v, supply_v, mid_headroom_v, return_ohm, paths, width_s):
    """Supply voltage to spare before the total at the end of the phase leaves 2%."""
    return supply_v - converter.edge_v(held_v, mid_headroom_v, return_ohm + gang_ohm(paths, width_s))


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


# HOLD REFRESH
REFRESH_AGE_S = 800e-6    # 8,000 clocks of sample age while idle
REFUSAL_AGE_S = 1e-3      # an opening phase on an older sample is refused
REFRESH_CYCLES = 4


@dataclass(frozen=True)
class Hold:
    droop_v_per_s: float  # signed, of the held voltage as the loop sees it
    left: float           # share of its error that a refresh leaves, 0 where the hold tracks the ladder

    def __post_init__(self):
        if not math.isfinite(self.droop_v_per_s):
            raise ValueError(f"droop {self.droop_v_per_s!r} is not finite")
        if not 0.0 <= self.left < 1.0:
            raise ValueError(f"a refresh cannot leave {self.left!r} of the error")


def flying_left(hold_f, flying_f, cycles=REFRESH_CYCLES):
    """Each cycle shares CF at the ladder voltage with CH, and leaves CH / (CH + CF) of the error."""
    if hold_f <= 0.0 or flying_f <= 0.0:
        raise ValueError(f"capacitances {hold_f} and {flying_f} must be positive")
    return (hold_f / (hold_f + flying_f)) ** cycles


def refresh_times(pulses, stop_s, age_s=REFRESH_AGE_S):
    """Refreshes up to stop_s after a sample at 0: one at the end of each pulse (start, end), and one
    whenever the sample age reaches age_s with no pulse running. A pulse that is running when the age
    is reached delays that refresh to its end."""
    pending = sorted(pulses)
    for start, end in pending:
        if not 0.0 <= start <= end:
            raise ValueError(f"pulse ({start}, {end}) does not run forward after the sample")
    for (_, end), (start, _) in zip(pending, pending[1:]):
        if start < end:
            raise ValueError(f"pulse at {start} s starts before the one before it ends at {end} s")
    refreshes = []
    last = 0.0
    while True:
        due = last + age_s
        if pending and pending[0][0] <= due:
            last = pending.pop(0)[1]
        elif due <= stop_s:
            last = due
        else:
            return refreshes
        if last > stop_s:
            return refreshes
        refreshes.append(last)


def held_error_v(hold, refreshes, time_s):
    """Held voltage less its freshly sampled value, for a sample at 0 and the given refreshes."""
    error_v, last = 0.0, 0.0
    for refresh in refreshes:
        if refresh > time_s:
            break
        error_v = (error_v + hold.droop_v_per_s * (refresh - last)) * hold.left
        last = refresh
    return error_v + hold.droop_v_per_s * (time_s - last)


def worst_held_error_v(hold, refreshes, stop_s):
    """The error of largest magnitude, which comes just before a refresh or at stop_s."""
    ends = [refresh for refresh in refreshes if refresh < stop_s] + [stop_s]
    return worst([held_error_v(hold, [r for r in refreshes if r < end], end) for end in ends])
