"""Malbiq preamplifier model: the modified biquad of "BINTEP: Integrated Preamplifier for Biological Signals", section 2.2, with GmPA in place of Gm3."""

import math
from dataclasses import dataclass, fields

import numpy as np

# BLOCK PARAMETERS


def _checked(instance, allow_zero=()):
    for field in fields(instance):
        value = getattr(instance, field.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{field.name} = {value!r} is not a number")
        if value < 0 or (value == 0 and field.name not in allow_zero):
            raise ValueError(f"{field.name} = {value!r} must be positive")


@dataclass(frozen=True)
class Blocks:
    gm1: float  # S, input pair
    gmpa: float  # S, asymmetric pairs, from vf to the output current
    gout1: float  # S, Gm1 output conductance
    gm2: float  # S
    gmf: float  # S
    goutf: float  # S, Gmf's output conductance referred to vf
    cl: float  # F, every capacitance at out
    cf: float  # F, the integrating capacitance that Gmf charges at vf

    def __post_init__(self):
        _checked(self, allow_zero=("gout1", "goutf"))

    @property
    def gout(self):
        return self.gm2 + self.gout1


# TRANSFER FUNCTION (eq. 2.43)


def transfer(blocks, frequency):
    """out over the differential input at each frequency (Hz)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    b = blocks
    numerator = (b.gm1 / b.cl) * (b.goutf / b.cf + s)
    denominator = s**2 + (b.goutf / b.cf + b.gout / b.cl) * s + (b.gout * b.goutf + b.gmpa * b.gmf) / (b.cl * b.cf)
    return numerator / denominator


def midband_gain(blocks):
    """eq. 2.46"""
    b = blocks
    return b.gm1 * b.cf / (b.gout * b.cf + b.goutf * b.cl)


def upper_pole(blocks):
    """eq. 2.47, the upper edge when the two poles lie far apart"""
    return blocks.gout / (2 * math.pi * blocks.cl)


def lower_pole(blocks):
    """eq. 2.48, the lower edge when the two poles lie far apart"""
    b = blocks
    return (b.goutf * b.gout + b.gmpa * b.gmf) / (2 * math.pi * b.gout * b.cf)


# BAND EDGES FROM |H|


def _bisect(function, low, high, count=80):
    """Root of function between low and high, bisected on a log scale."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError("no crossing in the interval")
    for _ in range(count):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return math.sqrt(low * high)


def band(blocks, start=1e-4, stop=1e8):
    """Peak gain (V/V) and the frequencies where |H| is 3 dB below it, as the AC bench measures them."""
    grid = np.logspace(math.log10(start), math.log10(stop), 2401)
    magnitude = np.abs(transfer(blocks, grid))
    peak_index = int(np.argmax(magnitude))
    if peak_index in (0, len(grid) - 1):
        raise ValueError("the gain peak lies outside the frequency grid")
    # the top is flat, so the peak is refined where the slope of |H| changes sign
    low, high = grid[peak_index - 1], grid[peak_index + 1]
    peak_frequency = _bisect(lambda f: _slope(blocks, f), low, high)
    peak = abs(transfer(blocks, peak_frequency))
    edge = peak / math.sqrt(2)

    def above_edge(f):
        return abs(transfer(blocks, f)) - edge

    lower = _bisect(above_edge, start, peak_frequency)
    upper = _bisect(above_edge, peak_frequency, stop)
    return peak, lower, upper


def _slope(blocks, frequency, ratio=1.0001):
    return abs(transfer(blocks, frequency * ratio)) - abs(transfer(blocks, frequency / ratio))


# INPUT-REFERRED NOISE (section 2.6)


def input_noise_density(blocks, gm1_current, gm2_current, vf_voltage):
    """Input-referred noise density (V/rtHz) from Gm1's and Gm2's output-current densities (A/rtHz)
    and the density at vf of the open integrator (V/rtHz), all on the same frequency grid.

    Every source adds to the output current that Gm1 makes from the input, so each one is referred
    by the same frequency-independent factor and the transfer function drops out.
    """
    b = blocks
    current = np.asarray(gm1_current, dtype=float) ** 2 + np.asarray(gm2_current, dtype=float) ** 2
    vf = np.asarray(vf_voltage, dtype=float) ** 2
    return np.sqrt(current / b.gm1**2 + (b.gmpa / b.gm1) ** 2 * vf)


def integrated_noise(frequency, density, start=1.0, stop=1e4):
    """rms of a density (per rtHz) from start to stop, with the power taken as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.shape != power.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise ValueError("frequency and density must be vectors of the same length")
    if not np.all(np.diff(frequency) > 0) or frequency[0] > start or frequency[-1] < stop:
        raise ValueError(f"the grid must rise and span {start:g} to {stop:g} Hz")
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise ValueError("the density must be finite and positive")
    edges = np.unique(np.concatenate([[start, stop], frequency[(frequency > start) & (frequency < stop)]]))
    log_power = np.interp(np.log(edges), np.log(frequency), np.log(power))
    total = 0.0
    for f_a, f_b, p_a, p_b in zip(edges[:-1], edges[1:], log_power[:-1], log_power[1:]):
        exponent = (p_b - p_a) / math.log(f_b / f_a)
        if abs(exponent + 1) < 1e-9:
            total += math.exp(p_a) * f_a * math.log(f_b / f_a)
        else:
            total += math.exp(p_a) * f_a / (exponent + 1) * ((f_b / f_a) ** (exponent + 1) - 1)
    return math.sqrt(total)


# OFFSET SETTLING


@dataclass(frozen=True)
class Slewing:
    full_scale_high: float  # A, Gmf's current with out far above vref
    full_scale_low: float  # A, its magnitude with out far below vref
    boost_high: float  # A, the slew boost's current into vint with out above vref
    boost_low: float  # A, and below
    edge_high: float  # V, out - vref that sets the boost above vref
    edge_low: float  # V, vref - out that sets it below
    release_high: float  # V, out - vref that clears it above vref
    release_low: float  # V, vref - out that clears it below
    qualify_high: float  # s, time out must stay past edge_high before the boost comes on
    qualify_low: float  # s, and past edge_low
    swing: float = 0.1  # V, |out - vref| that counts as recovered
    vref: float = 0.45
    vdd: float = 1.2

    def __post_init__(self):
        _checked(self, allow_zero=("boost_high", "boost_low", "qualify_high", "qualify_low"))
        if self.release_high >= self.edge_high or self.release_low >= self.edge_low:
            raise ValueError("the boost must release inside its edge")


def gmf_current(blocks, slewing, excursion):
    """Gmf's output current (A) at out - vref, linear about vref and limited at its full scale."""
    scale = slewing.full_scale_high if excursion >= 0 else slewing.full_scale_low
    return scale * math.tanh(blocks.gmf * excursion / scale)


def boost_current(slewing, excursion, held):
    """The boost's current (A) at out - vref, with its memory holding held (s) on this side.

    The boost is on once out has spent the side's qualification time past its edge, and stays on
    until out is back inside the release.
    """
    if excursion >= 0:
        on = held >= slewing.qualify_high and excursion > slewing.release_high
        return slewing.boost_high if on else 0.0
    on = -held >= slewing.qualify_low and -excursion > slewing.release_low
    return -slewing.boost_low if on else 0.0


def boost_memory(slewing, excursion, held, interval):
    """The memory after interval (s): time past the edge, positive above vref and negative below.

    It counts while out is past the trip edge of its side, keeps its count between the edge and the
    release, and empties once out is inside the release or on the other side of vref.
    """
    if excursion >= 0:
        held = max(held, 0.0)
        if excursion <= slewing.release_high:
            return 0.0
        return held + interval if excursion >= slewing.edge_high else held
    held = min(held, 0.0)
    if -excursion <= slewing.release_low:
        return 0.0
    return held - interval if -excursion >= slewing.edge_low else held


def settle(blocks, slewing, step=0.0, shift=0.0, duration=1.0, resolution=1e-3):
    """Offset loop after a step of the electrode offset (V) or from vf away from its null by shift (V).

    Gmf and the boost charge the integrating capacitance, Cf dvf/dt = -(I_gmf + I_boost) - Goutf shift,
    and out follows its target (Gm1 step + GmPA shift) / Gout, held within the supply, through the
    upper pole CL / Gout. The boost comes on once out has stayed past its edge for the qualification
    time, counted by boost_memory. Within each interval the target ramps and out is solved exactly, and the
    target never moves by more than resolution (V), nor out by much more while it lags. Returns time (s) and out - vref (V).
    """
    b, s = blocks, slewing
    upper = b.cl / b.gout
    longest = b.gout * b.cf / (b.gmpa * b.gmf) / 200

    def target(value):
        level = (b.gm1 * step + b.gmpa * value) / b.gout
        return min(max(level, -s.vref), s.vdd - s.vref)

    time, excursion, held = 0.0, target(shift), 0.0
    times, outputs = [time], [excursion]
    while time < duration:
        boost = boost_current(s, excursion, held)
        rate = -(gmf_current(b, s, excursion) + boost + b.goutf * shift) / b.cf
        slope = abs(rate) * b.gmpa / b.gout
        interval = min(longest, resolution / slope if slope > 0 else longest, duration - time)
        start = target(shift)
        if abs(excursion - start) > resolution:
            # out still catching up with its target
            interval = min(interval, upper)
        held = boost_memory(s, excursion, held, interval)
        shift += rate * interval
        ramp = (target(shift) - start) / interval
        decay = math.exp(-interval / upper)
        excursion = target(shift) - ramp * upper + (excursion - start + ramp * upper) * decay
        time += interval
        times.append(time)
        outputs.append(excursion)
    return np.array(times), np.array(outputs)


def recovery_time(times, excursions, swing):
    """Time after which |out - vref| stays within swing to the end of the record, or None."""
    outside = np.flatnonzero(np.abs(excursions) > swing)
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(times) - 1:
        return None
    last = outside[-1]
    # interpolate the last crossing
    a, b = abs(excursions[last]) - swing, abs(excursions[last + 1]) - swing
    return float(times[last] + (times[last + 1] - times[last]) * a / (a - b))


def slew_time(charge_voltage, current, capacitance):
    """Time (s) for a constant current to move a capacitance by charge_voltage."""
    if current <= 0 or capacitance <= 0:
        raise ValueError("current and capacitance must be positive")
    return abs(charge_voltage) * capacitance / current


# DISTORTION


def harmonic_distortion(blocks, gm1_curve, gm2_curve, amplitude, frequency=600.0, vref=0.45, periods=6, points=4000):
    """THD (%) of out for a sine of peak amplitude (V) at the input, harmonics 2 to 9.

    gm1_curve is (differential input, output current) with out at vref, gm2_curve is (out, current
    that Gm2 sinks). vf is held, because the offset loop does not follow a signal in the band, and
    CL dv/dt = I1(vin) - I2(out) - Gout1 (out - vref) is integrated by fourth-order Runge-Kutta.
    """
    vin_grid, i1_grid = (np.asarray(axis, dtype=float) for axis in gm1_curve)
    out_grid, i2_grid = (np.asarray(axis, dtype=float) for axis in gm2_curve)
    if amplitude <= 0 or amplitude > max(abs(vin_grid[0]), abs(vin_grid[-1])):
        raise ValueError("the amplitude lies outside the Gm1 sweep")
    i1_null = np.interp(0.0, vin_grid, i1_grid)
    i2_null = np.interp(vref, out_grid, i2_grid)

    def derivative(t, v):
        vin = amplitude * math.sin(2 * math.pi * frequency * t)
        i1 = np.interp(vin, vin_grid, i1_grid) - i1_null
        i2 = np.interp(vref + v, out_grid, i2_grid) - i2_null
        return (i1 - i2 - blocks.gout1 * v) / blocks.cl

    step = 1 / (frequency * points)
    v, t = 0.0, 0.0
    record = np.empty(periods * points)
    for index in range(periods * points):
        k1 = derivative(t, v)
        k2 = derivative(t + step / 2, v + step / 2 * k1)
        k3 = derivative(t + step / 2, v + step / 2 * k2)
        k4 = derivative(t + step, v + step * k3)
        v += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t += step
        record[index] = v
    return distortion(record[-2 * points:], 2)


def distortion(record, periods, highest=9):
    """THD (%) of a record that holds exactly periods of its fundamental, harmonics 2 to highest."""
    spectrum = np.abs(np.fft.rfft(np.asarray(record, dtype=float) - np.mean(record)))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("the record holds no fundamental")
    harmonics = [spectrum[periods * order] for order in range(2, highest + 1)]
    return 100 * math.sqrt(sum(value**2 for value in harmonics)) / fundamental
