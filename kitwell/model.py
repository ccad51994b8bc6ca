"""Fits of the behavioural model's parameters, and the figures taken on it."""

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN
from scipy.constants import zero_Celsius as ZERO_CELSIUS
from scipy.optimize import least_squares

from .errors import ReductionError

SOURCE_OHM = 50.0

# the bias state is within 1 dB of its end value after ln(1/SETTLE_SHARE) time constants
SETTLE_SHARE = 1.0 - 10.0 ** (-1.0 / 20.0)


def check_finite(values, what):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ReductionError(f"{what}: empty or non-finite values")
    return values


# input network

def fit_input_network(freq_hz, zin):
    """Series R, L and C that fit the input impedance over the band, by linear least squares."""
    freq_hz = check_finite(freq_hz, "input frequencies").astype(float)
    zin = check_finite(zin, "input impedance").astype(complex)
    omega = 2 * np.pi * freq_hz

    # Im Z = w L - 1/(w C) is linear in L and 1/C; the columns are scaled to
    # order one, or lstsq drops the 1/w column as a negligible singular value
    scale = np.median(omega)
    columns = np.column_stack([omega / scale, -scale / omega])
    (inductance, elastance), *_ = np.linalg.lstsq(columns, zin.imag, rcond=None)
    inductance /= scale
    elastance *= scale
    resistance = float(np.mean(zin.real))
    if resistance <= 0 or elastance <= 0 or inductance < 0:
        raise ReductionError(
            f"input impedance does not fit a series RLC (R {resistance:.4g} ohm, "
            f"L {inductance:.4g} H, 1/C {elastance:.4g} 1/F)"
        )
    return resistance, float(inductance), float(1.0 / elastance)


def input_impedance(freq_hz, resistance, inductance, capacitance):
    omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    return resistance + 1j * omega * inductance + 1.0 / (1j * omega * capacitance)


def gate_share(freq_hz, resistance, inductance, capacitance):
    """Voltage across the network's capacitor over the voltage at rfin."""
    omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    return (1.0 / (1j * omega * capacitance)) / input_impedance(
        freq_hz, resistance, inductance, capacitance)


# band poles

def pole_magnitude(freq_hz, gain, pole_hz):
    return gain / np.sqrt(1.0 + (np.asarray(freq_hz, dtype=float) / pole_hz) ** 2)


def fit_magnitude(freq_hz, transfer, shape, start, what, scale="db"):
    """Positive parameters of shape(freq_hz, *parameters) fitted to |transfer|, in dB or linear."""
    freq_hz = check_finite(freq_hz, what).astype(float)
    magnitude = np.abs(check_finite(transfer, what))
    if np.any(magnitude <= 0):
        raise ReductionError(f"{what}: zero magnitude")
    if scale not in ("db", "linear"):
        raise ReductionError(f"{what}: no fit on a {scale} scale")
    target = 20 * np.log10(magnitude) if scale == "db" else magnitude

    def error(x):
        fitted = shape(freq_hz, *np.exp(x))
        return (20 * np.log10(fitted) if scale == "db" else fitted) - target

    # logarithms keep every parameter positive; the bounds stop a runaway corner
    start = np.log(start)
    result = least_squares(error, start, bounds=(start - 5.0, start + 5.0))
    if not result.success:
        raise ReductionError(f"{what}: fit did not converge ({result.message})")
    return tuple(float(value) for value in np.exp(result.x))


def fit_pole(freq_hz, transfer, what="transfer"):
    """Gain and corner of a single real pole."""
    magnitude = np.abs(np.asarray(transfer))
    start = [magnitude[0] * np.sqrt(2.0), np.asarray(freq_hz)[len(freq_hz) // 2]]
    return fit_magnitude(freq_hz, transfer, pole_magnitude, start, what)


def resonance_magnitude(freq_hz, gain, centre_hz, quality):
    ratio = np.asarray(freq_hz, dtype=float) / centre_hz
    return gain / np.sqrt(1.0 + quality ** 2 * (ratio - 1.0 / ratio) ** 2)


def fit_resonance(freq_hz, transfer, what="transfer", scale="db"):
    """Gain, centre and Q of a parallel RLC band-pass."""
    magnitude = np.abs(np.asarray(transfer))
    peak = int(np.argmax(magnitude))
    start = [magnitude[peak], np.asarray(freq_hz)[peak], 1.0]
    return fit_magnitude(freq_hz, transfer, resonance_magnitude, start, what, scale)


def fit_flat(freq_hz, transfer, what="transfer"):
    """Constant gain that fits |transfer| in dB over the band."""
    check_finite(freq_hz, what)
    magnitude = np.abs(check_finite(transfer, what))
    if np.any(magnitude <= 0):
        raise ReductionError(f"{what}: zero magnitude")
    return float(10 ** (np.mean(20 * np.log10(magnitude)) / 20))


def output_resistance(loaded, load_ohm=SOURCE_OHM):
    """Mean resistance of an output seen in parallel with its load."""
    loaded = check_finite(loaded, "output impedance").astype(complex)
    resistance = float(np.mean((1.0 / (1.0 / loaded - 1.0 / load_ohm)).real))
    if resistance <= 0:
        raise ReductionError(f"output resistance {resistance:.4g} ohm is not positive")
    return resistance


# third-order term

def cubic_term(gate_v, drain_a, what="transfer sweep"):
    """Slope and relative third-order coefficient of a current around the sweep's centre."""
    gate_v = check_finite(gate_v, what).astype(float)
    drain_a = check_finite(drain_a, what).astype(float)
    if gate_v.size < 7 or gate_v.size != drain_a.size:
        raise ReductionError(f"{what}: need at least 7 matching points")
    centre = gate_v[len(gate_v) // 2]
    offset = gate_v - centre
    coefficients = np.polynomial.polynomial.polyfit(offset, drain_a, 5)
    slope, third = coefficients[1], coefficients[3]
    if slope <= 0:
        raise ReductionError(f"{what}: transconductance {slope:.4g} S is not positive")
    return float(slope), float(third / slope)


def cubic_from_compression(amplitudes, gains, what="compression runs"):
    """Third-order coefficient of y = g (x + c x^3) from its fundamental gain at two drive amplitudes."""
    (small, large), (gain_small, gain_large) = amplitudes, gains
    if not 0 < small < large:
        raise ReductionError(f"{what}: amplitudes {small:.4g} and {large:.4g} V are not rising")
    if gain_small <= 0 or gain_large <= 0:
        raise ReductionError(f"{what}: gains must be positive")

    # the fundamental of x + c x^3 at amplitude a is a (1 + 3 c a^2 / 4)
    ratio = gain_large / gain_small
    return float((ratio - 1) / (0.75 * (large ** 2 - ratio * small ** 2)))


# two tones

def tone_volts(dbm, source_ohm=SOURCE_OHM):
    """Open-circuit amplitude of a source that makes dbm available into a matched load."""
    return float(np.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10)))


def tone_amplitudes(time, value, frequencies_hz):
    """Amplitude of each tone by correlation over a whole number of their common periods."""
    time = check_finite(time, "tone time").astype(float)
    value = check_finite(value, "tone trace").astype(float)
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise ReductionError("tone trace: time grid is not uniform")
    amplitudes = {}
    for frequency in frequencies_hz:
        phase = 2j * np.pi * frequency * time
        amplitudes[frequency] = float(2 * np.abs(np.mean(value * np.exp(-phase))))
    return amplitudes


def iip3_from_tones(tone_dbm, time, value, low_hz, high_hz):
    """IIP3 in dBm from two equal tones of tone_dbm each, on the stronger third-order product."""
    lower_product = 2 * low_hz - high_hz
    upper_product = 2 * high_hz - low_hz
    amplitudes = tone_amplitudes(time, value, [low_hz, high_hz, lower_product, upper_product])
    fundamental = 0.5 * (amplitudes[low_hz] + amplitudes[high_hz])
    product = max(amplitudes[lower_product], amplitudes[upper_product])
    if fundamental <= 0 or product <= 0:
        raise ReductionError("tone trace: no fundamental or no third-order product")
    ratio_db = 20 * np.log10(fundamental / product)
    return float(tone_dbm + ratio_db / 2), float(ratio_db)


def check_third_order_slope(levels_dbm, ratios_db):
    """Two tone levels must move the products three times as fast as the tones."""
    (low_dbm, high_dbm), (low_ratio, high_ratio) = levels_dbm, ratios_db
    slope = 1 + (low_ratio - high_ratio) / (high_dbm - low_dbm)
    if not 2.7 <= slope <= 3.3:
        raise ReductionError(
            f"two-tone run: the products grow {slope:.2f} dB per dB of input, not 3, "
            f"so they are not third-order products above the numerical floor"
        )
    return slope


# bias settling

def settle_times(time, enable, currents, vdd):
    """Times from the en edges until the gain proxy is within 1 dB, and the enabled currents.

    The proxy is the product of the stage currents, each over its enabled value,
    because the chain's gain goes with the product of the stages' transconductances.
    """
    time = check_finite(time, "bias time").astype(float)
    enable = check_finite(enable, "en").astype(float)
    currents = np.atleast_2d(check_finite(currents, "bias currents").astype(float).T).T
    if currents.shape[0] != time.size:
        raise ReductionError("bias run: currents and time differ in length")
    high = enable > 0.5 * vdd
    edges = np.flatnonzero(np.diff(high.astype(int)))
    if edges.size != 2 or high[edges[0]] or not high[edges[1]]:
        raise ReductionError("bias run: en must rise once and fall once")
    rise_s = np.interp(0.5 * vdd, enable[edges[0]:edges[0] + 2], time[edges[0]:edges[0] + 2])
    fall_s = np.interp(-0.5 * vdd, -enable[edges[1]:edges[1] + 2], time[edges[1]:edges[1] + 2])

    window = (time > fall_s - 10e-9) & (time < fall_s)
    final = np.mean(currents[window], axis=0)
    if np.any(final <= 0):
        raise ReductionError("bias run: a stage draws no current while enabled")
    proxy = np.prod(currents / final, axis=1)

    on = (time >= rise_s) & (time < fall_s)
    outside = np.flatnonzero(on & (np.abs(proxy - 1) > SETTLE_SHARE))
    if outside.size == 0:
        raise ReductionError("bias run: the currents were settled at the en edge")
    on_s = time[outside[-1]] - rise_s
    if on_s > 0.8 * (fall_s - rise_s):
        raise ReductionError("bias run: the currents did not settle while en was high")

    off = time >= fall_s
    above = np.flatnonzero(off & (proxy > SETTLE_SHARE))
    if above.size == 0:
        raise ReductionError("bias run: the currents were gone at the falling edge")
    if above[-1] == len(time) - 1:
        raise ReductionError("bias run: the currents did not fall after en fell")
    off_s = time[above[-1] + 1] - fall_s
    return float(on_s), float(off_s), final


def time_constant(settle_s):
    return settle_s / np.log(1.0 / SETTLE_SHARE)


# noise

def input_noise(inoise, temp_c, source_ohm=SOURCE_OHM):
    """Noise voltage density squared that the amplifier adds at its input."""
    added = float(inoise) ** 2 - 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * source_ohm
    if added <= 0:
        raise ReductionError(f"input noise {inoise:.4g} V/rtHz is below the source's own")
    return added


def db(value):
    return float(20 * np.log10(np.abs(value)))
